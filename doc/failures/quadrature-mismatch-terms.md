# Quadrature mismatch terms

The quadrature error under mismatch comes from the devices that each cell, each buffer and each divider stage hold alone. This note splits the error of the worst mismatch samples into those groups, so that the largest term can be cut.

## How the runs were made

Every quadrature figure here comes from the quadrature deck (`benches/quadrature.cir` with `netlists/qvco.spice` and `netlists/divider.spice`, extracted `bank_ring`, every other cell from its schematic) at typical, band 8 and vtune 0.575 V, run outside signoff with the header that signoff writes for sample N (the kit's `mos_tt_mismatch`, `res_typ_mismatch` and `cap_typ_mismatch` libraries and `.option seed=N`). Each start stops as the quadrature bench stops, once two successive 5 ns windows agree within 0.5°. The last window is read at zero on both edges of I (clk0_p − clk0_n) and Q (clk90_p − clk90_n), and gives four spacings: I rising to Q rising, Q rising to I falling, I falling to Q falling and Q falling to I rising. The error is the largest departure of the four from 90°.

The starts are the supply ramp and the +90° kick with one pair's PHY load 5 % heavier, in turn the 90° pair (`load90 = 1.05`) and the 0° pair (`load0 = 1.05`). Without mismatch both loads starts read 0.89°. Sample 11's loads start with the 90° pair heavier reads windows of 93.16° and 93.44° and a falling spacing of 92.59°, the same figures as the quadrature bench's own run of that deck, so the draws here are the bench's draws. The bench's worst of 16 (2.40°, sample 11) is the -90° start, whose last windows read 92.55° and 92.40° rising here, and 2.45° over the four spacings.

A kicked start takes about 0.5 CPU minutes and the supply start about 1.0.

### Removing one group's mismatch

The kit draws each device's mismatch inside its subcircuit (`sg13_lv_nmos`, `sg13_lv_pmos`, `rppd`, `cap_cmim`) when the instance is expanded. The MOS draws are a threshold shift and a mobility factor, both scaled by one over the root of the gate area, and a width and a length shift that do not scale (4 nm and 2 nm, one draw for the whole instance whatever its finger count). A 0.13 µm device therefore carries 1.5 % of length mismatch at any width.

The instance parameter `mm_ok = 0` turns a device's mismatch off, but it also skips that device's draws, so every later device gets another draw. To remove one group only, its devices were given a copy of the kit's subcircuits in which each deviation is multiplied by 1e-30. The copy makes the same calls, so every other device keeps its draw: in a three-transistor check at seed 11, the two devices after the changed one read the same drain current to seven digits, and the changed one read the nominal current.

## Baseline

| Sample | Supply | Loads, 90° pair heavier | Loads, 0° pair heavier | Worst |
|---|---|---|---|---|
| 1 | 0.83° | 2.85° | 1.21° | 2.85° |
| 2 | 1.09° | 2.72° | 0.96° | 2.72° |
| 3 | 1.21° | 1.45° | 3.23° | 3.23° |
| 4 | 1.45° | 2.56° | 1.79° | 2.56° |
| 5 | 0.82° | 2.69° | 2.10° | 2.69° |
| 6 | 1.90° | 3.11° | 1.34° | 3.11° |
| 7 | 2.07° | 3.63° | 2.74° | 3.63° |
| 8 | 1.09° | 1.42° | 1.55° | 1.55° |
| 9 | 1.16° | 2.40° | 0.63° | 2.40° |
| 10 | 0.54° | 1.68° | 0.83° | 1.68° |
| 11 | 2.18° | 3.52° | 1.71° | 3.52° |
| 12 | 1.29° | 2.76° | 1.00° | 2.76° |
| 13 | 0.77° | 2.93° | 1.35° | 2.93° |
| 14 | 1.38° | 3.17° | 1.63° | 3.17° |
| 15 | 0.86° | 1.52° | 1.00° | 1.52° |
| 16 | 1.86° | 1.61° | 2.38° | 2.38° |

The worst of the 48 runs is sample 7 with the 90° pair heavier, 3.63° on the I falling to Q falling spacing (spacings 89.07°, 88.82°, 93.63° and 88.48°), and six samples are over 3°. Over the 16 samples the I rising to Q rising spacing averages 90.46° in the supply start (spread 0.96°), so the mismatch adds to the 90° pair's extra load more often than it takes from it, and the loads start with the 90° pair heavier is the worst start in 11 of the 16 samples.

## Terms

Each row gives the error with the mismatch of one group removed, and its change from the baseline.

| Group removed | Sample 11, 90° heavier | Sample 7, 90° heavier | Sample 3, 0° heavier | Sample 14, 90° heavier |
|---|---|---|---|---|
| none | 3.52° | 3.63° | 3.23° | 3.18° |
| all devices | 0.90° (−2.62) | 0.90° (−2.73) | 0.90° (−2.33) | 0.91° (−2.27) |
| core PMOS (MP) | 2.09° (−1.43) | 2.76° (−0.87) | 2.41° (−0.82) | 2.25° (−0.92) |
| buffer input pair (M1, M2) | 2.86° (−0.66) | 1.61° (−2.03) | 2.59° (−0.64) | 2.00° (−1.18) |
| coupler (MPC, MNC) | 3.04° (−0.49) | 3.13° (−0.50) | 3.13° (−0.10) | 2.83° (−0.35) |
| tail (MT) | 3.28° (−0.24) | 4.03° (+0.40) | 2.63° (−0.61) | 3.27° (+0.10) |
| tuning varactors (MVA, MVB) | 3.40° (−0.12) | 3.52° (−0.11) | 2.91° (−0.32) | 3.27° (+0.10) |
| core NMOS (MN) | 3.75° (+0.23) | 3.75° (+0.12) | 3.47° (+0.24) | 3.33° (+0.15) |
| coupler RC networks | 3.51° (−0.01) | 3.94° (+0.31) | 3.13° (−0.10) | 2.89° (−0.28) |
| other cell resistors and MIMs | 3.51° (−0.01) | 3.67° (+0.04) | 3.22° (−0.01) | 3.20° (+0.02) |
| rest of the buffer | 3.55° (+0.03) | 3.30° (−0.33) | 3.37° (+0.14) | 3.15° (−0.02) |
| divider stages and their dummy loads | 3.54° (+0.02) | 3.63° (0.00) | 3.22° (−0.01) | 3.17° (−0.01) |
| `bank_ring` | 3.57° (+0.05) | 3.57° (−0.06) | 3.28° (+0.04) | 3.29° (+0.11) |
| bias cell and amplitude detector | 3.44° (−0.08) | 3.47° (−0.16) | 3.18° (−0.05) | 2.96° (−0.21) |

Two terms are larger than the rest. The core PMOS is the largest term on three of the four decks (0.8° to 1.4°), and on sample 11 all of it is the length draw: with only the PMOS length and width removed the deck reads 2.07°, and with only its threshold and mobility removed 3.55°. The buffer input pair is the largest on the worst deck, sample 7 (2.03°), where it holds a 5.1 mV offset on the 90° pair and its duty cycle at 50.68 %, so it moves the falling crossings against the rising ones. The divider twin, the banks, the bias and the passives are each under 0.35°. The tank's share of the error therefore comes mostly from the core PMOS, and the buffer's share from its input pair.

The core PMOS is diode-connected at DC through the coil, so it sets its tank's level one PMOS gate-source voltage under vdd. The next cell's PMOS coupler takes its gate from that end B through 700 Ω, so it mirrors the core PMOS of the cell before it. A length draw of 2 nm on the 0.13 µm core PMOS moves its gate-source voltage, and with it the next coupler's current and the coupling into one tank.

### Coupling ratio

The blocks bench prints `coupling_ratio`, the mean fundamental of the channel currents of cell 0's MPC and MNC over the coil's loss current, which is the fundamental of the voltage across the coil over the coil model's parallel loss resistance at the oscillation frequency. It comes from the tuning sweep's run at band 8, vtune 0.575 V (6 to 10 ns). In a development run of that deck at typical, the coupler carries 0.346 and 0.405 mA of fundamental (0.253 and 0.414 mA mean) and the coil 0.767 V across 835 Ω, which gives 0.409.

| Corner | `coupling_ratio` | `antiphase_gain_ratio` | Run |
|---|---|---|---|
| typical | 0.409 | 0.190 | `blocks --corner typ`, oscillator part |
| slow | 0.347 | 0.058 | `blocks --corner slow`, oscillator part |
| fast | 0.495 | 0.258 | `blocks --corner fast`, oscillator part |

Each of these runs was stopped once the oscillator's figures were printed, so the loop and model figures of those runs were not read.

## Attempts

Attempts 1 to 5 resized devices without adding any, so every sample keeps its draws and the decks compare one to one. Frequencies are those of the same deck at sample 11.

| Attempt | Sample 11, 90° heavier | Sample 7, 90° heavier | Sample 3, 0° heavier | Tank level, swing (sample 11) | Frequency |
|---|---|---|---|---|---|
| Present: MP 80/0.13 µm, MPC 32/0.13 µm, buffer pair 24/0.13 µm | 3.52° | 3.63° | 3.23° | 0.70 V, 0.381 V | 6.201 GHz |
| 1: MP 98/0.16 µm and MPC 39/0.16 µm, the same W/L | 3.40° | 3.53° | 3.33° | | 6.003 GHz |
| 2: buffer pair 34/0.18 µm | 3.56° | 3.68° | 3.17° | | 6.184 GHz |
| 1 and 2 together | 3.43° | 3.57° | 3.27° | | 5.986 GHz |
| 3: MP 64/0.16 µm, the same gate area | 3.51° | 3.71° | 2.88° | | 6.251 GHz |
| 3 with MPC 26/0.16 µm | 3.13° | 3.38° | 2.97° | | 6.230 GHz |
| MPC alone 39/0.16 µm | 3.48° | 3.64° | 3.31° | | 6.175 GHz |
| 4: MP 56/0.2 µm and MPC 23/0.2 µm | 2.90° | 3.25° | 2.65° | 0.56 V, 0.365 V | 6.194 GHz |
| 5: MP 48/0.26 µm and MPC 19/0.26 µm | 2.37° | 3.43° | 1.93° | 0.44 V, 0.330 V | 6.142 GHz |

A longer PMOS at the same W/L cuts little and costs 200 MHz of tuning range through its gate. A longer PMOS at the same gate area cuts more, but most of that comes from the larger overdrive, which lowers the tank level: attempt 4 moves it from 0.70 to 0.56 V and attempt 5 to 0.44 V, where the swing falls under its 0.35 V row. A larger buffer pair lowers its offset, but the larger gate takes more of the swing that the 54 fF coupling MIM passes, so the edge moves as much as before. The buffer's share falls only with a larger coupling MIM and pair together, which loads every tank.

### Coupler biased on its own

Attempt 6 takes the core PMOS out of the coupler's current. MPC's gate is driven from the previous end B through a 216 fF MIM and the same 700 Ω, as MNC's is, and biased through 10 kΩ from a local `vbp`: a 40/0.5 µm diode-connected PMOS fed by a 4/1 µm NMOS from `vbn`, with 150 fF from `vbp` to vdd. MPC then carries 0.36 mA of DC and 0.405 mA of fundamental, and MNC 0.406 mA (development runs of the blocks bench's oscillator deck at band 8, vtune 0.575 V, typical). The five kit devices added to each cell change every later draw, so it was judged on all 16 samples.

