# Second harmonic on the shared node moved the pair phase

The first cut's ring has no first-order force between the 0/180° pair and the 90/270° pair, so only second-order terms can move the phase between them. To find which one does, the -90° start was run on the oscillator alone (band 8, vtune 0.575 V, typical, varactors at rfmode=0 with their gate resistors, 120 ns) twice: once as drawn, and once with 10 pF from the shared source node to vss.

| Run | Lags of tanks 1, 2, 3 at 5 to 75 ns | Lags at 115 ns |
|---|---|---|
| As drawn | 270, 180, 90 (±2) | 209, 180, 29 (drifting from about 80 ns) |
| 10 pF on the shared node | 270, 180, 90 (±2) | 267, 179, 90 |

With the node held at AC ground the -90° pattern does not drift, so the 2ω voltage of the shared node was what pulled the pairs toward 0/0/180/180. A capacitor there would only make the ±90° degeneracy exact, so it was not kept. The ring now has a first-order coupler in each cell (doc/failures/vco-direction.md).
