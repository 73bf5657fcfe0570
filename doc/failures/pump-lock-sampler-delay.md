# Lock sampler clocked inside the reset pulse

The detector was first built with the lock sampler clocked 0.5 ns after the reference edge.
In a detector test at zero offset the UP and DN pulses ended 0.72 ns after the reference edge, because the kit flip-flop takes about 290 ps from RESET_B to Q on top of 240 ps from CLK to Q and the 190 ps reset delay.
With the sampler 0.83 ns after the edge (two sg13g2_dlygate4sd3_1 and one sg13g2_dlygate4sd1_1) it still read the detector as busy in lock.
The sampler clock now comes through three sg13g2_dlygate4sd3_1, 1.06 ns after the edge, which leaves about 0.25 ns after the pulses end at the typical corner.
A lagging feedback edge is reported as unclean once it is more than about 0.3 ns late.
