# Tank swing moves with the corner and the band

The project rows hold every tank's amplitude (half its peak-to-peak) within 0.35 to 0.45 V over the bands that the blocks bench runs, at every corner. The cells run in the current-limited regime, so the swing follows the tail current times the tank's parallel resistance. That resistance grows with frequency, so the swing rises by about 20 % from band 0 to band 15 even at one corner, which leaves little of the 0.35 to 0.45 V window for the corners. The fix is an amplitude loop (`cells/amp_detector.sch`) that sets the tail current, with the varactor bias set again for the flat swing that it gives.

## Regulation

The bias cell's M19 gives `vtail` 360 µA, three times the running current, and `amp_detector` takes back whatever the tanks do not need. You can read the loop in four steps:

1. Each tank drives an NMOS follower through 73 fF. The four followers share one source node (pk), so pk sits near the crest of the swing with a small ripple at four times the oscillation frequency.
2. A replica follower sees ref, which lies 0.26 of vdd above the followers' gate bias gb. Both come from one ladder on vdd through matched PMOS followers, so the swing reference depends neither on the tanks' DC level nor on the detector's own Vgs.
3. A wide PMOS pair compares pk with the replica's output (thr) and steers its 40 µA tail into a diode.
4. MST mirrors that current seven times and takes it from `vtail`, so a larger swing leaves less current for the tails.

The loop is proportional, so the swing still rises a little with the band. At zero swing the detector takes nothing, so every start has three times the running current and grows quickly. The detector cannot take more than about 280 µA, so the tails always keep part of their current and an overshoot does not stop the ring.

| Port | Direction | Connection |
|---|---|---|
| tank0 to tank3 | in | the four tanks (end A) |
| vbn | in | the bias cell's NMOS reference, which the detector's 10 µA and 60 µA sinks copy from M18 and R6 |
| vtail | inout | the tails' gate node, from which MST takes current |
| vdd, vss | supply | |

The detector loads the four tanks alike (the `tank_cap_match` row), and `benches/vco_cap.cir` holds an instance of it next to the other leaves of the oscillator.

## Varactor bias with the loop

A starting ring pushes charge out of the eight varactor gate nodes through their 10 kOhm bias resistors into `vvar`, because the MOS varactor's capacitance is not linear in its gate voltage. The regulator's pass device could only source, so with the detector's strong start `vvar` rose from 1.10 to 1.19 V within 9 ns (oscillator deck, typical, band 9, vtune 0.85 V) and came down only through the 8 µA divider. The regulator now has a 60 µA bleed (M40, a mirror of the reference diode), so its pass device always conducts and the loop can pull `vvar` down. C5 is 10 pF, and M30 is 60 µm wide so that it carries the bleed at the slow corner's 1.14 V. With the same start `vvar` now rises by 30 to 35 mV and is back within 5 mV after about 30 ns. A 60 µA step of 10 ns into `vvar` lifts it by 25 to 32 mV, and 10 ns after the step it is within 8 mV, with at most 10 mV of undershoot (bias cell alone, every corner).

With the swing held flat over vtune, the varactors' gain tilts upward at the bias that suited the open-loop cells, so `vvar` is now 1.76 times the diode reference (R7 113.5 µm). That gives 1.053, 1.070 and 1.010 V at typical, slow and fast. The table shows the preset band's gain with `vvar` forced by a source, read in the blocks bench's window and 26 ns later (oscillator deck, schematic).

| Corner, band | Forced `vvar` | Gain at 0.3, 0.575, 0.85 V, 6 to 10 ns (MHz/V) | Gain at 32 to 36 ns (MHz/V) |
|---|---|---|---|
| typical, 8 | 1.02 V | 320, 311, 301 | 346, 287, 228 |
| typical, 8 | 1.06 V | 278, 308, 338 | 324, 293, 263 |
| typical, 9 | 1.10 V | 235, 310, 386 | 308, 305, 302 (36 to 40 ns) |
| slow, 10 | 1.06 V | 286, 291, 295 | 326, 286, 245 |
| slow, 10 | 1.10 V | 244, 287, 329 | 295, 288, 280 |
| fast, 7 | 1.00 V | 329, 323, 318 | 354, 305, 257 |
| fast, 7 | 1.04 V | 286, 320, 354 | 329, 311, 293 |

