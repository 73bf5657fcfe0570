# Antiphase start fell into the in-phase mode

With the couplers in place and the shared node split into s02 and s13, an antiphase start (oscillator alone, band 8, vtune 0.575 V, typical) did not reach +90°. It settled by 2.5 ns into the in-phase mode, all four tanks together at 0.25 V and 6.24 GHz. The split node takes the NMOS gain from this mode, but the PMOS core pair keeps its gain and the couplers add to it, because with a lag φ the coupling gives the in-phase mode m·cos φ of gain and the antiphase mode -m·cos φ.

## Attempts

| Attempt | What was tried | Result |
|---|---|---|
| 1 | A damper for the antiphase mode: tanks 0 and 2 through 112 fF each to a midpoint with 111 Ω to vss, the same for tanks 1 and 3, and the same on the B ends, with the shared node joined again | -90° and antiphase starts both ended in a mixed pattern (lags 118/189/255°, tank swings 0.31 to 0.39 V) at 5.80 GHz |
| 2 | A common-mode damper with the split node: every end A through 80 fF to node ma with 78 Ω to vss, every end B through 119 fF to node mb with 52 Ω to vss, in place of the cell's end-balance capacitors | -90° start to +90° by 2.5 ns; antiphase start decays and grows as +90° by 10 ns |

The second damper is in `bank_ring`. Node ma and node mb are quiet in the ±90° and antiphase modes, where the four tanks sum to zero, so the damper capacitors load each end as the end-balance capacitors did. After the couplers' drain and gate loads were counted, the damper was trimmed to 68 fF (91 Ω) on end A and 107 fF (58 Ω) on end B, which holds the swing ratio at 0.99 and brings band 8 back within 0.3 % of its first-cut frequency at vtune 0.575 V.
