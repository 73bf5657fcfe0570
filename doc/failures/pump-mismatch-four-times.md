# Mismatch of the four-times pump

The pump was scaled from 150 to 600 µA with four times the source area, so that mismatch would use less of the 30 ps static phase error. The first scaled cut (every device of the pump, the replica and the replica amplifier repeated four times, the dump follower twice, 3 µm UP switches and a 1.2 pF dump capacitor) gave 6.8 ps without mismatch but 50.7 ps in sample 3 of 10 at the typical corner (vtune 0.85 V). The DC mismatch of UP and DN stayed within 1.5 % in every sample, so the error came from the switching.

The cause is charge shared between the pump node and the nodes above and below the switch pairs. The switch gates kick dump by about 50 mV during each pulse, and a threshold difference between the two switches of a pair moves srcp or srcn when the current is steered, so each pulse carries the node capacitance times that step. The four-times source had four times the drain junction on srcp and srcn, while the switch pairs, being small, kept most of their threshold spread.

Each attempt below was judged on the pump bench's 10 mismatch samples (`signoff sim ... pump --samples 10`) or, where marked, on the worst sample's own deck.

| Attempt | Typical, worst sample | Slow, worst sample |
|---|---|---|
| First scaled cut | 50.7 ps | not run |
| UP switches 6 µm wide (sample 3 only) | 85.6 ps | not run |
| UP switches 2 µm wide, dump capacitor 4.8 pF, dump follower at eight units | 29.4 ps | 32.2 ps |
| As above with two fingers sharing each drain in the sources and their replicas, which halves the junction on srcp and srcn | 19.2 ps | 37.7 ps |

The last row is the present circuit. Its figures without mismatch are 4.1 ps at typical, 12.3 ps at slow and 10.5 ps at fast. At slow, one sample of 10 (sample 4, 37.7 ps at vtune 0.3 V) misses the limit. On that sample's deck the following changed nothing by more than 2 ps: four fingers per drain in the DN source, DN switches 1.5 µm wide or 0.2 µm long, replica amplifier pairs at four times the area. Sources twice as long made it worse (43.3 ps).

The 0.3 V error of sample 4 does not follow the dump follower or the sizes of the pump core that were tried. The table below gives the pump bench script run alone at slow with the kit's mismatch libraries and seed 4, which reproduces the 37.5 ps of the last sign-off run (schematic). The part of the error that comes from mismatch, sample 4 less the figure without mismatch at 0.3 V, stays near -25 ps in every row.

| Attempt on sample 4, slow | 0.3 V, sample 4 | 0.3 V, no mismatch | 0.85 V, no mismatch |
|---|---|---|---|
| Present circuit | -37.5 ps | -12.3 ps | 7.9 ps |
| UP switches 2 µm by 0.26 µm | -27.8 ps | -2.9 ps | 120.1 ps |
| UP switches 2 µm by 0.18 µm | -34.0 ps | -9.2 ps | 56.8 ps |
| UP switches 2.8 µm by 0.18 µm, the present W/L | -36.8 ps | -12.1 ps | 7.1 ps |
| Symmetric OTA as the dump follower (`pump-dump-tracking.md`) | -39.8 ps | -12.6 ps | 15.3 ps |

Longer UP switches take out most of the systematic error at 0.3 V, but they lose the headroom at 0.85 V. The symmetric follower also gave these rows on the pump bench (`signoff sim ... pump`, schematic).

| Symmetric follower | Typical | Slow |
|---|---|---|
| No mismatch | 7.7 ps | 15.3 ps |
| Worst of 10 samples | 34.8 ps (sample 10, 0.575 V) | 39.6 ps (sample 4, 0.3 V) |
| Pump current at 0.575 V, UP and DN | 592.5 and 592.3 µA | 576.7 and 576.6 µA |

Note that a change in the number of devices in the pump changes the draws of every instance after the first pump in the bench's deck, that is, the detector, pump and filter at 0.575 and 0.85 V. Only the 0.3 V point keeps its draws, so a new topology should be judged on more than 10 samples. Over 30 samples at typical (seeds 1 to 30, pump bench script run alone, schematic) the present circuit gave a mean of 12.8 ps and a worst of 29.8 ps, and the symmetric follower a mean of 15.8 ps and a worst of 34.8 ps. On sample 10 at typical with the symmetric follower (34.8 ps at 0.575 V), doubling the width of the follower's input pairs or NMOS mirrors, 1 µm follower mirrors, doubling the replica amplifier's pairs or loads, or switches 1.25 times wider moved that figure by 0.5 ps or less, and sources 10 % longer by 3.8 ps. That error therefore follows devices outside the follower and the switches.

This is still open at the slow corner, and the typical corner has little margin over more samples. The mismatch part of the 0.3 V error in sample 4 must come from the detector's cells, the buffers in front of them or the pump sources and their replicas, and the next step is to find which by moving one of them at a time.
