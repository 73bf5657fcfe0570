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

## Still open

The rows need amplitude regulation: a peak detector on the tanks against a reference that sets the tail current, which would also remove the spread over the bands. It is not built. The blocks bench prints `tank_amplitude_min_v` and `tank_amplitude_max_v` so that the rows judge the present cells.
