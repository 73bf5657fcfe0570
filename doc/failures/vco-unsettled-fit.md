# Oscillator fit from rings that had not settled

The tuning table and the model's points were read 6 to 10 ns (table) and 2 to 5 ns (shape and temperature points) after a kicked start. The ring is still far from its final state there. The varactor bias nodes of every cell charge through their 19 µm bias resistors from `vvar`, and `vvar` itself sits behind its 82 µm filter capacitor, so both move for tens of nanoseconds while the swing rectifies on the varactors. A 60 ns run of band 11 at 0.575 V (typical, extracted `bank_ring`) shows it:

| Window | Varactor bias node, cell 0 | `vvar` | `vring` | Frequency |
|---|---|---|---|---|
| 20 to 30 ns | 1.0814 V | 1.0634 V | 1.0219 V | 6.3934 GHz |
| 30 to 40 ns | 1.0659 V | 1.0524 V | 1.0201 V | 6.3977 GHz |
| 40 to 50 ns | 1.0554 V | 1.0468 V | 1.0184 V | 6.4008 GHz |
| 50 to 60 ns | 1.0494 V | 1.0451 V | 1.0169 V | 6.4027 GHz |

An 80 ns run of the same point reaches 6.4036 GHz at 66 to 74 ns and holds it. Read 6 to 10 ns after the start, band 11 gave 6.2964, 6.3771 and 6.4677 GHz at 0.3, 0.575 and 0.85 V, a gain of 276, 311 and 347 MHz/V. Read 36 to 40 ns after the start it gave 6.3121, 6.3988 and 6.4756 GHz, a gain of 333, 297 and 261 MHz/V. The early window therefore tilts the curve the other way, and the fitted model's gain was 18 % low at 0.3 V and up to 32 % high at 0.85 V against runs read after 36 ns (design review T4).

## Fix

One long run a tuning voltage and temperature, and short runs of every other band started from its state:

- The long run (`vco.settled`) runs band 8 for 40 ns and stores 36 to 40 ns with every node. The mean of each node over the last whole periods is its state.
- Each short run (`vco.point`) holds the state's nodes during the operating point with `.ic`, runs 4.5 ns from a kick and reads its frequency from 3 ns. It is scaled by the ratio of the long run's frequency to a short run of the long run's own band and voltage, which removes the little that a short run reads apart from a long one (0.01 to 0.05 %).
- The held nodes are the tanks, the tail and source nodes, every cell node (gates, varactor bias nodes), the amplitude detector's nodes and `vtail`, `vvar`, `vring` and `vbn`. The supplies and band lines are driven. The bank's own nodes are left to the operating point, because they belong to the short run's band.

The first tries of the held set failed in ways worth knowing:

| Held set | Result |
|---|---|
| Every node | singular matrix at a resistor's inner node, then "timestep too small" at the first point |
| Every node but the bank's and the bias cell's | the same |
| The tanks, both coil ends and the coil's inner nodes | the same: holding both ends of a coil at two means drives their difference through its DC path |
| Tanks, source nodes and `vtail` only | runs, but reads 0.03 % over the long run after 8 ns, because the varactor nodes start from the operating point |
| As above with every cell and detector node and `vvar`, `vring`, `vbn` (kept) | 6.3983 GHz at 6 to 8 ns against 6.3988 GHz for the long run itself |

A short run reads further from a long run of its own band the further its band lies from the start's, about 0.006 % a band (band 11 at 0.3 V read 6.3093 GHz from a settled run of band 0 and 6.3108 GHz from one of band 8, against 6.3121 GHz for its own long run), because the swing, and with it the rectified bias, differs from band to band. The long runs are therefore at mid range (band 8), and the loop bench takes the preset band's gain from long runs of that band itself. With long runs of bands 0 and 15 at the range's ends, the `settled` bench at slow read a phase margin of 54.7°, because the gain at 0.3 V came out 4 % high.

The long runs are still 0.06 to 0.08 % below the frequency that the ring reaches after 70 ns. That offset is nearly the same at every band and voltage, so the gain and the model's curve shape are not affected, and it moves the lock point by about 15 mV.

## Model gain against settled runs

A comparison of the model's gain with the gain of settled runs was built and run on a branch of the blocks bench (runs on f39d88f and 01d1619) and is not in the product. It read the model's gain as the central difference over 1 mV either side of the curve that the parameter file holds, at the corner's temperature, and the settled gain as the slope of the quadratic through 40 ns runs of that band itself at 0.3, 0.575 and 0.85 V (`loopgain.gains`), at the preset band and at bands 0 and 15. That branch also ran bands 0 and 15 long at each tuning voltage of the table and started every short run from the nearest of bands 0, 8 and 15.