| Figure at typical | Present | Attempt 6 | Run |
|---|---|---|---|
| Worst of 16, supply start | 2.18° (sample 11) | 2.05° (sample 1) | quadrature deck, 16 samples |
| Worst of 16, 90° pair heavier | 3.63° (sample 7) | 3.91° (sample 1) | quadrature deck, 16 samples |
| Worst of 16, 0° pair heavier | 3.23° (sample 3) | 3.48° (sample 15) | quadrature deck, 16 samples |
| Runs over 3° of 48 | 6 | 2 | quadrature deck, 16 samples |
| Spread (sigma) of I rising to Q rising, 90° pair heavier | 1.46° | 0.99° | quadrature deck, 16 samples |
| Spread of Q rising to I falling, 90° pair heavier | 1.05° | 1.31° | quadrature deck, 16 samples |
| Mean error, supply start | 1.28° | 0.97° | quadrature deck, 16 samples |
| `antiphase_gain_ratio` | 0.190 | 0.414 (over the 0.4 row) | `blocks --corner typ`, oscillator part |
| `coupling_ratio` | 0.409 | 0.466 | `blocks --corner typ`, oscillator part |
| Oscillator supply current (`current_ma`) | 5.79 mA | 6.54 mA | `blocks --corner typ`, oscillator part |
| Tank swing, least and most | 0.377 and 0.402 V | 0.363 and 0.385 V | `blocks --corner typ`, oscillator part |
| Lowest and highest frequency | 5.714 and 6.751 GHz | 5.725 and 6.771 GHz | `blocks --corner typ`, oscillator part |

