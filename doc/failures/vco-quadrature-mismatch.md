# Quadrature under mismatch at the edge of its row

After the varactor bias regulator and the pump reference were added to the bias cell, the quadrature bench's worst mismatch sample at the fast corner read 3.008° against the 3° row. At the fast corner the regulator leaves `vvar` where the divider had it (1.050 V), so the rise came from the samples' mismatch draws, which changed with the 20 new devices of the bias cell. The row therefore had no margin in the design itself, and the coupler size was tried in both directions.

| Coupler (MPC and MNC) | Worst of 16, typical | Worst of 16, slow | Worst of 16, fast | Spread (sigma), fast |
|---|---|---|---|---|
| 40 and 30 µm, half the core devices | 2.86° | 2.47° | 3.008° | 0.81° |
| 50 and 38 µm | not run | not run | 3.65° | 1.03° |
| 32 and 24 µm, 0.4 of the core devices (kept) | 2.79° | 2.28° | 2.97° | 0.75° |

All figures come from the quadrature bench at each corner (schematic, 16 samples, the -90° and supply-ramp starts). A wider coupler adds its own mismatch faster than its larger coupling takes away the tanks' share, so the smaller coupler reads lower at every corner. The nominal starts are unchanged (0.94°, 1.02° and 0.87° worst, `settle_ns` about 1.6 ns). The fast corner keeps only 1 % of margin, and the worst sample there is the same sample 3 in both the present and the smaller coupler, so its error comes mostly from the tanks.

A proportional amplitude loop was first tried in a copy of the design, where the quadrature bench read 1.59°, 1.53° and 2.00° worst at typical, slow and fast, with other draws because the detector adds devices. The loop is now in the design (`vco-amplitude.md`), and the worst of 16 samples at typical reads 1.53° (quadrature bench, schematic).

With the smaller coupler the swing rose by about 3 % (0.457 V at typical and 0.461 V at fast, blocks bench), past the 0.45 V row. A tail mirror 5 % weaker (M20 at 16.8 µm) brought it back to 0.445 and 0.446 V, but the quadrature bench's worst sample then read 2.97° at typical and 3.17° at fast, so the error under mismatch grows as the swing falls. The tail stayed at its earlier value until the amplitude loop went in.
