# Dump follower lags the pump node

The settling run at the typical corner overshoots by 37 % after the 470 ps phase step, while a linear model of the same loop (600 µA, the fitted gain of 304 MHz/V, the filter with 0.925 pF of varactors) gives 17 %. The same settling deck with the pump replaced by two switched current sources of 600 µA overshoots by 12 %, so the extra overshoot comes from the pump.
During the step the pump node moves by up to 0.23 V within about 50 ns, because each cycle puts up to 300 fC on C2. The dump follower, an amplifier with 80 µA tails driving 4.8 pF, trails it by up to 0.14 V. At every switching edge the nodes above and below the switch pairs carry the dump voltage over to the pump node, and that charge lags the detector error by several cycles. The pump charge per two cycles stays positive until the error has already turned negative (settling run with a probe in series with the pump output).

The follower is also limited by its slew. While only UP is on, the DN source still draws 600 µA from dump, and a follower with plain mirror loads can return no more than its tail current. A symmetric OTA was therefore tried as the follower. Each input pair gets a diode load on both sides, and the diodes are mirrored 1:4 into dump, so the two halves together can source or sink 640 µA and their transconductance into the 4.8 pF is four times that of the pairs. The mirrors must be short (0.5 µm), because 1 µm mirrors load their diodes enough to give back most of the gain in overshoot (second table).

| Attempt | Overshoot, typical settling run | Detector error over the last 20 cycles |
|---|---|---|
| Follower at eight units, when first seen | 37.1 % | 3.7 ps |
| Dump follower at 16 units (tails of 160 µA) | 31.3 % | 3.1 ps |
| Dump follower at 16 units with a 1.2 pF dump capacitor | 31.8 % | 149.6 ps, not settled |
| Symmetric OTA, 1:4 mirrors 0.5 µm long | 23.5 % | 6.5 ps |

The last row comes from the loop bench at the typical corner (`signoff sim ... loop --corner typ`, schematic). At the slow corner the same follower gave 44.0 % and 22.3 ps (loop bench, slow, schematic), against 48 % and 26.4 ps with the present follower in the sign-off run on 7cbe43c.

The rows below come from the loop bench's settling deck run alone at the typical corner with the band 8 fit of the blocks bench (schematic), so they compare the followers with each other only. The present follower gives 32.2 % on that deck.

| Follower in the settling deck alone | Overshoot | Largest out minus dump |
|---|---|---|
| Symmetric OTA, 1:4 mirrors 0.5 µm long | 23.3 % | 127 mV |
| Symmetric OTA, 1:4 mirrors 0.3 µm long | 22.4 % | 126 mV |
| Symmetric OTA, 1:8 mirrors 0.3 µm long | 20.6 % | 124 mV |
| Symmetric OTA, 1:4 mirrors 1 µm long | 26.3 % | 142 mV |
| Symmetric OTA, 1:2 mirrors 1 µm long | 29.1 % | 145 mV |
| Behavioural transconductor of 1 S (a perfect follower) | 19.9 % | 2 mV |
| Two switched 600 µA sources in place of the pump | 14.6 % |  |

Even a perfect follower leaves the transistor loop at 19.9 %, against 14.6 % for ideal sources, because the transistor pump puts more charge on the filter than the ideal sources in the first ten cycles of the step.

The symmetric follower was not kept. It raises the static phase error without mismatch at vtune 0.85 V, from 4.1 to 7.7 ps at typical and from 7.9 to 15.3 ps at slow (pump bench). Part of that comes from a larger offset between dump and the pump node at the top of the range, -14.7 mV against -10.8 mV at slow (DC operating point with the pump idle), and a 5 mV shift of the follower's input moves the slow corner's error at 0.85 V by 2.5 ps. With mismatch the typical corner's worst sample rose to 34.8 ps, over the 30 ps limit (`pump-mismatch-four-times.md`). A faster follower must keep the dump offset of the present one, for example with degenerated mirrors, before it can be used. The slow corner's model agreement also needs more than the follower, because a perfect follower still leaves the overshoot 5 % above that of ideal sources.