The spread of the rising spacing, which the tanks set, falls by a third, and with the coupler on its own bias the core PMOS no longer moves the error: on sample 1 with the 90° pair heavier, removing the core PMOS's mismatch changes 3.91° to 3.95°, while removing the buffer pair's takes it to 2.01°. The worst runs are now set by the buffer pair's offset (sample 1 holds 4.8 mV on the 90° pair). The stronger coupler gives the antiphase mode 0.414 of the wanted mode's gain, over its 0.4 row, and the oscillator draws 0.75 mA more, so attempt 6 was not kept. The antiphase gain does not come from the coupler's strength alone, since the coupling MIM adds a lead to MPC's drive. Shorter runs of the same decks (band 8, vtune 0.575 V, typical; the growth of the two small starts that the blocks bench uses) read:

| MPC's gate resistor, reference NMOS | MPC fundamental | MNC fundamental | `antiphase_gain_ratio` |
|---|---|---|---|
| Present coupler, DC-coupled gate | 0.346 mA | 0.405 mA | 0.190 |
| 700 Ω, 4/1 µm (attempt 6) | 0.405 mA | 0.406 mA | 0.414 |
| 700 Ω, 3/1 µm | 0.345 mA | 0.399 mA | 0.465 |
| 960 Ω, 4/1 µm | 0.279 mA | 0.397 mA | 0.440 |
| 1240 Ω, 5/1 µm | 0.205 mA | 0.401 mA | 0.419 |

