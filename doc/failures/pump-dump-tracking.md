# Dump follower lags the pump node

## Cause

The settling run at typical overshot by 37 % after the 470 ps phase step, where a linear model of the same loop gives 17 % and two switched 600 µA sources in place of the pump give 12 %. During the step the pump node moves by up to 0.23 V within about 50 ns, and the dump follower trailed it by up to 0.14 V. At every switching edge the nodes above and below the switch pairs carry the dump voltage over to the pump node, so the pump's charge lagged the detector error by several cycles. While one side pumps alone the other source still draws 600 µA through dump, and a follower with plain mirror loads returns no more than its tail current.

Most of the excess later turned out to be the settling run's time step (`loop-settle-step-accuracy.md`), not the follower.

## Attempts

Overshoot is the settling run's, on the 500 ps step unless marked; every figure is from the schematic.

| Attempt | Figure |
|---|---|
| Follower at 8 units, when first seen | 37.1 % at typical |
| 16 units (160 µA tails) | 31.3 % at typical |
| 16 units and a 1.2 pF dump capacitor | 31.8 %, error not settled (149.6 ps) |
| Symmetric OTA, 1:4 mirrors 0.5 µm long | 23.5 % at typical, 44.0 % at slow, but static phase error at slow and 0.85 V from 7.9 to 15.3 ps and worst typical sample 34.8 ps, so not kept |
| 1 S transconductor as the follower, throwaway deck | 19.9 % at typical, 30.1 % at slow |
| 64 units at slow | `model_error_pct` 20.2 %, overshoot 35.6 % |
| 128 units, 0.5 µm mirrors, 1.2 pF | `model_error_pct` 19.6 % at slow, but static phase error at slow and 0.85 V 30.5 ps, so not kept |
| 32 units, settling run at a 15 ps step (4932b52) | 19.7 % at slow and 12.9 % at fast past the settled error, both under the 25 % row |

## Fix

The follower keeps 32 units with mirrors 1 µm long and 4.8 pF on dump. Its speed is set by the 500 ps step, which it follows within the overshoot row once the settling run converges.

The offset that the larger followers added at the top of the range was first put at 0.5 ps/mV of static phase error. The pump bench at slow on f1dfed5 reads -11.7, -2.7 and +21.9 ps with the follower and -7.8, -4.2 and -2.7 ps with a 1 S transconductor in its place (throwaway deck), against offsets of +9.5, -2.8 and -19.8 mV. The offset therefore moves the error by about 0.4 ps/mV at 0.3 V and 1.24 ps/mV at 0.85 V. A slow null amplifier now holds dump within 1 mV of the pump node (`pump-dump-offset.md`).
