# Rows that moved when the loop took the extracted bank_ring

Once the models configuration simulated Magic's extraction of `bank_ring` in place of its schematic (and its estimated `cw_` wire loads went), the rows below moved. Both columns come from the same design with the amplitude loop. The schematic figures are from the blocks and quadrature benches run on the schematic before the block was drawn. The extracted figures are from the sign-off run on 1162c52.

| Figure | Typical, schematic | Typical, extracted | Slow, schematic | Slow, extracted | Fast, schematic | Fast, extracted | Limit |
|---|---|---|---|---|---|---|---|
| Lowest frequency (GHz) | 5.791 | 5.716 | 5.631 | 5.562 | 5.945 | 5.865 | at most 6.24 |
| Highest frequency (GHz) | 7.075 | 6.752 | 6.937 | 6.624 | 7.160 | 6.840 | at least 6.56 |
| Band overlap | 1.13 | 1.53 | 0.87 | 1.09 | 1.40 | 2.03 | at least 0.333 |
| Gain at mid band (MHz/V) | 310.9 | 311.2 | 290.9 | 290.7 | 326.7 | 319.3 | |
| Tank amplitude (V) | 0.378 to 0.405 | 0.377 to 0.403 | 0.372 to 0.423 | 0.369 to 0.420 | 0.384 to 0.407 | 0.383 to 0.405 | 0.35 to 0.45 |
| Swing ratio, end A to end B | 0.955 | 0.962 | 1.079 | 1.085 | 0.930 | 0.933 | 0.9 to 1.1 |
| Loop bandwidth (MHz) | 3.04 to 3.97 | 3.04 to 3.98 | 2.86 to 3.48 | 2.86 to 3.47 | 3.38 to 4.00 | 3.33 to 3.90 | 2.2 to 4.1 |
| Phase margin, least (deg) | 57.6 | 57.6 | 55.7 | 55.7 | 58.5 | 58.6 | at least 55 |
| Antiphase excess gain | 0.21 | 0.19 | 0.09 | 0.06 | 0.31 | 0.26 | at most 0.4 |
| Quadrature, worst start (deg) | 0.95 | 0.93 | 1.01 | 1.00 | 0.88 | 0.86 | at most 3 |
| Quadrature, worst of 16 samples (deg) | 1.53 | 2.13 | | | | | at most 3 |

The drawn switches couple drain to source by up to 21 fF, so the bank's step from code 0 to code 15 is about 105 fF where the schematic's is 128 fF, and the drawn wiring adds about 25 fF to end A and 18 fF to end B. The range therefore lost 4.5 % at its top and 1.3 % at its bottom, and the bands overlap more. The highest frequency at the slow corner keeps 1 % above its row, which is the smallest margin of the range. If a later drawing moves the top of the range down again, the bank's fixed capacitance (the damper MIMs and the ring's coupling MIMs) is where to take it back. The loop keeps the swing within 3 mV of the schematic's, and the gain at mid band and the bandwidth hardly moved. The worst of the 16 mismatch samples at typical rose from 1.53° to 2.13°. The samples use the same seeds, but the bank's devices carry other names and another order in the extracted netlist, so the draws need not land as they did, and the two sets were not compared sample by sample.