None holds the 0.4 row, so the AC-coupled PMOS coupler needs its lag network designed again before its 16 samples can count.

### Larger buffer input

Attempt 7 grows the buffer's coupling MIMs from 6×6 to 9×9 µm (54 to 122 fF) and its input pair from 24 to 40 µm at 0.13 µm, so the pair's offset falls by about a quarter while its gates keep more of the tank's swing (0.68 of it against 0.61). It adds no device, so the draws are those of the baseline. Each tank carries about 18 fF more, which lowers the deck's frequency by 40 MHz (6.201 to 6.162 GHz at sample 1). Without mismatch the loads starts read 0.82° both ways.

| Figure at typical | Present | Attempt 7 | Run |
|---|---|---|---|
| Worst of 16, supply start | 2.18° (sample 11) | 1.99° (sample 11) | quadrature deck, 16 samples |
| Worst of 16, 90° pair heavier | 3.63° (sample 7) | 3.25° (sample 11) | quadrature deck, 16 samples |
| Worst of 16, 0° pair heavier | 3.23° (sample 3) | 2.98° (sample 3) | quadrature deck, 16 samples |
| Mean error, 90° pair heavier | 2.50° | 2.18° | quadrature deck, 16 samples |
| Runs over 3° of 48 | 6 | 1 | quadrature deck, 16 samples |
| Runs over 2.4° of 48 | 13 | 9 | quadrature deck, 16 samples |
| Sample 7, 90° pair heavier | 3.63° | 2.77° | quadrature deck |
| Sample 14, 90° pair heavier | 3.18° | 2.74° | quadrature deck |

Attempt 7 cuts every sample whose error the buffer pair sets, and leaves sample 11, which the core PMOS sets, at 3.25°. The blocks, quadrature and loop benches were not run with it, so its range, swing, buffer pole and power rows are not checked, and it was not kept.

## Result

The worst of the 16 samples at typical stays at 3.63° (sample 7, 90° pair heavier, I falling to Q falling), against the 2.4° that was aimed for and the 3° row. Seven recorded attempts fell short, so the present design stands. The two terms add, and neither attempt that cuts one of them reaches 2.4° alone: biasing the PMOS coupler on its own (attempt 6) removes the core PMOS term but needs a new lag network to hold the antiphase row, and the larger buffer input (attempt 7) cuts the buffer term to a worst of 3.25° but costs 18 fF on every tank, whose range and swing rows must be checked at every corner.
