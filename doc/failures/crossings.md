# Rows missed at the crossing corners

The crossing run (`make crossings` on bdb2621, every oscillator deck with the extracted `bank_ring`)
misses rows of the oscillator bench at every crossing. The swing leaves its window where the supply
is low and the die is at either end of its temperature range, and the loop bandwidth or phase
margin leaves its window where the transistors and the passives sit at opposite corners. The pump,
divider, quadrature and `misc` benches meet their rows at every crossing. The circuits were not
changed, and the fix is still to be chosen.

## Tank swing and swing ratio

The swing is read 6 to 10 ns after a kicked start, as in the blocks bench, over every run of the
crossing's oscillator bench (the band walk and bands 0, 1, 14 and 15). The rows are 0.35 to 0.45 V
and a ratio of 0.9 to 1.1.

| Crossing | Least swing (V) | Largest swing (V) | Swing ratio | Oscillator current at the preset band (mA) |
|---|---|---|---|---|
| `ss_cold` (ss, 1.14 V, -40 °C, Q 10) | 0.322 | 0.345 | 0.972 | 4.5 |
| `ff_hot` (ff, 1.14 V, 125 °C, Q 12) | 0.453 | 0.483 | 1.111 to 1.112 | 11.9 |
| `ff_slow_passives` (Q 10) | 0.353 | 0.380 | 0.955 | 5.6 |
| `ss_fast_passives_q10` | 0.392 | 0.422 | 0.988 | 6.6 |

At `ss_cold` the swing sits 47 to 75 mV below the slow corner's (0.369 to 0.420 V), and band 0 at
vtune 0.3 V is 28 mV short. At `ff_hot` every run is over the limit, and the oscillator draws
11.9 mA against 4.5 to 6.6 mA at the other crossings. The amplitude loop can take
at most about 280 µA from `vtail`, so a likely cause is that the bias core's current at ff and
125 °C is more than the detector can take back. The settled swing runs 30 to 40 mV above the
window's (the `settled` bench, `doc/failures/vco-amplitude.md`), which would bring `ss_cold` near the lower row
and take `ff_hot` further over the upper one.

## Loop bandwidth and phase margin

The rows are 2.2 to 4.1 MHz and at least 55°, computed as in the blocks bench from the preset
band's gain, the pump current with the bias block's reference and the filter's impedance with the
varactor load.

| Crossing | Preset band | Gain at 0.3, 0.575, 0.85 V (MHz/V) | Pump current (µA) | Bandwidth (MHz) | Least margin |
|---|---|---|---|---|---|
| `ss_cold` | 13 | 293, 352, 411 | 588 | 3.55 to 4.93 | 51.4° |
| `ff_hot` | 9 | 311, 264, 218 | 528 | 2.34 to 3.01 | 58.8° |
| `ff_slow_passives` | 13 | 426, 320, 213 | 446 | 2.25 to 3.83 | 54.3° |
| `ff_slow_passives_q12` | 13 | 413, 321, 229 | 446 | 2.40 to 3.73 | 54.7° |
| `ss_fast_passives` | 9 | 177, 280, 383 | 711 | 2.35 to 4.95 | 56.7° |
| `ss_fast_passives_q10` | 9 | 184, 285, 386 | 711 | 2.43 to 4.99 | 56.6° |

At the configured corners `vvar` follows a diode reference that was set for a nearly flat gain at
each of them (`doc/failures/loop-gain-slow.md`). At the crossings the reference and the varactors
no longer move together. With ss transistors at 25 °C or -40 °C the gain rises by a
factor of 1.4 to 2.2 from 0.3 to 0.85 V, and with ff transistors and slow passives it falls by a
factor of 2. The pump's reference is the diode voltage across rppd, so its current moves with the
resistor corner (446 µA with wcs, 711 µA with bcs) while R1 moves the other way, and the product of
the two follows the diode voltage. The largest bandwidth then falls at vtune 0.85 V with ss
transistors, and the least margin at 0.3 V with ff transistors and slow passives.

## Attempts

| Attempt | What was tried | Run | Figures |
|---|---|---|---|
| 1 | Present cells, no change | `make crossings` on bdb2621, oscillator bench, extracted | the tables above |
| 2 | Amplitude loop with its swing reference on `vvar` and an integrator for the range at ff and 125 °C (`doc/failures/vco-amplitude.md`, attempt 15), not kept | oscillator deck alone, extracted, bands 0, 15 and the mid band | `ss_cold` 0.374 to 0.407 V, swing ratio 0.977 to 0.978; `ff_hot` 0.359 to 0.371 V, swing ratio 1.012 to 1.016, 7.3 mA; gain of band 13 at `ss_cold` 299, 324, 348 MHz/V and of band 9 at `ff_hot` 360, 306, 252 MHz/V |
| 3 | Present cells, with the output buffer at 75 Ω and the `settled` bench added to each crossing | `make crossings` on 5c287dc, extracted | the window's nine misses again, within 2 mV, 0.01 MHz and 0.05°; twelve settled misses, listed below |

## Settled figures

The `settled` bench reads the preset band and bands 0 and 15 at the ends of the range 36 to 40 ns after the start (`make crossings` on 5c287dc, extracted `bank_ring`). Once settled, the swing at the crossings with hot or fast-passive corners rises over its row, and the gain falls over vtune, so the least bandwidth, not only the largest, leaves its row.

| Crossing | Swing (V) | Swing ratio | Bandwidth (MHz) | Least margin |
|---|---|---|---|---|
| `ss_cold` | 0.317 to 0.359 | 0.960 | 3.77 to 4.58 | 49.5° |
| `ff_hot` | 0.461 to 0.489 | 1.105 | 2.06 to 3.08 | 58.7° |
| `ff_slow_passives` | 0.376 to 0.411 | 0.947 | 1.59 to 3.80 | 54.4° |
| `ss_fast_passives` | 0.432 to 0.466 | 0.979 | 3.38 to 4.02 | 57.8° |
| `ff_slow_passives_q12` | 0.392 to 0.424 | 0.940 | 1.69 to 3.65 | 55.0° |
| `ss_fast_passives_q10` | 0.415 to 0.451 | 0.987 | 3.43 to 4.13 | 57.7° |
