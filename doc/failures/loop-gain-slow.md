# Loop gain out of range at the slow corner

The blocks bench computes the loop's unity-gain frequency and phase margin from the preset band's gain at vtune 0.3, 0.575 and 0.85 V, the pump current measured with the bias block's reference, and the filter's .ac impedance with the oscillator on vtune (`benches/loopgain.py`). The project's rows are 2.2 to 4.1 MHz and at least 55°. From the tuning curves that the loop bench measured (schematic, 10 ns oscillator runs), the slow corner's preset band 10 had a gain of 447, 271 and 95 MHz/V and the pump 699 µA, which gave 1.66 to 5.27 MHz and 45.5°. Typical (band 9, 366, 304 and 242 MHz/V, 601 µA) gave 3.07 to 4.11 MHz and 55.2°, and fast (band 7, 288, 304 and 320 MHz/V, 580 µA) gave 3.00 to 3.55 MHz and 59.0°.

Two causes add up at slow. The preset band's gain falls by 4.7 times from 0.3 to 0.85 V, and the bias block's constant-gm reference gives the pump 17 % more current than at typical, because it grows when the mobility falls. A gain ratio above about 1.9 cannot fit the bandwidth window with a fixed pump current, whatever the filter, since the filter and pump were sized for the plan's 170 to 340 MHz/V.

## Attempts

- Present filter (C2 2.8 pF) with the cells of the time: 54.97° at 363 MHz/V and 4.07 MHz at typical, 2.24 MHz and 47.1° at slow (blocks bench, schematic).
- C2 2.5 pF, which moves its pole with R1 from about 10 to 11 MHz: 56.3° but 4.13 MHz at typical, 2.26 MHz and 48.5° at slow. A smaller R1 to bring the crossover back would take slow below 2.2 MHz, so the filter was left as it was.
- `vvar` forced by a source (oscillator bench, preset band, schematic): the gain is flattest over 0.3 to 0.85 V near 1.10 V at typical and slow and near 1.03 V at fast, where the supply divider gave 0.95 V at slow and 1.05 V at fast (slow at 1.08 V: 315, 297 and 279 MHz/V).
- R12 3 % and 6 % shorter: 54.96° and 54.34° at slow, and the shorter one took fast's largest bandwidth to 4.098 MHz, so R12 stays at 50 µm.

## Fix

`vvar` comes from a regulator at 1.83 times a reference of two stacked NMOS diodes near weak inversion, through an amplifier and a PMOS pass device that runs in triode with 30 mV of headroom at 1.14 V. The reference reads 0.595, 0.605 and 0.572 V at typical, slow and fast, so `vvar` is 1.097, 1.113 and 1.050 V. A Miller capacitor of 0.94 pF with about 10 kΩ in series makes the regulator settle in about 200 ns after a 50 mV supply step, and without it the regulator oscillated at about 5 MHz. `vring` still comes from its divider on the supply.

The pump's reference is the same diode reference across an rppd resistor of about 24 kΩ (R12), forced by a second amplifier and mirrored out. The pump current and the filter's R1 are then both set by rppd, and their product holds over corners. With the earlier coupler the blocks bench (schematic) then read 285, 307 and 330 MHz/V, 564 µA, 3.14 to 3.80 MHz and 57.8° at typical, 266, 294 and 323 MHz/V, 504 µA, 2.80 to 3.58 MHz and 55.1° at slow, and 305, 316 and 328 MHz/V, 619 µA, 3.34 to 3.84 MHz and 58.5° at fast. The final figures are in the README.