The gain tilts downward once the gate nodes have settled, because in the window they still sit 50 to 90 mV above `vvar` (see below). The chosen bias puts the window's gain in the middle of about 210 to 350 MHz/V, the span that the bandwidth rows allow. With the regulator of attempt 7 the preset band reads 323, 293 and 264 MHz/V at typical, 312, 287 and 261 MHz/V at slow and 348, 307 and 267 MHz/V at fast at 32 to 36 ns (deck), so the fast corner's gain at 0.3 V lies at the top of that span once the part has settled.

## Attempts

Each figure is the least and largest tank amplitude over the four tanks, from the schematic. The rows marked blocks come from the blocks bench (16 bands at vtune 0.3, 0.575 and 0.85 V, 6 to 10 ns of a kicked +90° start). The rows marked deck come from the oscillator bench's deck (`benches/vco_tran.cir`) run alone at bands 0 and 15 and vtune 0.3 and 0.85 V, read over the same window.

| Attempt | What was tried | Run | Typical | Slow | Fast |
|---|---|---|---|---|---|
| 1 | First cut, constant-gm bias, one shared tail node (first blocks run, mid band only) | blocks | not recorded | 0.28 V | 0.49 V |
| 2 | Coupled ring, tail node at 0.19 V | blocks | 0.369 to 0.440 V | 0.286 to 0.372 V, swing ratio 1.12 | not run |
| 3 | Tails twice as wide and the replica's source at 0.17 V, so end B no longer reaches the tail node at the slow corner | blocks | 0.368 to 0.443 V | 0.322 to 0.406 V, swing ratio 1.07 | 0.379 to 0.446 V |
| 4 | Peak detector DC-coupled to the tanks, replica on the tanks' average lifted toward vdd by a resistor | deck | 0.369 to 0.381 V | 0.390 to 0.434 V | 0.367 to 0.378 V, still ringing at 10 ns |
| 5 | Detector coupled through 73 fF, reference from a divider on `vvar` | deck | 0.404 to 0.431 V | 0.378 to 0.426 V | 0.417 to 0.427 V |
| 6 | As 5 with the reference from a ladder on vdd and matched followers | blocks | 0.382 to 0.409 V | 0.364 to 0.412 V, swing ratio 1.095 | 0.392 to 0.414 V |
| 7 | Detector of attempt 6, regulator with a 60 µA bleed, C5 at 10 pF, `vvar` at 1.76 times the reference | blocks | 0.387 to 0.414 V | 0.375 to 0.427 V | 0.396 to 0.419 V |
| 8 | As 7 with the swing reference at 0.26 of vdd (RM 60.3 µm), and the fixed-bias decks at the new `vvar` (1.05 V) | blocks | 0.378 to 0.405 V | 0.372 to 0.423 V | 0.384 to 0.407 V |
| 9 | Ladder on `vvar` in place of vdd (0.296 of `vvar`), and an integrator: the pair's two diode currents charge nint (0.5 pF), which drives a second sink MSI on `vtail` | deck, extracted, typical, band 15 at 0.85 V only | settled 0.322 V | not run | not run |
| 10 | As 9 with the step at 0.365 of `vvar` (RM 84.1 µm) | deck, extracted | 0.431 to 0.442 V | 0.398 to 0.447 V, swing ratio 1.121 | 0.420 to 0.426 V |
| 11 | As 10 with nint at 0.2 pF | deck, extracted, slow, band 15 at 0.85 V only | not run | rings, 0.330 V at 8 ns and 0.410 V at 12 ns | not run |
| 12 | As 10 with a clamp that holds nint at MSI's 10 µA point, 0.5 and 0.3 pF | deck, extracted, band 15 at 0.85 V only | rings, 0.210 V at 4 ns and 0.479 V at 6 ns (0.5 pF) | 0.304 V at 6 ns (0.5 pF), 0.330 V at 4 ns (0.3 pF) | not run |
| 13 | As 10 with an 80 µA pair tail (MTL m=8) and nint at 1 pF | deck, extracted | 0.379 to 0.390 V | 0.330 to 0.361 V | 0.401 to 0.409 V |
| 14 | As 13 with the step at 0.395 of `vvar` (RM 90.8 µm) | deck, extracted | 0.389 to 0.412 V | 0.348 to 0.382 V | 0.404 to 0.413 V |
| 15 | As 13 with the step at 0.41 of `vvar` (RM 94.3 µm, RT 116.1 µm) | blocks, extracted | 0.402 to 0.427 V | 0.356 to 0.392 V | 0.412 to 0.427 V |

