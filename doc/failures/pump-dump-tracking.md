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

## Follower scaled past 32 units

With the oscillator fitted from settled runs (f26a01f), the loop bench at slow reads `model_error_pct` 21.6 % against the 20 % limit. A follower that holds dump closer to the pump node was looked for in the order below. Each row comes from the loop bench's settling deck run alone with the loop bench's own fit at that corner, and from the model's step run with the same parameters (schematic). The follower was changed in a copy of the pump's netlist, so `cells/cp.sch` is unchanged. The largest difference of dump and out is read over the whole settling run.

| Follower at slow | model_error_pct | Overshoot, 500 ps step | lock_error_ps | dump minus out |
|---|---|---|---|---|
| Present, 32 units, 4.8 pF on dump | 21.6 | 36.0 % | 18.0 | -87 to +50 mV |
| Behavioural transconductor of 1 S (a perfect follower) | 17.5 | 30.1 % | 17.5 | -2 to +2 mV |
| 64 units | 20.2 | 35.6 % | 17.9 | -72 to +33 mV |
| 128 units | 20.1 | 37.2 % | 16.9 | -56 to +27 mV |
| 64 units, mirrors 0.5 µm long at the same W/L | 19.9 | 35.4 % | 18.0 | -71 to +33 mV |
| 128 units, mirrors 0.5 µm long | 19.8 | 36.9 % | 16.8 | -56 to +27 mV |
| 128 units, mirrors 0.5 µm long, 2.4 pF on dump | 19.7 | 36.9 % | 16.9 | -62 to +32 mV |
| 128 units, mirrors 0.5 µm long, 1.2 pF on dump | 19.6 | 36.9 % | 17.0 | -67 to +37 mV |
| 128 units, mirrors 0.5 µm long, 0.6 pF on dump | 19.6 | 37.0 % | 17.2 | -71 to +40 mV |

Even 128 units leave dump 30 to 45 mV under the pump node at the end of each UP pulse in the first ten cycles of the step, because the pump node rises by about 160 mV within the 1 ns pulse and the follower's mirror pole limits how fast it can follow. The larger follower also puts its input pairs on the pump node (0.34 pF at 32 units and 1.2 pF at 128 units with 0.5 µm mirrors, vtune 0.575 V, slow, from a 1 MHz admittance), which adds to C2 and costs phase margin, so the overshoot does not fall. Adding that capacitance to the model's C2 moved `model_error_pct` by at most 0.3 point (21.6 to 21.5 % with the present follower, 19.8 to 20.0 % with 128 units).

The follower with 128 units, 0.5 µm mirrors and 1.2 pF was taken to the other corners and the pump bench.

| Corner | model_error_pct, present | with 128 units | Overshoot, present | with 128 units | lock_error_ps, present | with 128 units |
|---|---|---|---|---|---|---|
| Typical | 18.0 | 15.3 | 24.7 % | 27.2 % | 8.6 | 7.5 |
| Slow | 21.6 | 19.6 | 36.0 % | 36.9 % | 18.0 | 17.0 |
| Fast | 15.4 | 13.8 | 18.7 % | 21.5 % | 4.8 | 3.1 |

The static phase error without mismatch reads as follows (pump bench script run alone, schematic; the 128-unit rows with 0.5 µm mirrors come from `signoff sim ... pump` at that corner).

| Follower | Corner | 0.3 V | 0.575 V | 0.85 V | Ripple |
|---|---|---|---|---|---|
| Present | Typical | 3.2 ps | 3.4 ps | 6.8 ps | 1.84 mV |
| 128 units, 0.5 µm mirrors, 1.2 pF | Typical | 3.6 ps | 3.8 ps | 7.5 ps | 1.24 mV |
| Present | Slow | -11.7 ps | -2.7 ps | 21.9 ps | 2.72 mV |
| 128 units, 1 µm mirrors, 4.8 pF | Slow | -10.6 ps | -1.2 ps | 28.7 ps | 2.09 mV |
| 128 units, 0.5 µm mirrors, 1.2 pF | Slow | -11.5 ps | -1.3 ps | 30.5 ps, over the limit | 2.02 mV |

The larger follower misses the static phase error at slow and 0.85 V, and even the plain scaling with the present current densities raises that point by 6.9 ps, so the offset of the present follower is not kept at the top of the range. The mismatch samples were not run for either. The pump therefore keeps its follower of 32 units.

No follower of this kind reaches the 25 % overshoot at slow, because a perfect follower still gives 30.1 %. A 50 ps step gives nearly the same overshoot at slow as the 500 ps step (31.1 % against 32.2 %, both read against the error that the run settles to), so the excess at slow is not slewing but a loop with less margin than its linear design. At typical and fast the small step gives 15.0 % and 13.7 % against 22.7 % and 17.7 % for the large one, so there the large step does add a nonlinear part. These figures come from the settling deck run alone with the present follower.

The loop bench on 12a9fbe prints both overshoots with the present follower (`signoff sim signoff/quadclock.toml loop --corner C --samples 0 -j 1`, schematic settling runs). The 50 ps run lasts 0.5 µs and its step is raised by the large run's difference between imposed and measured error, so the detector sees about 50 ps at its first edge.

| Corner | `settle_overshoot_pct` | 500 ps step against its settled error | `settle_overshoot_small_pct` | `model_error_pct` | `lock_error_ps` | `power_mw` | `cpu_minutes` |
|---|---|---|---|---|---|---|---|
| Typical | 24.7 | 22.7 % | 15.0 | 18.0 | 8.6 | 28.9 | 11.7 |
| Slow | 36.0 | 32.2 % | 31.1 | 21.6, over the limit | 18.0 | 29.8 | 11.8 |
| Fast | 18.7 | 17.7 % | 13.7 | 15.4 | 4.8 | 31.0 | 12.2 |

The three runs shared the machine, so their CPU minutes are over the loop bench's budget of 10. The 50 ps run takes 1.5 to 1.7 CPU minutes of that (its settling deck run on its own at each corner).

## The settling run's step size

Every settling-run figure above was read with a largest step of 20 ps, where the run had not converged (`loop-settle-step-accuracy.md`). At 5, 10 and 15 ps the typical deck of the run on 7db9ca1 overshoots 13.5 to 13.9 % on the 500 ps step instead of 24.7 %, close to the linear loop. The deck now runs at 15 ps with the re-centred filter (R1 4.1 kOhm, C1 67 pF, C2 2.0 pF). The loop bench on 4932b52 (schematic settling runs, one corner at a time on a shared machine) reads:

| Corner | 500 ps step, past zero | 500 ps step, past its settled error | 50 ps step, past its settled error | Settled error |
|---|---|---|---|---|
| Slow | 25.1 % | 19.7 % | 14.6 % | -21.5 ps |
| Fast | 14.9 % | 12.9 % | 8.7 % | -8.3 ps |

The large step still overshoots 4 to 5 points more than the small one, so a little slewing remains, but both are under the 25 % row, so the pump keeps its follower of 32 units. The row reads the overshoot past the error the run settles to, because at slow the kit-cell detector's static phase error (about -22 ps) would otherwise count as overshoot.