A row of at most 10 % on that figure misses at typical:

| Fit | Band 0 at 0.3, 0.575, 0.85 V (MHz/V) | Band 11 | Band 15 | `model_gain_error_pct` |
|---|---|---|---|---|
| Settled runs, quadratic | 257.5, 226.3, 195.0 | 333.1, 297.3, 261.4 | 371.2, 333.3, 295.3 | |
| Model, every short run from band 8 (parameter file of the run on b8b9b57) | 188.4, 236.9, 130.2 | 246.8, 315.5, 176.1 | 274.8, 352.5, 199.2 | 33.2 % |
| Model, bands 0 to 3 and 12 to 15 from settled runs of bands 0 and 15 (run on f39d88f) | 188.0, 238.3, 130.4 | 247.0, 315.5, 176.0 | 275.2, 351.2, 198.2 | 33.1 % |

Both runs are the blocks bench at typical with the extracted `bank_ring`. The first row of the model is that run's parameter file read against the settled runs of the second. Starting the end bands from their own settled runs moves their table points onto the settled runs exactly and leaves the gains where they were. The preset band's table points read -0.022, -0.010 and -0.003 % from its settled runs, which tilts its gain by about 1 %. The band distance is therefore not the cause.

On f39d88f the row reads 34.2 % at slow (band 0 at 0.85 V, 116.4 against 177.0 MHz/V) and 32.2 % at fast (band 9 at 0.85 V, 172.9 against 255.0 MHz/V), again with the model low at both outer points and high at 0.575 V.

The cause is the quadratic. The varactor's curve is S-shaped over vtune, and the model's segments show it (band 0 rises 54, 133, 243, 240, 236, 208 and 53 MHz/V between its knots at 0, 0.15, 0.3, 0.45, 0.575, 0.6, 0.85 V and vdd). A quadratic through 0.3, 0.575 and 0.85 V cannot follow that bend, so its slope at the two outer points lies far above the ring's own. Settled runs 50 mV either side of the outer points, at typical outside the bench, give the ring's local gain:

| Band, vtune | Settled runs at -50 and +50 mV (GHz) | Local gain (MHz/V) | Model | Quadratic |
|---|---|---|---|---|
| 0, 0.3 V | 5.717991, 5.736520 | 185.3 | 188.0 | 257.5 |
| 0, 0.85 V | 5.843115, 5.856133 | 130.2 | 130.4 | 195.0 |
| 11, 0.3 V | 6.300991, 6.325822 | 248.3 | 247.0 | 333.1 |
| 11, 0.85 V | 6.465165, 6.483554 | 183.9 | 176.0 | 261.4 |
| 15, 0.3 V | 6.561981, 6.589975 | 279.9 | 275.2 | 371.2 |
| 15, 0.85 V | 6.745932, 6.767073 | 211.4 | 198.2 | 295.3 |

The model lies within 6.2 % of the local gain at every one of these points, and the quadratic lies 33 to 50 % above it. The fit is therefore left as it is, because moving the model toward the quadratic would move it away from the ring. Note that `loopgain.gains` gives the loop's bandwidth and phase margin rows the same quadratic slopes at 0.3 and 0.85 V.

### Settling from another band's state

A settled run was tried that starts from band 8's node means at the same vtune and temperature instead of from cold (typical, outside the bench, frequencies in GHz):

| Run | Band 0 at 0.3 V | Band 15 at 0.85 V |
|---|---|---|
| Cold, 36 to 40 ns | 5.726211 | 6.757912 |
| Cold, 66 to 70 ns | 5.728948 | 6.761108 |
| From band 8's state, 12 to 16 ns | 5.725695 | 6.757873 |
| From band 8's state, 20 to 24 ns | 5.725580 | 6.756880 |
| From band 8's state, 36 to 40 ns | 5.725919 | 6.757365 |

The start from another band's state does not reach the 70 ns run sooner. It follows the cold 40 ns run within 0.015 % but wanders about it for 30 ns, because the slow nodes (`vvar` and the varactor bias nodes) carry band 8's swing and must move to the new band's. The cold 40 ns run stays the settled run.

### Short-run length