In attempt 2 end B bottomed out 20 mV above the shared node at the slow corner (ss, 1.14 V, 125 °C), where the PMOS needs more gate drive and the tanks' DC level falls to 0.55 V. Attempt 3 mended the swing ratio, and the typical and fast corners met the rows, but the slow corner was 28 mV short at band 0.

Attempts 4 to 6 were built in a copy of the design with the varactor bias regulator but with the earlier pump reference and coupler. Attempt 4's reference followed the tanks' DC level, which moves from 0.52 V (slow) to 0.80 V (fast) once the loop sets the current, and its loop rang at the fast corner. In attempt 5 the reference followed `vvar`, which the starting ring pumped from 1.10 V to between 1.14 and 1.19 V within 10 ns. Attempt 6 met both amplitude rows at every corner, but with the swing held flat the varactors' gain no longer flattened at the top of the range (318 to 351 MHz/V at 0.85 V, band 9, typical), and the loop bandwidth read 2.53 to 4.70 MHz at typical, 3.05 to 5.16 MHz at slow and 2.52 to 4.16 MHz at fast against the 2.2 to 4.1 MHz rows.

Attempt 7 met every row of the blocks bench that is built, at every corner, with the loop bandwidth at 3.05 to 3.89 MHz (typical), 2.86 to 3.44 MHz (slow) and 3.37 to 3.91 MHz (fast) and the least phase margin at 57.8°, 55.6° and 58.4° (blocks bench, schematic). Its quadrature bench (schematic) read 0.95°, 1.01° and 0.87° worst of the starts at typical, slow and fast, `settle_ns` 1.42, 1.45 and 1.39 ns, and 1.51° worst of 16 mismatch samples at typical. Its settled swing, though, reached 0.450 V at band 15 and vtune 0.85 V (typical, 32 to 36 ns, deck), so attempt 8 lowered the swing reference by 3.5 %. That brings the settled swing to 0.443 V there and moves the window's figures down by 3 to 13 mV. The lower swing smears the varactors' C-V curve less, so the gain at 0.85 V rises by 3 to 8 MHz/V.

Attempt 8 is the present design. It meets every row of the blocks bench that is built, at every corner. The rows that the loop touches read as follows (blocks bench, schematic, at each corner).

| Figure | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| Tank amplitude, least (V) | 0.378 | 0.372 | 0.384 | at least 0.35 |
| Tank amplitude, largest (V) | 0.405 | 0.423 | 0.407 | at most 0.45 |
| Swing ratio of end A to end B | 0.955 to 0.956 | 1.079 to 1.080 | 0.930 to 0.931 | 0.9 to 1.1 |
| Preset band, gain at 0.3, 0.575, 0.85 V (MHz/V) | 8: 275, 311, 347 | 10: 272, 291, 310 | 7: 309, 327, 344 | |
| Loop bandwidth (MHz) | 3.04 to 3.97 | 2.86 to 3.48 | 3.38 to 4.00 | 2.2 to 4.1 |
| Phase margin, least (deg) | 57.6 | 55.7 | 58.5 | at least 55 |
| Antiphase excess gain | 0.21 | 0.09 | 0.31 | at most 0.4 |
| Oscillator current at mid band (mA) | 5.80 | 8.41 | 5.55 | |
| Tail node, lowest (V) | 0.171 | 0.124 | 0.154 | |

The loop gives the slow cells more current than the open-loop bias did, so the tail node there falls to 0.12 V and the swing ratio rises to 1.08. The antiphase mode's excess gain rises at every corner with the start current, but it stays under its row. The fast corner's largest bandwidth has 2.4 % left to its row.

The quadrature bench (schematic) reads 0.95° worst of the starts at typical (the loads start), `settle_ns` 1.42 ns and 1.53° worst of 16 mismatch samples, against 2.79° without the loop. At slow and fast the worst start reads 1.01° and 0.88° and `settle_ns` 1.45 and 1.39 ns. The mismatch samples were not run at slow and fast.

## Integrating loop with the reference on `vvar`

