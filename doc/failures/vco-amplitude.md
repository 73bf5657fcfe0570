# Tank swing moves with the corner and the band

The project rows hold every tank's amplitude (half its peak-to-peak) within 0.35 to 0.45 V over the bands that the blocks bench runs, at every corner. The cells run in the current-limited regime, so the swing follows the tail current times the tank's parallel resistance. That resistance grows with frequency, and the swing rises by about 20 % from band 0 to band 15 even at one corner, which leaves little of the window for the corners. The first cut's constant-gm bias gave 0.28 V at slow and 0.49 V at fast.

## Attempts

Each figure is the least and largest tank amplitude over the four tanks. "Blocks" is the blocks bench (16 bands at vtune 0.3, 0.575 and 0.85 V, read 6 to 10 ns after a kicked +90° start), and "deck" is `benches/vco_tran.cir` run alone at bands 0 and 15 and vtune 0.3 and 0.85 V over the same window. Attempts 1 to 8 are schematic (4 to 6 in a copy with the earlier pump reference and coupler), and attempts 9 to 15 have the extracted `bank_ring`.

1. First cut, constant-gm bias and one shared tail node (blocks, mid band only): 0.28 V at slow and 0.49 V at fast.
2. Coupled ring with the tail node at 0.19 V (blocks): 0.369 to 0.440 V at typical, 0.286 to 0.372 V at slow with a swing ratio of 1.12, because end B bottomed out 20 mV above the shared node at ss, 1.14 V and 125 °C.
3. Tails twice as wide and the replica's source at 0.17 V (blocks): 0.368 to 0.443 V, 0.322 to 0.406 V (swing ratio 1.07) and 0.379 to 0.446 V, so slow was 28 mV short at band 0.
4. Peak detector DC-coupled to the tanks with its reference on the tanks' average (deck): 0.369 to 0.381 V, 0.390 to 0.434 V and 0.367 to 0.378 V, and the loop still rang at 10 ns at fast, because the reference followed the tanks' DC level (0.52 V at slow to 0.80 V at fast).
5. Detector coupled through 73 fF with its reference from a divider on `vvar` (deck): 0.404 to 0.431 V, 0.378 to 0.426 V and 0.417 to 0.427 V, but the starting ring pumped `vvar` from 1.10 V to 1.14 to 1.19 V within 10 ns.
6. As 5 with the reference from a ladder on vdd and matched followers (blocks): 0.382 to 0.409 V, 0.364 to 0.412 V (swing ratio 1.095) and 0.392 to 0.414 V, but with the swing flat the gain no longer flattened at the top of the range, and the loop bandwidth read 2.53 to 4.70, 3.05 to 5.16 and 2.52 to 4.16 MHz against 2.2 to 4.1 MHz.
7. As 6 with a 60 µA bleed in the `vvar` regulator, C5 at 10 pF and `vvar` at 1.76 times the reference (blocks): 0.387 to 0.414 V, 0.375 to 0.427 V and 0.396 to 0.419 V, every built row met, but the settled swing reached 0.450 V at band 15 and 0.85 V (typical, 32 to 36 ns, deck).
8. As 7 with the swing reference at 0.26 of vdd, RM 60.3 µm (blocks): 0.378 to 0.405 V, 0.372 to 0.423 V and 0.384 to 0.407 V. This is the design.
9. Ladder on `vvar` (0.296 of it) and an integrator, in which the pair's diode currents charge nint (0.5 pF) to drive a second sink MSI on `vtail` (deck, typical, band 15 at 0.85 V only): settled at 0.322 V, because the integrator balances the pair where the proportional loop runs 60 mV off balance.
10. As 9 with the step at 0.365 of `vvar` (deck): 0.431 to 0.442 V, 0.398 to 0.447 V (swing ratio 1.121) and 0.420 to 0.426 V, because nint needs 4 to 6 ns to reach MSI's threshold and the window still reads the proportional loop.
11. As 10 with nint at 0.2 pF (deck, slow, band 15 at 0.85 V only): rings, 0.330 V at 8 ns and 0.410 V at 12 ns.
12. As 10 with a clamp that holds nint at MSI's 10 µA point (deck, band 15 at 0.85 V only): rings, 0.210 V at 4 ns and 0.479 V at 6 ns at typical with 0.5 pF, and 0.304 V at 6 ns (0.5 pF) and 0.330 V at 4 ns (0.3 pF) at slow.
13. As 10 with an 80 µA pair tail (MTL m=8) and nint at 1 pF (deck): 0.379 to 0.390 V, 0.330 to 0.361 V and 0.401 to 0.409 V. The loop is proportional again, and slow reads 20 to 30 mV below typical at the same step.
14. As 13 with the step at 0.395 of `vvar` (deck): 0.389 to 0.412 V, 0.348 to 0.382 V and 0.404 to 0.413 V.
15. As 13 with the step at 0.41 of `vvar` (blocks, extracted): 0.402 to 0.427 V, 0.356 to 0.392 V and 0.412 to 0.427 V.

