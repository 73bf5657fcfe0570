# Rows that moved when the loop took the extracted bank_ring

Once the models configuration simulated Magic's extraction of `bank_ring` in place of its schematic (and its estimated `cw_` wire loads went), the range rows moved. The drawn switches couple drain to source by up to 21 fF, so the bank's step from code 0 to code 15 is about 105 fF where the schematic's is 128 fF, and the drawn wiring adds about 25 fF to end A and 18 fF to end B. The range therefore lost 4.5 % at its top and 1.3 % at its bottom, and the bands overlap more.

Both sets of figures come from the same design with the amplitude loop, the schematic ones from the blocks and quadrature benches before the block was drawn and the extracted ones from the sign-off run on 1162c52. Each cell gives schematic, then extracted.

| Figure | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| Lowest frequency (GHz) | 5.791, 5.716 | 5.631, 5.562 | 5.945, 5.865 | at most 6.24 |
| Highest frequency (GHz) | 7.075, 6.752 | 6.937, 6.624 | 7.160, 6.840 | at least 6.56 |
| Band overlap | 1.13, 1.53 | 0.87, 1.09 | 1.40, 2.03 | at least 0.333 |
| Tank amplitude (V) | 0.378 to 0.405, 0.377 to 0.403 | 0.372 to 0.423, 0.369 to 0.420 | 0.384 to 0.407, 0.383 to 0.405 | 0.35 to 0.45 |
| Swing ratio, end A to end B | 0.955, 0.962 | 1.079, 1.085 | 0.930, 0.933 | 0.9 to 1.1 |

The highest frequency at slow keeps 1 % above its row, the smallest margin of the range. If a later drawing moves the top of the range down again, the bank's fixed capacitance (the damper MIMs and the ring's coupling MIMs) is where to take it back. The gain at mid band and the loop rows hardly moved. Extracted, the gain reads 311.2, 290.7 and 319.3 MHz/V (326.7 at fast before), the bandwidth 3.04 to 3.98, 2.86 to 3.47 and 3.33 to 3.90 MHz, and the least phase margin 57.6°, 55.7° and 58.6° (58.5° at fast before). The antiphase excess gain fell to 0.19, 0.06 and 0.26 from 0.21, 0.09 and 0.31, and the worst quadrature start read 0.93°, 1.00° and 0.86° against 0.95°, 1.01° and 0.88°. The worst of the 16 mismatch samples at typical rose from 1.53° to 2.13°. The samples use the same seeds, but the bank's devices carry other names and another order in the extracted netlist, so the draws need not land as they did, and the two sets were not compared sample by sample.