Attempts 9 to 15 took the swing reference from `vvar`, so that it follows the bias cell's diode reference and not the supply, and added an integrator. A copy of each diode current of the pair charges or discharges nint, and nint drives a second sink, MSI (14 µm by 0.3 µm), on `vtail`. At zero swing the pair steers its whole tail to the pk side, so nint sits at vss and every start keeps three times the running current. The symbol gained a `vvar` input, and `netlists/qvco.spice` and `benches/vco_cap.cir` passed it.

Each attempt was judged on the oscillator deck alone (`benches/vco_tran.cir` through `vco.transient`, extracted `bank_ring`, each run to 40 ns). Bands 0 at 0.3 V and 15 at 0.85 V give the swing range, and bands 8, 10, 7, 13 and 9 (typical, slow, fast, `ss_cold`, `ff_hot`) at 0.3, 0.575 and 0.85 V give the swing ratio and the gain. The table gives the least and largest tank amplitude over those five runs, read at 6 to 10 ns and settled at 36 to 40 ns.

| Attempt | Typical | Slow | Fast | `ss_cold` (ss, 1.14 V, −40 °C) | `ff_hot` (ff, 1.14 V, 125 °C) |
|---|---|---|---|---|---|
| 8 | 0.377 to 0.402, settled 0.403 to 0.438 | 0.369 to 0.419, settled 0.385 to 0.440 | 0.382 to 0.404, settled 0.406 to 0.428 | 0.322 to 0.344, settled 0.317 to 0.359 | 0.453 to 0.482, settled 0.461 to 0.489 |
| 10 | 0.431 to 0.442, settled 0.405 to 0.408 | 0.398 to 0.447, settled 0.391 to 0.396 | 0.420 to 0.426, settled 0.387 to 0.390 | 0.380 to 0.418, settled 0.386 to 0.437 | 0.317 to 0.352, settled 0.319 to 0.329 |
| 13 | 0.379 to 0.390, settled 0.376 to 0.397 | 0.330 to 0.361, settled 0.353 to 0.390 | 0.401 to 0.409, settled 0.362 to 0.375 | 0.360 to 0.383, settled 0.360 to 0.398 | 0.321 to 0.329, settled 0.311 to 0.315 |
| 14 | 0.389 to 0.412, settled 0.402 to 0.424 | 0.348 to 0.382, settled 0.369 to 0.411 | 0.404 to 0.413, settled 0.391 to 0.405 | 0.368 to 0.397, settled 0.377 to 0.421 | 0.346 to 0.357, settled 0.339 to 0.344 |
| 15 | 0.402 to 0.427, settled 0.415 to 0.438 | 0.356 to 0.392, settled 0.377 to 0.419 | 0.413 to 0.426, settled 0.406 to 0.420 | 0.374 to 0.407, settled 0.385 to 0.430 | 0.359 to 0.371, settled 0.353 to 0.359 |

The deck's window figures for attempt 8 agree with the blocks bench's (README results) within 1 mV, so the two runs can be compared. The swing ratio at the mid band and the oscillator current read as follows (6 to 10 ns, deck).

| Attempt | Typical | Slow | Fast | `ss_cold` | `ff_hot` |
|---|---|---|---|---|---|
| 8 | 0.962, 5.9 mA | 1.089, 8.5 mA | 0.937 to 0.941, 5.7 mA | 0.971 to 0.974, 4.5 mA | 1.111 to 1.113, 11.9 mA |
| 10 | 0.971 to 0.972, 7.2 mA | 1.121, 9.6 mA | 0.934 to 0.935, 6.3 mA | 0.980 to 0.981, 5.9 mA | 1.039 to 1.069, 4.5 mA |
| 13 | 0.961 to 0.970, 5.6 mA | 1.051, 7.0 mA | 0.936 to 0.937, 5.1 mA | 0.975 to 0.981, 5.1 mA | 0.997 to 0.999, 6.2 mA |
| 14 | 0.960 to 0.962, 6.2 mA | 1.063 to 1.064, 7.6 mA | 0.935 to 0.937, 5.6 mA | 0.977 to 0.979, 5.5 mA | 1.007 to 1.008, 6.9 mA |
| 15 | 0.962 to 0.963, 6.5 mA | 1.070 to 1.071, 7.8 mA | 0.933 to 0.935, 5.9 mA | 0.977 to 0.978, 5.7 mA | 1.012 to 1.016, 7.3 mA |

