# Quadrature under mismatch with one PHY load heavier

The quadrature bench reads four spacings at the buffer outputs: I rising to Q rising, Q rising to I falling, I falling to Q falling and Q falling to I rising, each from the zero crossings of the differential pairs. Before, it read the rising crossings only, which is the first spacing. The mismatch samples run the supply start at band 8 and 0.575 V, and a +90° start with the 90° pair's PHY load 5 % heavier (`loads90`) and with the 0° pair's load 5 % heavier (`loads0`).

With all four spacings and both loads starts, 6 of the 16 samples at typical miss the 3° row. The first spacing alone, read in the supply and `loads90` starts, misses in 4 of them (samples 1, 6, 11 and 14). In samples 3 and 7 only a spacing next to a falling edge misses.

| Sample | Start | Error | Worst spacing | Spacings 0, 90, 180, 270 | Duty clk0, clk90 |
|---|---|---|---|---|---|
| 1 | loads90 | 3.04° | 0 | 93.04°, 87.92°, 90.55°, 88.50° | 50.27 %, 49.57 % |
| 3 | loads0 | 3.20° | 270 | 87.32°, 91.85°, 87.63°, 93.20° | 49.77 %, 49.85 % |
| 6 | loads90 | 3.24° | 0 | 93.24°, 86.78°, 91.37°, 88.61° | 50.01 %, 49.49 % |
| 7 | loads90 | 3.57° | 180 | 89.13°, 88.82°, 93.57°, 88.49° | 49.43 %, 50.66 % |
| 11 | loads90 | 3.49° | 90 | 93.42°, 86.51°, 92.59°, 87.49° | 49.98 %, 49.75 % |
| 14 | loads90 | 3.32° | 0 | 93.32°, 88.29°, 90.08°, 88.32° | 50.45 %, 49.55 % |

The figures come from `signoff sim signoff/quadclock.toml quadrature --corner typ --samples 16` on commit bf44fd3 (the cells as schematics with the extracted `bank_ring`). Without mismatch the loads starts read 0.90°, 0.95° and 0.86° at typical, slow and fast, and every other start reads under 0.12°. The supply start alone stays within 2.14° in every sample.

The cause is the mismatch term of the quadrature error, which the heavier load adds to. A sample's offsets in one pair move its rising and falling crossings in opposite directions, and the duty cycles reach 49.4 to 50.7 %, so the spacings around the falling edges can be the worst. The fix is to cut the largest mismatch term (the plan asks for the worst of 16 samples with the loads starts at most 2.4°). Until then the `quadrature_mismatch` row is not met.

## Settling of a start

A start is read when two successive 4 ns windows agree within 0.5° on every spacing, which for the kicked starts comes at 8 to 10 ns. Under mismatch the loads start's error peaks near 8 ns and then falls with a time constant of about 6 ns. Run to 100 ns (`QUADRATURE_FULL=1`), sample 3's `loads90` start reads 1.50° at 8 ns and 1.11° at the end, and sample 7's reads 3.57° at 10 ns and 3.16° at the end. The bench therefore reads these starts about 0.4° high, and sample 7 misses the row on its final value as well.
