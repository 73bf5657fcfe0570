# Loop gain out of range at the slow corner

The blocks bench computes the loop's unity-gain frequency and phase margin from the preset band's gain at vtune 0.3, 0.575 and 0.85 V, the pump current measured with the bias block's reference, and the filter's .ac impedance with the oscillator on vtune (`benches/loopgain.py`). The project's rows are 2.2 to 4.1 MHz and at least 55°.
The table below was computed from the tuning curves that the loop bench measured at each corner (schematic, oscillator bench runs of 10 ns).

| Corner | Preset band | Gain at 0.3, 0.575, 0.85 V | Pump current | Bandwidth | Least phase margin |
|---|---|---|---|---|---|
| typical | 9 | 366, 304, 242 MHz/V | 601 µA | 3.07 to 4.11 MHz | 55.2° |
| slow | 10 | 447, 271, 95 MHz/V | 699 µA | 1.66 to 5.27 MHz | 45.5° |
| fast | 7 | 288, 304, 320 MHz/V | 580 µA | 3.00 to 3.55 MHz | 59.0° |

Two causes add up at the slow corner. The tuning curve of the preset band bends strongly (its gain falls by 4.7 times from 0.3 to 0.85 V), and the bias block's reference gives the pump 17 % more current than at typical. A gain ratio above about 1.9 cannot fit the bandwidth window with a fixed pump current, whatever the filter.
This is open. The filter and pump were sized from the plan's 170 to 340 MHz/V. Either the oscillator's curve must be flatter at the slow corner, or the pump current must follow the gain, and the pump's reference should not rise with the corner.

## Phase margin at typical

With the present cells the typical corner's least margin is 54.97° at 363 MHz/V (vtune 0.3 V), 0.03° short, while its largest bandwidth is 4.07 MHz against the 4.1 MHz row.

| Attempt | Least margin, typical | Largest bandwidth, typical | Least bandwidth, slow | Least margin, slow |
|---|---|---|---|---|
| Present filter (C2 2.8 pF) | 54.97° | 4.07 MHz | 2.24 MHz | 47.1° |
| C2 2.5 pF, which moves its pole with R1 from about 10 to 11 MHz | 56.3° | 4.13 MHz | 2.26 MHz | 48.5° |

All figures are from the blocks bench (schematic) at each corner. The smaller C2 buys the margin but lifts the crossover at the highest gain past 4.1 MHz, and a smaller R1 that would bring it back lowers the slow corner's least bandwidth below 2.2 MHz, where it has 2 % to spare. The filter was left as it is: the window closes only with a flatter tuning curve at the slow corner.
