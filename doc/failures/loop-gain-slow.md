# Loop gain out of range at the slow corner

The blocks bench computes the loop's unity-gain frequency and phase margin from the preset band's gain at vtune 0.3, 0.575 and 0.85 V, the pump current measured with the bias block's reference, and the filter's .ac impedance with the oscillator on vtune (`benches/loopgain.py`). The project's rows are 2.2 to 4.1 MHz and at least 55°.
The table below was computed from the tuning curves that the loop bench measured at each corner (schematic, oscillator bench runs of 10 ns).

| Corner | Preset band | Gain at 0.3, 0.575, 0.85 V | Pump current | Bandwidth | Least phase margin |
|---|---|---|---|---|---|
| typical | 9 | 366, 304, 242 MHz/V | 601 µA | 3.07 to 4.11 MHz | 55.2° |
| slow | 10 | 447, 271, 95 MHz/V | 699 µA | 1.66 to 5.27 MHz | 45.5° |
| fast | 7 | 288, 304, 320 MHz/V | 580 µA | 3.00 to 3.55 MHz | 59.0° |

Two causes add up at the slow corner. The tuning curve of the preset band bends strongly (its gain falls by 4.7 times from 0.3 to 0.85 V), and the bias block's reference gives the pump 17 % more current than at typical. A gain ratio above about 1.9 cannot fit the bandwidth window with a fixed pump current, whatever the filter.
The filter and pump were sized from the plan's 170 to 340 MHz/V. Either the oscillator's curve must be flatter at the slow corner, or the pump current must follow the gain, and the pump's reference should not rise with the corner. Both were done (below).

## Phase margin at typical

With the present cells the typical corner's least margin is 54.97° at 363 MHz/V (vtune 0.3 V), 0.03° short, while its largest bandwidth is 4.07 MHz against the 4.1 MHz row.

| Attempt | Least margin, typical | Largest bandwidth, typical | Least bandwidth, slow | Least margin, slow |
|---|---|---|---|---|
| Present filter (C2 2.8 pF) | 54.97° | 4.07 MHz | 2.24 MHz | 47.1° |
| C2 2.5 pF, which moves its pole with R1 from about 10 to 11 MHz | 56.3° | 4.13 MHz | 2.26 MHz | 48.5° |

All figures are from the blocks bench (schematic) at each corner. The smaller C2 buys the margin but lifts the crossover at the highest gain past 4.1 MHz, and a smaller R1 that would bring it back lowers the slow corner's least bandwidth below 2.2 MHz, where it has 2 % to spare. The filter was left as it is: the window closes only with a flatter tuning curve at the slow corner.


## Fix: varactor bias from a regulator, pump reference from a resistor

The tuning varactors' gate bias `vvar` came from a divider on the supply, so it read 0.95 V at the slow corner (1.14 V supply) and 1.05 V at the fast corner (1.26 V). The gain curve of a MOS varactor is flattest over 0.3 to 0.85 V when `vvar` sits near 1.10 V at typical and slow and near 1.03 V at fast (oscillator bench runs with `vvar` forced, preset band, schematic):

| Corner, `vvar` | Gain at 0.3, 0.575, 0.85 V (MHz/V, from the quadratic fit) |
|---|---|
| slow, 0.95 V (divider) | about 450, 270, 95 |
| slow, 1.08 V | 315, 297, 279 |
| slow, 1.14 V | 241, 292, 343 |
| typical, 1.00 V (divider) | 366, 304, 242 |
| typical, 1.06 V | 338, 311, 284 |
| fast, 1.05 V (divider) | 303, 316, 329 |

The bias cell now holds `vvar` at 1.83 times a reference of two stacked NMOS diodes near weak inversion, through an amplifier and a PMOS pass device that runs in triode with 30 mV of headroom at 1.14 V. The reference reads 0.595 V at typical, 0.605 V at slow and 0.572 V at fast, so `vvar` is 1.097, 1.113 and 1.050 V, close to the flattest bias at each corner. A Miller capacitor with a series resistor (0.94 pF, about 10 kOhm) makes the regulator settle in about 200 ns after a 50 mV supply step. Without it the regulator oscillated at about 5 MHz. `vring` still comes from its divider on the supply.

With a flat gain at slow, the pump current still rose by 17 % from typical to slow, because the constant-gm reference grows when the mobility falls. The pump's reference is now the same diode reference across a rppd resistor of about 24 kOhm (R12), forced by a second amplifier and mirrored out. The product of the pump current and the filter's R1, both set by rppd, then holds over corners. A 3 % and a 6 % shorter R12 were tried as well. Both lowered the slow corner's margin (54.96° and 54.34°, blocks bench, slow) and the 6 % one took the fast corner's largest bandwidth to 4.098 MHz, so R12 stays at 50 µm.

| Corner | Gain at 0.3, 0.575, 0.85 V (MHz/V) | Pump current | Bandwidth | Least phase margin |
|---|---|---|---|---|
| typical | 285, 307, 330 | 564 µA | 3.14 to 3.80 MHz | 57.8° |
| slow | 266, 294, 323 | 504 µA | 2.80 to 3.58 MHz | 55.1° |
| fast | 305, 316, 328 | 619 µA | 3.34 to 3.84 MHz | 58.5° |

These figures are from the blocks bench at each corner with the earlier coupler (schematic). The final figures are in the README.
