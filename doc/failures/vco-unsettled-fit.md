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

A short run reads further from a long run of its own band the further its band lies from the start's, about 0.006 % a band (band 11 at 0.3 V read 6.3093 GHz from a settled run of band 0 and 6.3108 GHz from one of band 8, against 6.3121 GHz for its own long run), because the swing, and with it the rectified bias, differs from band to band. The long runs are therefore at mid range (band 8), and the `settled` bench takes the preset band's gain from long runs of that band itself. With long runs of bands 0 and 15 at the range's ends, the `settled` bench at slow read a phase margin of 54.7°, because the gain at 0.3 V came out 4 % high.

The long runs are still 0.06 to 0.08 % below the frequency that the ring reaches after 70 ns. That offset is nearly the same at every band and voltage, so the gain and the model's curve shape are not affected, and it moves the lock point by about 15 mV.

## Cost

| Bench | Oscillator runs before | After |
|---|---|---|
| `blocks` | 48 runs of 10 ns, 20 shape and 90 temperature runs of 5 ns | 3 long runs and 48 short runs at the corner's temperature, 20 shape runs, one long run and 9 short runs at each further temperature and 9 at the corner's |
| `settled` | 10 walk runs of 10 ns and 5 runs of 40 ns | one long run and about 10 short walk runs, then 5 long runs |
| `loop`, `relock` | 10 walk runs of 10 ns | one long run and about 10 short walk runs |

The temperatures are -40 and 125 °C, as the plan sets them, with the corner's own temperature standing in for the nearer of them within 20 °C, so the typical corner fits three temperatures and the slow and fast corners two. The ten-cycle run on the whole transistor deck starts its ring from the state of the long run nearest its lock point. On f26a01f its first try met the preset within 0.15 % at every corner (6.4039, 6.4055 and 6.3917 GHz at typical, slow and fast, loop bench), where the typical corner had needed a second try before.
