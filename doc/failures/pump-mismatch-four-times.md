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

This is still open at the slow corner. The next step is to find which devices the 0.3 V error follows in sample 4 (the detector's cells have mismatch too) before resizing anything more.
