# Tank swing moves with the corner and the band

The project rows hold every tank's amplitude (half its peak-to-peak) within 0.35 to 0.45 V over the bands that the blocks bench runs, at every corner. The cells run in the current-limited regime, so the swing follows the tail current times the tank's parallel resistance. That resistance grows with frequency, so the swing rises by about 20 % from band 0 to band 15 even at one corner, which leaves little of the 0.35 to 0.45 V window for the corners.

## Attempts

Each figure is the oscillator bench's least and largest tank amplitude over 16 bands at vtune 0.3, 0.575 and 0.85 V (oscillator with the bias cell, 6 to 10 ns of a kicked +90° start).

| Attempt | What was tried | Typical | Slow | Fast |
|---|---|---|---|---|
| 1 | First cut, constant-gm bias, one shared tail node (first blocks run, mid band only) | not recorded | 0.28 V | 0.49 V |
| 2 | Coupled ring, tail node at 0.19 V | 0.369 to 0.440 V | 0.286 to 0.372 V, swing ratio 1.12 | not run |
| 3 | Tails twice as wide and the replica's source at 0.17 V, so end B no longer reaches the tail node at the slow corner | 0.368 to 0.443 V | 0.322 to 0.406 V, swing ratio 1.07 | 0.379 to 0.446 V |

In attempt 2 end B bottomed out 20 mV above the shared node at the slow corner (ss, 1.14 V, 125 °C), where the PMOS needs more gate drive and the tanks' DC level falls to 0.55 V. Attempt 3 mended the swing ratio, and the typical and fast corners now meet the rows, but the slow corner is still 28 mV short at band 0.

## A proportional peak-detector loop, tried in a copy of the design

Three more attempts built a detector cell (`amp_detector`) beside the oscillator, in a copy of the design with the varactor bias regulator but with the earlier pump reference and coupler. Each tank drives an NMOS follower through 73 fF, the four followers share one source node that sits near the crest, and a PMOS pair compares that node with a replica follower whose gate lies a fixed share of vdd above the followers' bias. The pair's current is mirrored seven times and taken from `vtail`, while the bias cell's M19 gives three times the running current, so a start gets full current and a large swing gets less.

| Attempt | What was tried | Run | Typical | Slow | Fast |
|---|---|---|---|---|---|
| 4 | Detector DC-coupled to the tanks, replica on the tanks' average lifted toward vdd by a resistor | oscillator deck, bands 0 and 15 | 0.369 to 0.381 V | 0.390 to 0.434 V | 0.367 to 0.378 V, still ringing at 10 ns |
| 5 | Detector coupled through 73 fF, reference from a divider on `vvar` | oscillator deck, bands 0 and 15 | 0.404 to 0.431 V | 0.378 to 0.426 V | 0.417 to 0.427 V |
| 6 | As 5 with the reference from a ladder on vdd and matched followers | blocks bench | 0.382 to 0.409 V | 0.364 to 0.412 V, swing ratio 1.095 | 0.392 to 0.414 V |

Attempt 4's reference followed the tanks' DC level, which moves from 0.52 V (slow) to 0.80 V (fast) once the loop sets the current, and its loop rang at the fast corner. In attempt 5 the reference followed `vvar`, which the starting ring pumps from 1.10 V to between 1.14 and 1.19 V within 10 ns, because the regulator can only source current. Attempt 6 met both amplitude rows at every corner, with the quadrature rows met as well (0.95°, 1.01° and 0.88° worst of the starts, 1.59°, 1.53° and 2.00° worst of 16 mismatch samples).

Attempt 6 was not merged. With the swing held flat over vtune, the varactors' gain no longer flattens at the top of the range (318 to 351 MHz/V at 0.85 V, band 9, typical), and the loop bandwidth read 2.53 to 4.70 MHz at typical, 3.05 to 5.16 MHz at slow and 2.52 to 4.16 MHz at fast (blocks bench, schematic, with the earlier pump reference), against the 2.2 to 4.1 MHz rows. The swing ratio at slow read 1.095 against its 1.1 row.

## Still open

Before the loop can go in, `vvar` must hold while the ring starts (a larger capacitor or a regulator that can also sink), and the varactor bias must be set again for the flat swing so that the gain over vtune stays within the bandwidth window. Until then the blocks bench prints `tank_amplitude_min_v` and `tank_amplitude_max_v` for the open-loop cells.
