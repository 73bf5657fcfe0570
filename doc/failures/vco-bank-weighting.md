# Bank bits not binary

The first tuning sweep used one 21 fF MIM pair and one 14 um switch as the unit, repeated with m = 1, 2, 4 and 8. The capacitance steps between bands alternated between 6.0 and 13 fF, so the bits weighed 1 : 2.3 : 5.0 : 10.5. The step from band 7 to band 8 was 131 MHz against about 60 MHz for the LSB, and the least band overlap was 0.41 of a step.
The likely cause is the fixed load that every bit carries on its inner nodes (two bias rppd and the wire loads), which is a larger share of the LSB, so its off-state capacitance is relatively higher and its step too small.
Each bit is now sized from the measured step against size (8.1 fF per unit less 2.1 fF): MIM sides 4.08, 5.45, 7.47 and 10.39 um with switches of 16, 30, 56 and 108 um. The steps are 7.2 to 8.1 fF and the least overlap is 0.83 of a step.
