# UP and DN overlap too long

The first detector reset both flip-flops through a NAND of UP and DN and two inverters, 176 ps after the later flip-flop output rose, and the pump switches hung straight on the flip-flop outputs. UP and DN overlapped for 457 ps at the typical corner, which scales every mismatch term of the static phase error and the spur.

| Attempt | Reset delay beyond the flip-flops, typical | UP pulse at zero offset, typical | Worst of 10 mismatch samples, typical |
|---|---|---|---|
| First cut | 176 ps | 457 ps | not run with the four-times pump |
| Switches driven through kit buffers (UP) and inverters (DN) from the flip-flop states, reset NAND of the states, NAND and inverters of drive 2 | 150 ps | 391 ps | 30.8 ps |
| As above with the reset from an OR of the two Q_N outputs, which fall one stage before Q | 124 ps | 370 ps | 19.2 ps |

The detector uses the last row. Its figures from the pump testbench (`benches/pump.py`, schematic, no mismatch) are:

| Corner | Reset delay beyond the flip-flops | UP pulse at zero offset | End of the pulse after the reference edge |
|---|---|---|---|
| typical | 124 ps | 370 ps | 705 ps |
| slow | 173 ps | 521 ps | 984 ps |
| fast | 89 ps | 267 ps | 509 ps |

The lock sampler's clock now comes through two sg13g2_dlygate4sd3_1 and one sg13g2_dlygate4sd1_1. Its flip-flop samples 0.84 ns after the reference edge at typical and 1.20 ns at slow, 116 and 186 ps after the detector's busy signal falls, and no sample reads the detector as busy at zero or ±20 ps offset at any corner.

## Operating point of the whole deck

With the OR reset the whole transistor deck at the fast corner found no operating point: the first four-nanosecond run of the ten-cycle start was still in its transient operating point after 25 CPU minutes, also with a `.nodeset` on both flip-flop states alone. The pump testbench and the settling run were not affected. The ten-cycle deck now also sets both Q_N outputs and the reset line high in its `.nodeset`, and the same run then took 45 s.