Attempts 9 to 15 took the reference from `vvar` so that it would not follow the supply. The deck also ran them at ss, 1.14 V and −40 °C and at ff, 1.14 V and 125 °C, where attempt 8 reads 0.322 to 0.344 V (0.317 to 0.359 V settled) and 0.453 to 0.482 V (0.461 to 0.489 V settled, swing ratio 1.111 to 1.113, 11.9 mA). Attempt 15 brings both crossings into the rows, with 7.3 mA and a swing ratio of 1.016 at the hot one. In the blocks bench it misses the slow corner's phase margin (54.86° against 55.7° for attempt 8), raises the pushing at typical from 61.5 to 74.0 MHz/V (129.0 against 129.5 at slow and 13.0 against 41.1 at fast) and takes one band step in the slow drift run, so it was not kept (`doc/failures/supply-pushing.md`). `vvar` is also a poor reference across the crossings. It reads 1.054 V at typical, 1.126 V at ss and −40 °C and 0.884 to 0.924 V at ff and 125 °C, which moves the step by +7 % and −16 %, so a step that holds at both ends of the temperature range needs a term that rises with temperature.

## Fix

The bias cell's M19 gives `vtail` 360 µA, three times the running current, and `cells/amp_detector.sch` takes back what the tanks do not need. Each tank drives an NMOS follower through 73 fF into one shared node (pk), which sits near the crest of the swing. A wide PMOS pair compares pk with a replica follower whose input lies 0.26 of vdd above the followers' gate bias, both from one ladder on vdd through matched PMOS followers, and steers its 40 µA tail into a diode that MST mirrors seven times out of `vtail`. At zero swing the detector takes nothing, so every start has three times the running current, and it cannot take more than about 280 µA, so an overshoot does not stop the ring.

A starting ring pushes charge from the varactor gate nodes into `vvar`. With a pass device that could only source, `vvar` rose from 1.10 to 1.19 V within 9 ns (deck, typical, band 9, vtune 0.85 V). The 60 µA bleed (M40) keeps the pass device conducting, and with C5 at 10 pF and M30 60 µm wide `vvar` now rises 30 to 35 mV and is back within 5 mV after about 30 ns. `vvar` is 1.76 times the diode reference (R7 113.5 µm), 1.053, 1.070 and 1.010 V at typical, slow and fast, which puts the window's gain in the middle of the 210 to 350 MHz/V that the bandwidth rows allow.

With attempt 8 the blocks bench (schematic) reads a least phase margin of 57.6°, 55.7° and 58.5°, an antiphase excess gain of 0.21, 0.09 and 0.31 and a lowest tail node of 0.171, 0.124 and 0.154 V at typical, slow and fast. The quadrature bench reads 0.95°, 1.01° and 0.88° worst start at typical, slow and fast, and 1.53° worst of 16 samples at typical, against 2.79° without the loop.

Note that the window reads the ring before it settles. The varactor gate nodes still sit 50 to 90 mV above `vvar` and the detector's gb and the cells' `vbn` relax over about 10 ns, so you should expect the locked part to swing 30 to 40 mV above the window's figures (0.405 V at 6 to 10 ns and 0.443 V at 32 to 36 ns, typical, band 15 at 0.85 V, deck), with a gain that falls over vtune. The `settled` bench therefore reads 36 to 40 ns of 40 ns runs (extracted `bank_ring`, runs `settled_typ`, `settled_slow` and `settled_fast`). It gives 0.403 to 0.438 V, 0.385 to 0.440 V and 0.405 to 0.428 V, a gain of 333, 297 and 261 MHz/V at typical, and a least phase margin of 56.5°, 55.1° and 57.7°, at vtune 0.3 V, so slow has 0.1° to spare.