Each short run was read again over earlier windows of the same run, scaled by its start's own short run read over the same window, against the 3 to 4.5 ns window (blocks bench at typical on f39d88f):

| Window | Largest move, tuning table | Largest move, shape and temperature points |
|---|---|---|
| 2.5 to 4 ns | 0.009 % (band 11, 0.575 V) | 0.031 % (band 0, 0.85 V at -40 °C) |
| 2.5 to 3.5 ns | 0.011 % | not read |
| 2 to 3 ns | 0.019 % | not read |

The shape and temperature points lie further from their starts in vtune, so no shorter run holds them within 0.01 %, and `SHORT_STOP` stays at 4.5 ns.

## Cost

| Bench | Oscillator runs before | After |
|---|---|---|
| `blocks` | 48 runs of 10 ns, 20 shape and 90 temperature runs of 5 ns | 3 long runs and 48 short runs at the corner's temperature, 20 shape runs, one long run and 9 short runs at each further temperature and 9 at the corner's |
| `settled` | 10 walk runs of 10 ns and 5 runs of 40 ns | one long run and about 10 short walk runs, then 5 long runs |
| `loop`, `relock` | 10 walk runs of 10 ns | one long run and about 10 short walk runs |

The temperatures are -40 and 125 °C, as the plan sets them, with the corner's own temperature standing in for the nearer of them within 20 °C, so the typical corner fits three temperatures and the slow and fast corners two. The ten-cycle run on the whole transistor deck starts its ring from the state of the long run nearest its lock point. On f26a01f its first try met the preset within 0.15 % at every corner (6.4039, 6.4055 and 6.3917 GHz at typical, slow and fast, loop bench), where the typical corner had needed a second try before.

### Blocks bench

On that branch the comparison added nine long runs a corner: bands 0 and 15 at the three tuning points, and the preset band at the three after the fit. The table points of bands 0 and 15 are now those long runs, which saves six short runs, but each new start needs its own short run for its scale, which costs six. The corner's temperature points of bands 0 and 15 at 0.575 V are two further short runs, because the table no longer runs them from band 8.

CPU seconds of each part (blocks bench, extracted `bank_ring`; the run on b8b9b57 printed each oscillator run's wall time, which is within a few percent of its CPU time on this machine):

| Part | Typical on b8b9b57 | Typical on f39d88f | Slow on f39d88f | Fast on f39d88f |
|---|---|---|---|---|
| Long runs | 5 runs, 269 | 14 runs, 791 | 13 runs, 666 | 13 runs, 595 |
| Scale runs of the starts | 5 runs, 42 | 11 runs, 86 | 10 runs, 74 | 10 runs, 74 |
| Tuning table | 45 runs, 344 | 39 runs, 315 | 39 runs, 288 | 39 runs, 289 |
| Shape and temperature points | 42 runs, 342 | 44 runs, 329 | 36 runs, 261 | 36 runs, 231 |
| Pushing, growth | 4 runs, 44 | 4 runs, 30 | 4 runs, 30 | 4 runs, 29 |
| Model's Verilator builds and runs | 56 | 61 | 52 | 42 |
| Jitter and spur estimate | 71 | 79 | 77 | 61 |
| Whole bench (CPU minutes) | 19.8 | 28.7 | 24.7 | 22.6 |

The bench missed its budget at every corner, so the comparison and the long runs of bands 0 and 15 were not taken into the blocks bench, and the gain row stays listed in `signoff/pending` as not built. A row on the ring's local gain would need two more long runs at each of the nine points. The blocks bench read 19.8 at typical on this shared machine before the change. The long runs alone take 11 to 13 CPU minutes. The savings below were measured:

| Item | Finding | CPU a corner | Taken |
|---|---|---|---|
| Long run started from band 8's state instead of cold | does not reach the 70 ns frequency sooner, and wanders 0.015 % about the cold run (above) | about 30 s a long run at 16 ns | no |
| Short runs cut from 4.5 to 4 ns | shape and temperature points move by up to 0.031 % (above) | about 60 s | no |
| A run made twice | none: every point is kept per start, band, vtune and temperature, and the table, shape and temperature points differ in at least one | 0 | |
| The model's Verilator build | the search runs build the same sources again, differing only in the parameter file's path compiled into the binary; one build took 22.9 CPU s | 23 s | no, outside the fit |
| The jitter estimate's kicked runs | each of the three repeats the unkicked run's first 2.5 ns before its first kick | about 10 s | no, outside the fit |

