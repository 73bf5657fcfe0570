# UP and DN overlap too long

The first detector reset both flip-flops through a NAND of UP and DN and two inverters, 176 ps after the later flip-flop output rose, and the pump switches hung straight on the flip-flop outputs. UP and DN overlapped for 457 ps at the typical corner, which scales every mismatch term of the static phase error and the spur.
Larger gates in the same path only reached 149 to 158 ps, because the NAND waited for the slow rising edge of Q.
The reset now comes from an OR of the two Q_N outputs, which fall one stage before Q. The switches are driven through kit buffers (UP) and inverters (DN) from the flip-flop states, so the reset path only sees light loads.

| Corner | Reset delay beyond the flip-flops | UP pulse at zero offset | End of the pulse after the reference edge |
|---|---|---|---|
| typical | 124 ps | 370 ps | 705 ps |
| slow | 173 ps | 521 ps | 984 ps |
| fast | 89 ps | 267 ps | 509 ps |

Figures are from the pump testbench (`benches/pump.py`) on the schematic without mismatch.
The lock sampler's clock now comes through two sg13g2_dlygate4sd3_1 and one sg13g2_dlygate4sd1_1. In the same testbench its flip-flop samples 116 ps after the detector's busy signal falls at typical (0.84 ns after the reference edge) and 186 ps after it at slow, and no sample reads the detector as busy at zero or ±20 ps offset at any corner.