The gain of the same band at 0.3, 0.575 and 0.85 V comes from the quadratic through the three runs, as in the blocks bench (MHz/V, 6 to 10 ns, settled in parentheses).

| Attempt | Typical, band 8 | Slow, band 10 | Fast, band 7 | `ss_cold`, band 13 | `ff_hot`, band 9 |
|---|---|---|---|---|---|
| 8 | 254, 286, 317 (308, 274, 240) | 251, 266, 282 (292, 263, 235) | 290, 304, 318 (339, 291, 242) | 294, 352, 410 (403, 349, 296) | 311, 264, 217 (320, 254, 188) |
| 10 | 256, 267, 279 (311, 281, 252) | 252, 258, 264 (302, 281, 260) | 282, 291, 300 (359, 302, 245) | 299, 318, 337 (348, 314, 281) | 263, 335, 406 (463, 299, 136) |
| 13 | 251, 293, 335 (330, 287, 245) | 248, 286, 325 (314, 280, 246) | 285, 318, 351 (384, 309, 234) | 297, 339, 380 (374, 333, 292) | 377, 317, 257 (474, 299, 124) |
| 14 | 260, 283, 307 (311, 278, 244) | 250, 280, 311 (305, 274, 242) | 290, 307, 325 (355, 298, 242) | 299, 329, 358 (358, 322, 287) | 365, 310, 255 (442, 293, 145) |
| 15 | 262, 278, 295 (302, 272, 242) | 250, 277, 305 (301, 271, 240) | 291, 300, 310 (340, 292, 244) | 299, 324, 348 (351, 317, 284) | 360, 306, 252 (426, 290, 154) |

The integrator drives the pair to balance, where pk equals thr, while the proportional loop of attempt 8 runs with pk about 60 mV above thr. At the same step attempt 9 therefore settled at 0.322 V, and attempt 10 raised the step by 23 %. Attempt 10 settled within 5 mV over the band at each configured corner, but nint needs 4 to 6 ns to reach MSI's threshold from vss. The window still reads the proportional loop at the higher step, which puts the swing ratio at slow over its row. A faster integrator (attempt 11) or one that waits at MSI's threshold (attempt 12) rings after the start's overshoot.

Attempt 13 doubled the pair's tail, so MST alone takes the current at the three configured corners and at `ss_cold`, and the window and the settled swing come within 40 mV of each other. nint then stays low (typical and slow, band 15), and MSI acts only where MST would pass 280 µA, as at `ff_hot`. The loop is proportional again, so the swing rises by 6 to 10 % over the band, and the slow corner reads 20 to 30 mV below typical at the same step which points to a crest error of the followers that grows with temperature. Attempts 14 and 15 raised the step to put the slow corner's window over 0.35 V.

Attempt 15 brings both crossings into the swing rows on the deck, with the current at `ff_hot` down from 11.9 to 7.3 mA and its swing ratio from 1.112 to 1.016. The blocks bench (extracted) reads the following against attempt 8 (README results).

| Figure | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| Tank amplitude (V) | 0.402 to 0.427 | 0.356 to 0.392 | 0.412 to 0.427 | 0.35 to 0.45 |
| Swing ratio | 0.964 to 0.967 | 1.066 | 0.929 to 0.930 | 0.9 to 1.1 |
| Preset band, gain at 0.3, 0.575, 0.85 V (MHz/V) | 11: 284, 303, 322 | 13: 271, 305, 339 | 9: 302, 315, 328 | |
| Loop bandwidth (MHz) | 3.13 to 3.73 | 2.85 to 3.75 | 3.32 to 3.83 | 2.2 to 4.1 |
| Phase margin, least (deg) | 57.96 | 54.86 (missed, 55.7 before) | 58.58 | at least 55 |
| Supply pushing (MHz/V) | 74.0 (61.5 before) | 129.0 (129.5 before) | 13.0 (41.1 before) | at most 50 |
| Antiphase excess gain | 0.196 | 0.054 | 0.260 | at most 0.4 |
| Drift run, band steps | 0 | 1 (0 before) | 0 | at most 1 |
| Oscillator current at mid band (mA) | 6.41 | 7.62 | 5.86 | |

