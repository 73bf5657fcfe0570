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
