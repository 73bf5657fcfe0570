# Dump follower lags the pump node

The settling run at the typical corner overshoots by 37 % after the 470 ps phase step, while a linear model of the same loop (600 µA, the fitted gain of 304 MHz/V, the filter with 0.925 pF of varactors) gives 17 %. The same settling deck with the pump replaced by two switched current sources of 600 µA overshoots by 12 %, so the extra overshoot comes from the pump.
During the step the pump node moves by up to 0.23 V within about 50 ns, because each cycle puts up to 300 fC on C2. The dump follower, an amplifier with 80 µA tails driving 4.8 pF, trails it by up to 0.14 V. At every switching edge the nodes above and below the switch pairs carry the dump voltage over to the pump node, and that charge lags the detector error by several cycles. The pump charge per two cycles stays positive until the error has already turned negative (settling run with a probe in series with the pump output).

| Attempt | Overshoot, typical settling run | Detector error over the last 20 cycles |
|---|---|---|
| Present pump | 37.1 % | 3.7 ps |
| Dump follower at 16 units (tails of 160 µA) | 31.3 % | 3.1 ps |
| Dump follower at 16 units with a 1.2 pF dump capacitor | 31.8 % | 149.6 ps, not settled |

The dump capacitor was raised from 1.2 to 4.8 pF to halve the switch kicks that dominate the mismatch (`pump-mismatch-four-times.md`), which slowed the follower. This is still open. A follower whose bandwidth does not rest on the dump capacitor, or a pump node that moves less per cycle, should be tried next. The model's step comparison misses its 20 % row at typical (26.2 %) for the same reason.