Every other row of the bench was met at the three corners, with the tank capacitance spread at 0.015, 0.084 and 0.101 fF. The slow corner's phase margin, which attempt 8 meets, falls 0.14° short, and the pushing at typical rises by 12.5 MHz/V (`doc/failures/supply-pushing.md`). Attempt 15 was therefore not kept, and its quadrature run was stopped before it finished. Its schematic differs from attempt 8 in the ladder (RT 116.1 µm on `vvar`, RM 94.3 µm, RB 19.7 µm), MTL (m=8) and six added devices (MNC, MPC, MPD, MNB, CINT of 25.8 µm square, MSI).

`vvar` is a poor swing reference across the crossings. It moves from 1.054 V at typical to 1.126 V at `ss_cold` and to 0.884 to 0.924 V at `ff_hot` (deck, band 0 at `ss_cold` in attempt 10 and band 15 at `ff_hot` in attempt 14), so the step changes by +7 % and −16 %. A step that holds the swing at both ends of the temperature range needs a term that rises with temperature next to the diode reference, for example the core current through an rppd resistor.

## The bench's window and the steady state

The blocks bench reads the tanks 6 to 10 ns after a kicked start. With the loop, three things are still moving then. The varactor gate nodes settle through 10 kOhm into about 1.1 pF, and they sit 50 to 90 mV above `vvar` in the window. `vvar` itself carries up to 35 mV of the start. The detector's gb and the cells' `vbn` take the start's kick and relax over about 10 ns, which lifts the regulated swing by 30 to 40 mV after the window (attempt 8, typical, band 15, vtune 0.85 V: 0.405 V at 6 to 10 ns and 0.443 V at 32 to 36 ns, deck). You should therefore expect the locked part to run with a swing 30 to 40 mV above the bench's figures, and with a gain that falls over vtune at every corner, as in the last column of the table above. The swing ratio also moves with the band, and the bench reads it at mid band only. At slow, band 0 and vtune 0.3 V it is 1.099 in the window (attempt 8, deck).

### The settled bench

The `settled` bench reads the part after the start has died away, so that the swing and loop rows are judged on the state in which the locked part runs. It picks the preset band with the loop bench's walk of 10 ns runs, then runs that band at vtune 0.3, 0.575 and 0.85 V and the two ends of the range (band 0 at 0.3 V and band 15 at 0.85 V) for 40 ns each, and reads 36 to 40 ns. A 60 ns run at typical (oscillator deck, extracted `bank_ring`) shows that the swing is settled within 0.1 mV by 30 ns, while the frequency still creeps up by about 0.5 MHz every 5 ns as `vvar` and the varactor gates finish relaxing.

| Band, vtune, typical | 6 to 10 ns | 21 to 25 ns | 36 to 40 ns | 56 to 60 ns |
|---|---|---|---|---|
| 15, 0.85 V: swing (V) | 0.402 | 0.438 | 0.438 | 0.438 |
| 15, 0.85 V: frequency (GHz) | 6.7504 | 6.7535 | 6.7579 | 6.7607 |
| 0, 0.3 V: swing (V) | 0.377 | 0.402 | 0.403 | 0.404 |
| 0, 0.3 V: frequency (GHz) | 5.7140 | 5.7225 | 5.7262 | 5.7286 |

The settled rows hold the same limits as the window's rows. Each figure below comes from `signoff sim signoff/quadclock.toml settled` at its corner (extracted `bank_ring`, runs `settled_typ`, `settled_slow` and `settled_fast`).

| Figure | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| Preset band | 11 | 13 | 9 | |
| Settled gain at 0.3, 0.575, 0.85 V (MHz/V) | 333, 297, 261 | 317, 288, 258 | 354, 304, 255 | |
| Tank amplitude, least (V) | 0.403 | 0.385 | 0.405 | at least 0.35 |
| Tank amplitude, largest (V) | 0.438 | 0.440 | 0.428 | at most 0.45 |
| Swing ratio | 0.958 to 0.959 | 1.073 | 0.928 | 0.9 to 1.1 |
| Loop bandwidth (MHz) | 3.10 to 3.59 | 2.98 to 3.26 | 3.07 to 3.81 | 2.2 to 4.1 |
| Phase margin, least (deg) | 56.5 | 55.1 | 57.7 | at least 55 |

Once settled, the gain falls over vtune at every corner, so the least phase margin moves to vtune 0.3 V, where the gain is highest. At slow it has only 0.1° to spare.
