# Transistor detector

A transistor detector is kept as `cells/pfd_tspc.sch` (subcircuit `pfd_tspc`, the same ports as `pfd`). It is not used by the IP, which still uses the detector of kit cells in `cells/pfd.sch`. Its first form (attempt 1 below, commit 52ea2ea) missed the locked mismatch row at typical with a worst sample of 36.2 ps. The second form (attempt 2), now in `cells/pfd_tspc.sch`, scales every flip-flop device to three times its first width and retimes the drivers. With it in place of `pfd` the pump testbench meets the 30 ps static phase error at every corner and on all ten mismatch samples at typical (worst 21.2 ps), and its worst sample at slow is 35.1 ps against 41.9 ps with the kit cells. The loop bench at typical, however, read a pump charge of the wrong sign after the lead of the ten-cycle run (`correction_sign` 0), so the IP was not switched to it.

A third form (attempt 3) is kept as `cells/pfd_differential.sch` (subcircuit `pfd_differential`, the ports of `pfd_tspc`). It keeps the flip-flops, reset gate and polarity split of attempt 2 and puts a differential receiver against mid-supply on each input. Its change of static phase error between 20 and 150 ps reference edges is 1.6 to 1.9 ps against 27 to 32 ps, but its receivers widen the detector's spread under mismatch, and one of ten samples at typical (32.7 ps) and three at slow (worst 41.6 ps) miss 30 ps. The IP was therefore not switched to it either.

The circuit uses one resettable flip-flop circuit drawn twice, for UP on `ref` and for DN on `fb`. Each input passes a receiver inverter pair inside the cell, so both flip-flops see a clock of the same slew. The flip-flop is a true single-phase clocked stage with an asynchronous clear, and each side drives the pump through an identical driver that gives both polarities at the same time. The lock sampler is still a kit flip-flop (`sg13g2_dfrbp_1`), clocked from the received reference through two `sg13g2_dlygate4sd3_1`.

## Circuit

| Stage | Devices (W/L in µm) | Function |
|---|---|---|
| Receiver | 4/0.13 N, 8/0.13 P, then 3/0.13 N, 6/0.13 P | Restores the input edge; the large first stage on a light load keeps a slow input edge from adding much delay |
| Arming | two 1.5/0.13 P in series (clock, reset), 4.5/0.13 N clear | `x` rises while the clock and `rst` are low, `rst` pulls it low |
| Evaluate | 4.5/0.13 P set, 4.5/0.13 N clock, 4.5/0.13 N evaluate, 0.9/0.5 P keeper | `y` falls on the rising clock while `x` is high and rises again when `x` is cleared |
| State | 4.5/0.13 N, 9/0.13 P | `state` is the flip-flop output, active high |
| Polarity split | pass gate 1.5 N and 3 P, inverter 1.5 N and 3 P, cross-coupled 0.3/0.6 pair | `pass` and `stateb` switch together, so the main and dump switches of each pump side change at the same time |
| Drivers | active low 9 N, 3.6 P; active high 9 N, 3 P | `upb` and `dnb` from `pass`, `up` and `dn` from `stateb` |
| Reset | NOR of `up_y` and `dn_y`, 9/0.2 P in series, 3/0.2 N | `rst` rises when both flip-flops are set |

Every flip-flop device is at least 10 times the least device area (0.15 by 0.13 µm): the arming devices 10 times, the keeper 23 times, the clear, set, clock, evaluate and state devices 30 to 60 times. The reset gate is 0.2 µm long, so that both `state` nodes have settled before the clear starts. With a shorter gate the clear caught the later flip-flop while its `y` was still falling, and the detector's gain near zero offset rose three to four times (see attempt 1). The reset gate is three times its first width, because it drives three times the arming and clear gates.

The UP main switch is driven from `pass` and the DN main switch from `stateb`. The drivers set the balance of the pump. Both have a strong NMOS, which turns the UP main switch on early (`upb` falls) and the DN main switch off early (`dn` falls), and a weak PMOS. Note that this balance depends on the corner: the same change of the drivers moves the static phase error at slow two to three times as far as at typical.

## Attempt 1

The first form had a third of the flip-flop widths in the table above (arming 0.5 µm, clear, set, clock and evaluate 1.5 µm, keeper 0.3/0.5 µm, state 1.5 N and 3 P), a receiver second stage of 1 N and 2 P, a reset gate of 3 P and 1 N, an active-low driver of 3 N and 6 P and an active-high driver of 6 N and 3 P. The figures below come from commit 52ea2ea, where it was `cells/pfd.sch`. The pump testbench (`signoff sim signoff/quadclock.toml pump`, schematic, no mismatch):

| Corner | Static phase error at 0.3, 0.575, 0.85 V | `pulse_width_ps` | `ref_edge_shift_ps` | `unclean_samples` | CPU minutes |
|---|---|---|---|---|---|
| typical | 10.6, 17.1, 19.5 ps | 156.2 | 23.8 | 0 | 0.61 |
| slow | 0.5, 11.0, 27.2 ps | 208.7 | 29.8 | 0 | 0.55 |
| fast | 13.7, 16.6, 15.4 ps | 114.5 | 23.5 | 0 | 0.95 |

The CPU minutes were read while other simulations shared the machine, which adds about a quarter. Two thirds of it are the two transients with 20 and 150 ps reference edges, which run only without mismatch.

The rows on the pulse (at least 100 ps at fast and at most 250 ps at slow) are met. The static phase error without mismatch misses the 10 ps aimed for at every corner, and the reference edge-rate shift misses its 5 ps row.

Ten mismatch samples (`signoff sim ... pump --samples 10`, schematic, the `.ic` of 52ea2ea):

| Corner | Worst sample | Samples over 30 ps | Range |
|---|---|---|---|
| typical | 36.2 ps (sample 2) | 1 of 10 | 18.5 to 36.2 ps |
| slow | 50.9 ps (sample 2, 0.85 V) | 7 of 10 | 24.0 to 50.9 ps |

At slow the worst vtune is 0.85 V in every sample, where the figure without mismatch is already 27.2 ps, so the pump's part at 0.85 V has to come down before the detector's mismatch matters there.

The loop bench at typical on 52ea2ea (`signoff sim signoff/quadclock.toml loop --corner typ`, 15.2 CPU minutes) read:

| Figure | Value | Row |
|---|---|---|
| `lock_error_ps` | 17.0 | met |
| `count_error` | 0 | met |
| `correction_sign` | 0 | missed, the pump charge after the small lead was -15.6 fC |
| `power_mw` | 29.18 | met |
| `model_error_pct` | 15.6 | met |
| `settle_overshoot_pct` | 20.1 | |

The wrong correction sign follows from the 19.5 ps of static phase error at typical, which is larger than the lead that the ten-cycle run applies. This locked row is a second reason that the circuit is not used.

### Steps of attempt 1

Each step below was run with the pump testbench script alone (`benches/pump.py` with the corner header of `make dev`), on a flat netlist of the same circuit, schematic.

| Step | Static phase error, typical / slow / fast | Pulse, typical / slow / fast | Finding |
|---|---|---|---|
| Reset NOR of `y` and two inverters, drivers of two and three inverters | 76.2 / 102.3 / 47.7 ps | 237 / 330 / 170 ps | the UP main switch turned on 45 ps before the DN main switch, because the active-high path had one inverter more, and the DN dump opened before its main switch closed |
| Pass gate and cross-coupled pair in the active-low path, reset NOR of `y` at 0.13 µm | 10.4 / 10.0 / 5.9 ps | 112 / 146 / 76 ps | the fast pulse is short, and the net charge over ±20 ps of offset was 100 to 120 fC instead of about 30 fC, so the detector's gain near lock was three to four times too high and the ripple rose to 9.8 mV at typical (2.7 mV before) |
| Reset from the `stateb` nodes or from the drivers' outputs | not settled at typical | 210 to 230 ps at fast, 403 at slow | the loop through the driver stages is too slow |
| Reset NOR at 0.2 µm | 39.6 ps at slow | 280 ps at slow, 154 at fast | the gain near lock is right again, but the error at 0.85 V grows with the pulse |
| Active-high drivers at 6 N and 3 P | 23.0 / 26.9 / 14.3 ps | 156 / 208 / 117 ps | 25 ps less at every corner |
| Receiver first stage at 4/8 µm | 19.5 / 27.2 / 16.6 ps | 156 / 209 / 115 ps | the edge-rate shift fell from 33 to 24 ps at typical |

The static phase error at slow rises with vtune (0.5 ps at 0.3 V, 27.2 ps at 0.85 V), and that slope grows with the pulse. At 0.85 V and slow the pump's UP source has the least headroom, and the slope follows the time that both pump sides are on. The attempt with the shortest pulse held the error under 10 ps at every vtune, but only by clearing the later flip-flop early, which is not a working detector.

The edge-rate shift comes from the receiver. With the source straight at the cell's input, the receiver's delay at typical was 51 ps with 20 ps edges and 84 ps with 150 ps edges (the pair at 1/1.5 µm). A plain inverter pair cannot bring that under 5 ps. A receiver that compares the input with a mid-supply reference is still to be tried.

## Attempt 2

Each step was run on the pump testbench (`signoff sim signoff/quadclock.toml pump --samples 0`, schematic) with the step's detector in place of `pfd`, at slow first. The widths are given as factors of attempt 1, and every flip-flop device of both sides is scaled together, which keeps the ratios. The error at 0.3, 0.575 and 0.85 V is in ps. The driver steps keep the reset gate at 0.15 µm until the step that sets it back to 0.2 µm.

| Step | Corner | Static phase error at 0.3, 0.575, 0.85 V | Reset delay, pulse (ps) | Finding |
|---|---|---|---|---|
| Attempt 1 again | slow | 0.5, 11.0, 27.2 | 48, 209 | reproduces 52ea2ea |
| Flip-flop and receiver second stage ×2 | slow | -0.3, 14.8, 41.1 | 111, 251 | the reset gate is slowed by the larger clear and arming gates |
| The same ×3 | slow | -3.6, 13.4, 40.9 | 151, 289 | |
| Flip-flop ×2, reset gate ×2 | slow | 1.8, 15.6, 38.6 | 71, 209 | at the same pulse, 11 ps more at 0.85 V than attempt 1 |
| Flip-flop ×3, reset gate ×3 | slow | 0.9, 14.8, 38.0 | 78, 205 | |
| The same, reset gate 0.15 µm long | slow | -1.6, 8.3, 25.8 | 47, 156 | the slope over vtune falls with the pulse |
| | typical | 13.7, 21.1, 23.3 | 36, 119 | ten samples: 21.1 to 32.1 ps, two over 30 ps |
| Active-high driver at 2 P, 8 N | slow | -31.4, -27.9, -17.1 | 47, 94 | the active-high driver moves the balance strongly at slow |
| Active-high driver at 1.5 P, 6 N | slow | -53.2, -51.9, -39.8 | 47, 69 | |
| Active-high driver at 3 P, 9 N | slow | -7.8, -0.6, 11.9 | 47, 132 | |
| | typical | 11.3, 18.7, 20.8 | 36, 102 | but little at typical |
| | fast | 16.0, 19.3, 18.6 | 29, 71 | the pulse at fast is under 100 ps |
| Active-high 3 P, 10.2 N | slow | -11.2, -5.2, 5.5 | 47, 122 | |
| Active-high 3 P, 9 N, active-low NMOS 4.5 | typical | 7.5, 12.6, 15.8 | 36, 99 | the active-low NMOS moves typical too |
| | slow | -13.7, -6.1, 5.1 | 47, 129 | |
| | fast | 11.7, 14.4, 14.4 | 29, 70 | |
| Active-low 4.5 N, 4.5 P, as attempt 1 otherwise | typical | 7.5, 14.6, 18.5 | 36, 120 | |
| Reset gate back at 0.2 µm, active-high 3 P 9 N, active-low 4.5 N | slow | -6.0, 8.6, 27.7 | 77, 182 | the pulse at fast is 101.7 ps again |
| | typical | 13.8, 21.7, 25.4 | 58, 138 | ten samples: 24.2 to 33.7 ps, four over 30 ps |
| The same, active-low 7.5 N | typical | 4.9, 13.8, 19.0 | 58, 136 | |
| | slow | -14.6, 0.0, 17.0 | 77, 179 | |
| The same, active-low 7.5 N, 4 P | typical | 4.7, 12.4, 15.0 | 59, 139 | the bench did not settle at fast |
| The same, active-low 10.5 N, 3 P | typical | -7.2, 2.2, 5.4 | 58, 138 | |
| | slow | -31.9, -16.7, -3.4 | 77, 179 | |
| | fast | -3.3, 7.4, 9.0 | 47, 101 | |
| **Active-low 9 N, 3.6 P (`cells/pfd_tspc.sch`)** | typical | -0.6, 8.0, 10.7 | 59, 138 | |
| | slow | -24.5, -9.5, 5.3 | 77, 180 | |
| | fast | 1.0, 11.7, 12.7 | 47, 101 | |

The last step was then run with `signoff sim signoff/quadclock.toml pump --corner CORNER --samples 0 --out build/signoff/pfd2_pump_CORNER` with it as `pfd` in the worktree (the netlist of `cells/pfd_tspc.sch` today), schematic:

| Corner | Static phase error at 0.3, 0.575, 0.85 V | `pulse_width_ps` | `ref_edge_shift_ps` | `unclean_samples` | `ripple_mv` | CPU minutes |
|---|---|---|---|---|---|---|
| typical | -0.6, 8.0, 10.7 ps | 138.3 | 29.0 | 0 | 1.04 | 0.62 |
| slow | -24.5, -9.5, 5.3 ps | 180.0 | 31.7 | 0 | 2.88 | 0.55 |
| fast | 1.0, 11.7, 12.7 ps | 101.2 | 27.0 | 0 | 0.95 | 0.57 |

Ten mismatch samples (`pump --samples 10 -j 3`, schematic):

| Corner | Worst sample | Samples over 30 ps | Range | CPU minutes a sample |
|---|---|---|---|---|
| typical | 21.2 ps (sample 2) | 0 of 10 | 10.6 to 21.2 ps | 0.17 to 0.25 |
| slow | 35.1 ps (sample 8) | 5 of 10 | 20.7 to 35.1 ps | 0.16 to 0.26 |

The CPU minutes were read with two other runs of this work and other jobs on the machine, so they read about 25 % high against a quiet machine.

At fast, nine of ten samples (`pump --corner fast --samples 10`) read 11.9 to 21.1 ps and a pulse of 93 to 113 ps. Sample 6 stopped on the bench's own settling check at 0.3 V, where the charges of the two early cycles differed by as much as the offset itself (5.6 ps).

The loop bench at typical (`signoff sim signoff/quadclock.toml loop --corner typ --samples 0 -j 1 --out build/signoff/pfd2_loop`, 14.3 CPU minutes) with this detector as `pfd` and the `.ic` of 52ea2ea in the loop decks read:

| Figure | Value | Row |
|---|---|---|
| `lock_error_ps` | 9.26 | met (at most 50) |
| `count_error` | 0 | met |
| `correction_sign` | 0 | missed (at least 1) |
| `model_error_pct` | 11.7 | met (at most 20) |
| `settle_overshoot_pct` | 22.5 | |
| `power_mw` | 29.25 | met |

In the ten-cycle run the oscillator drifts the feedback edge from a lead of 17.8 ps to a lag of 96.8 ps over ten cycles, and the pump charge read after the lead was -9.0 fC (-256.1 fC after the lag). The lead of 17.8 ps is only about 9 ps over this detector's static phase error near 0.65 V at typical, and the cycles that follow (-0.6 and -0.4 ps) add DN charge, so the net is negative. The detector of kit cells has about 5 ps of static phase error there. This detector therefore needs its systematic part at typical brought nearer zero before the IP can use it.

With three times the flip-flop area the spread of the ten samples at typical fell from 17.7 ps (attempt 1) to 10.6 ps. The rows on the pulse are met at every corner, and the lock sampler never reads the detector busy (`unclean_samples` 0), so it still samples after the end of the pulse at every corner.

The following are not met. The static phase error without mismatch is under 10 ps at no corner (10.7, 24.5 and 12.7 ps). At slow it runs from -24.5 ps at 0.3 V to 5.3 ps at 0.85 V, so its slope over vtune (30 ps) is larger than the 20 ps that a centred error under 10 ps allows. That slope follows the pulse, and the pulse cannot be shortened at slow without going under 100 ps at fast, because the pulse at slow is 1.78 times the pulse at fast. The drivers move the balance two to three times as far at slow as at typical, so they cannot centre all three corners at once. At slow the worst samples now fall at 0.3 V (-34.5 ps), where the error without mismatch is -24.5 ps. The edge-rate shift (27 to 32 ps) is unchanged, because the receiver is still an inverter pair. A differential receiver against a mid-supply reference was not drawn in this attempt, nor the resettable NAND-latch detector.

## Attempt 3

The third form replaces each receiver inverter pair of attempt 2 by a differential receiver, drawn once on `ref` and once on `fb` in the same form. The flip-flops, the reset gate and the polarity split are those of attempt 2. The drivers were retimed (table of driver steps below).

### Receiver

| Stage | Devices (W/L in µm) | Function |
|---|---|---|
| Reference | two rppd 1/40 in series from vdd to vss, 30 by 30 µm MIM, one set a receiver | Mid-supply threshold (vdd/2) |
| Bias | rppd 1/20 into a 3.2/0.4 N diode, 30 by 30 µm MIM, shared by both receivers | About 110 µA at typical, three times that in each tail (9.6/0.4 N) |
| First stage | N pair 32/0.13, rppd loads of 3 squares | Compares the input with the reference |
| Second stage | N pair 24/0.13, rppd loads of 6 squares | Gain |
| Third stage | N pair 12/0.13 with a 12/0.13 P mirror | To one side |
| Restoring inverter | 2 N, 4 P | Drives `up_clk` or `dn_clk` |

An inverter's delay follows its input slew, because its output starts to move only when the input is well past the threshold. The first stage of this receiver switches at the crossing of the input and the reference, and only the time constant of its loads and the capacitance of its tail node make the output crossing depend on the edge rate. The loads are therefore short (3 squares, about 0.8 kΩ) and the input pair is wide, so its overdrive and its linear range are small. The tail node follows the input above mid-supply, and the charge that it takes makes fast edges cross early. The tail length sets that charge: tails of 0.3 µm gave -1.6 ps and tails of 0.5 µm +2.3 ps of change at typical (receiver alone, below), so 0.4 µm is used. Each receiver has its own reference, because a reference shared by both receivers carries the kick of the `ref` receiver's tail into the threshold of the `fb` receiver. With a shared reference the edge-rate figure at fast was 6.3 ps on the pump testbench, against 4.0 ps with a reference each. The bias capacitor was first 10 by 10 µm, and 30 by 30 µm brought the edge-rate figure at typical from 4.61 to 1.88 ps (pump testbench, below).

The detector draws 2.36 mA at typical with both inputs low (2.25 mA with both high), 1.77 mA at slow and 3.09 mA at fast (operating point of the cell alone with the corner headers of `make dev`, schematic), about 2.8 mW at typical. The detectors of kit cells and of attempt 2 draw almost no static current. The loop bench at typical read 32.02 mW with this detector (below), against 29.25 mW with attempt 2, under the 48 mW limit.

The receiver steps below were run on a deck of one receiver alone, outside the project's benches: a 50 Ω source with 20 and 150 ps edges, 15 fF of load and the corner headers of `make dev`, schematic. The figure is the change of the delay from the input's mid-crossing to the output's rising mid-crossing between 150 and 20 ps edges.

| Receiver | Change, typical / slow / fast (ps) | Delay at typical (ps) | Finding |
|---|---|---|---|
| One N pair 4/0.13 with a P mirror load, about 60 µA tail, two inverters | 8.2 / 10.4 / 7.0 | 230 | the mirror output swings from the rail, so a slow input still arrives late |
| The same, six times the tail current | 24.3 / 25.9 / 21.7 | 116 | more overdrive widens the pair's linear range |
| Self-biased complementary pair, one inverter | 20.0 at typical | 82 | |
| Two resistor-loaded stages (16/0.13 input) and the mirror stage | 2.2 / 3.0 / 2.3 | 241 | |
| The same with twice the current in the second and third stages | 7.0 at typical | 147 | the faster stages pass on more of the first stage's change |
| Input pair 32/0.13, 3-square loads, 350 µA | -0.1 / 0.9 / 0.0 | 241 | |
| Second and third stages at three times the bias, tails 0.5 µm | 2.3 / 2.4 at typical and slow | 204 | needed for matching (next table) |
| Tails 0.3 µm | -1.6 / -2.3 / -0.9 | 227 | |
| Tails 0.4 µm (drawn) | 0.6 / 0.3 / 0.9 | 213 | |

The spread between two receivers was read with both on the same buffered edge, on mismatch seeds 1 to 12 at typical, as the standard deviation of the difference of their delays.

| Receiver pair | Standard deviation (ps) |
|---|---|
| 32/0.13 input, second and third stages at one bias unit, each with its own bias and reference | 10.0 |
| The same with every tail and the bias at 16/2 µm | 6.3 (with faster later stages, tails this large moved the edge-rate change to 16 ps) |
| Second and third stages at three times the bias, bias and reference shared | 3.0 |
| The drawn sizes, bias and reference shared | 3.1 |
| The drawn sizes, bias shared, a reference each (drawn) | 5.0 |
| Larger third stage, 0.26 µm long mirror, wider loads or a larger inverter | 4.6 to 8.7 |

A long receiver turns a small difference of current into a large difference of delay, so the bias and the later stages had to be fast. Every larger device made the chain slower and did not reduce the spread.

The same deck on seeds 1 to 24 gives 4.8 ps for the drawn sizes. With the mismatch of one group taken out of both receivers (`mm_ok=0`, which also moves the later draws) it gives 3.1 ps without the first stage, 3.5 ps without the second and 3.8 ps without the third, while the tails, the reference and the inverter change nothing that the 24 seeds can resolve. Each stage therefore carries about 3 ps. Twice the width and twice the current in the second and third stages left it at 4.8 ps (and moved the edge-rate change to -7.4 ps). Note that the kit draws the length of every device with an absolute deviation (2 nm), which is 1.5 % of a 0.13 µm gate whatever its width, so only a longer gate reduces that part, and a longer gate at the same current makes the stage slower.

### Drivers

The steps below were run with the pump testbench script (`benches/pump.py`) and the corner headers of `make dev`, with the first resistor-loaded receiver (16/0.13 input) and the flip-flops of attempt 2, schematic. Each change is made on both sides. The error is given at 0.3, 0.575 and 0.85 V in ps.

| Drivers (active low N/P, active high N/P, µm) | Slow | Typical | Fast | Pulse, slow / typical / fast (ps) |
|---|---|---|---|---|
| 9/3.6, 9/3 (attempt 2) | -23.3, -9.5, 5.4 | 0.5, 9.0, 11.6 | 7.6, 11.6, 9.2 | 179 / 137 / 102 |
| 12/3.6, 9/3 | -30.2, -17.0, -3.4 | -4.6, 1.8, 6.0 | 2.1, 4.7, 4.7 | 177 / 135 / 99 |
| 9/3.6, 12/3 | -27.3, -15.3, -3.2 | -0.5, 8.2, 10.3 | 7.7, 11.4, 8.3 | 157 / 122 / 90 |
| 9/5, 9/3 | -19.3, -5.5, 10.5 | 2.9, 10.7, 15.6 | 7.1, 13.5, 12.1 | 178 / 134 / 100 |
| 9/3.6, 9/4 | -13.5, 0.2, 14.7 | 3.7, 12.2, 13.8 | 7.1, 12.7, 10.1 | 201 / 153 / 111 |
| 9/12, 9/12 | 14.2, 22.6, 35.7 | 19.0, 24.8, 25.4 | 16.6, 17.3, 15.3 | 237 / 181 / 130 |
| 15/3.6, 9/5 | -23.4, -11.4, 0.4 | -4.5, 0.4, 3.4 | -2.3, 4.8, 4.9 | 208 / 157 / 115 |
| 15/3.6, 6/5 | -24.4, -13.8, -0.9 | -6.3, -3.7, -0.1 | -3.7, 1.2, 1.2 | 229 / 172 / 126 |
| 17/3.6, 9/6 | -23.9, -12.9, -2.1 | -5.2, -0.8, 1.5 | not settled at 0.3 V | 214 / 162 / - |

The active-low NMOS moves every corner by about the same amount, and the active-high PMOS moves slow three times as far as typical, but the two do not add linearly. The slope over vtune at slow stayed between 21.5 and 30 ps in every step, and the two smallest came with pulses 35 to 58 ps longer. With the slope at slow near 24 ps, no centring of the drivers gives less than about 12 ps at slow.

Part of that slope comes from the pump's dump follower and not from the detector. In the slow transient with the pump idle, `dump` sits 9 mV above the pump node at 0.3 V and 20 mV below it at 0.85 V. At every switching edge the nodes above the UP switches and below the DN switches carry the dump voltage over to the pump node, and the offset moves the error at slow by about 0.4 ps/mV at 0.3 V and 1.24 ps/mV at 0.85 V (`pump-dump-tracking.md`). The offset alone therefore accounts for about 28 ps of the slope with the detector of kit cells (-3.9 ps at 0.3 V and +24.5 ps at 0.85 V). The drivers cannot remove it.

### Pump testbench

The drawn cell was run with `signoff sim signoff/quadclock.toml pump --corner CORNER --samples 0 -j 1 --out build/signoff/pfd3_cb30_CORNER`, its netlist in place of `pfd` (subcircuit renamed, ports in the order of `pfd`) and the pump testbench's `.ic` of 52ea2ea on the flip-flop nodes, schematic. The cell with the first bias capacitor (10 by 10 µm) was run into `pfd3_pump_CORNER`, and the same with the drivers of attempt 2 into `pfd3_a2drv_CORNER`.

| Cell | Corner | Static phase error at 0.3, 0.575, 0.85 V | `pulse_width_ps` | `ref_edge_shift_ps` | `unclean_samples` | `ripple_mv` | CPU minutes |
|---|---|---|---|---|---|---|---|
| Drawn | typical | -1.9, 3.8, 7.0 ps | 155.9 | 1.88 | 0 | 0.89 | 0.65 |
| | slow | -22.5, -9.1, 3.9 ps | 205.4 | 1.61 | 0 | 2.59 | 0.57 |
| | fast | stopped at 0.3 V | | | | | |
| 10 by 10 µm bias capacitor | typical | -4.1, 3.6, 6.7 ps | 155.7 | 4.61 | 0 | 0.87 | 0.57 |
| | slow | -21.9, -9.3, 3.9 ps | 205.5 | 1.24 | 0 | 2.64 | 0.52 |
| | fast | stopped at 0.3 V | | | | | |
| The same, drivers 9/3.6, 9/3 | typical | -1.7, 8.5, 12.2 ps | 138.0 | 1.79 | 0 | 1.08 | 0.61 |
| | slow | -24.3, -10.2, 5.1 ps | 181.0 | 2.70 | 0 | 3.00 | 0.59 |
| | fast | 8.1, 11.5, 8.9 ps | 102.6 | 4.10 | 0 | 1.13 | 0.62 |

The drawn cell's run at fast stopped on the testbench's settling check at 0.3 V: the two early cycles gave -14.8 and -12.0 fC, which moves the offset by 4.4 ps where 4.0 ps is allowed. With the 10 by 10 µm capacitor it stopped the same way (-11.5 and -15.2 fC, 5.0 ps), and so did the drawn cell with the drivers of attempt 2 (4.5 ps, pump testbench script). The same drivers passed at fast with the receiver before its wire loads (4.5, 7.0, 4.6 ps, pump testbench script with the `make dev` header) and with a receiver of one bias unit in the second and third stages (-0.6, 7.0, 7.6 ps, `build/signoff/pfd3_dx_fast`). Drivers of 11/3.6 and 9/4 stopped the same way at 0.575 V (`pfd3_c11_fast`). In that run the `ref` receiver was 1.5 ps and the `fb` receiver 0.4 ps slower in the first cycle than in the second, as their references settle from the kick of the pair (time constant about 7 ns), and the pump gives the rest of the difference. A 50 by 50 µm capacitor on each reference did not change the result (`pfd3_c50_fast`, 4.5 ps).

The receiver alone changes by under 1 ps between 20 and 150 ps edges, while the testbench reads 1.2 to 4.6 ps. Most of it is at 0.3 V: with the 10 by 10 µm capacitor at typical the edge runs read -9.1 and -13.7 ps there, against -5.2 and -6.0 ps at 0.575 V and -2.6 and -3.2 ps at 0.85 V. At 0.3 V the charge of one cycle depends on the cycles before it by a few fC, the same drift that stops the fast run, so the figure carries a few ps of the pump's history.

Ten mismatch samples (`signoff sim signoff/quadclock.toml pump --corner CORNER --samples 10 -j 3`, schematic):

| Detector | Corner | Worst sample | Samples over 30 ps | Range | Run |
|---|---|---|---|---|---|
| Drawn | typical | 32.7 ps (sample 4, 0.575 V) | 1 of 10 | 4.1 to 32.7 ps | `pfd3_cb30_typ10` |
| Drawn | slow | 41.6 ps (sample 9, 0.3 V) | 3 of 10 | 13.3 to 41.6 ps | `pfd3_cb30_slow10` |
| 10 by 10 µm bias capacitor | typical | 32.5 ps (sample 4, 0.575 V) | 1 of 10 | 3.8 to 32.5 ps | `pfd3_pump_typ10` |
| 10 by 10 µm bias capacitor | slow | 42.2 ps (sample 9, 0.3 V) | 3 of 10 | 13.0 to 42.2 ps | `pfd3_pump_slow10` |
| 10 by 10 µm, drivers of attempt 2 | typical | 37.1 ps (sample 4) | 1 of 10 | 2.7 to 37.1 ps | `pfd3_a2drv_typ10` |
| 10 by 10 µm, drivers of attempt 2 | slow | 43.6 ps (sample 9) | 3 of 10 | 16.3 to 43.6 ps | `pfd3_a2drv_slow10` |
| 10 by 10 µm, without the receivers' mismatch | typical | 16.9 ps | 0 of 10 | 3.1 to 16.9 ps | `pfd3_mmC` |
| Before the wire loads of the receiver nets | typical | 26.6 ps | 0 of 10 | 6.8 to 26.6 ps | `pfd3_t2_typ10` |
| Before the wire loads of the receiver nets | slow | 50.7 ps | 2 of 10 | 10.0 to 50.7 ps | `pfd3_t2_slow10` |

A sample took 0.18 to 0.24 CPU minutes, read while up to five other simulations shared the machine, so some samples read over the 0.2 CPU minutes budgeted for one. For the run without the receivers' mismatch every receiver device had `mm_ok=0`. That skips their draws, so the devices after them take other draws, and the run compares spreads, not samples. The standard deviation of the error over the ten samples was 8.0, 10.7 and 7.3 ps at 0.3, 0.575 and 0.85 V at typical with the receivers' mismatch and 8.3, 6.6 and 6.9 ps without it (10 by 10 µm capacitor). The drawn cell reads 8.7, 10.9 and 7.5 ps. The receivers therefore add about 5 ps to each detector's spread, more than the deck of two receivers (about 3 to 5 ps for their difference) suggested. The three detectors of a sample (one at each held vtune) draw separately, so the row takes the worst of 30 detectors.

The pump testbench over samples 1 to 30 (`benches/pump_samples.py --jobs 3`, the target of `make pump-samples`, with the drawn cell in place of `pfd`, schematic, 13.3 CPU minutes for the 60 runs) gave the following, beside the same run with the detector of kit cells (`pfd-mismatch-source.md`).

| Detector | Corner | Worst | Mean | Over 30 ps |
|---|---|---|---|---|
| Drawn | typical | 32.7 ps (sample 4) | 12.8 ps | 1 of 30 |
| Drawn | slow | 42.0 ps (sample 26) | 23.7 ps | 7 of 30 (samples 5, 9, 10, 14, 25, 26, 28) |
| Kit cells | typical | 29.2 ps | 13.6 ps | 0 of 30 |
| Kit cells | slow | 45.0 ps | 24.9 ps | 9 of 30 |

Adding or moving devices changes every later draw, so the samples of the drawn cell are not the samples of the earlier steps. The run before the wire loads also placed the receivers first in the netlist, so its change from 26.6 to 32.5 ps at typical and from 50.7 to 42.2 ps at slow says little about the 2 fF loads. The bias capacitor adds no device, so its samples are the same draws. A reference of a quarter of the resistance left the typical samples where they were (3.4 to 32.9 ps, `pfd3_mmB`).

### Loop bench

For the power row, the loop bench was run once at typical with the cell of the 10 by 10 µm bias capacitor as `pfd` and the `.ic` of 52ea2ea in the loop decks (`signoff sim signoff/quadclock.toml loop --corner typ --samples 0 -j 1 --out build/signoff/pfd3_loop`, schematic).

| Figure | Value |
|---|---|
| `power_mw` | 32.04 |
| `count_error` | 0 |
| `correction_sign` | 0 |
| `lock_error_ps` | 1.62 |
| `settle_overshoot_pct` | 25.19 |

The ten-cycle run read detector errors from -35.8 ps to -123.1 ps, so its first edge came as a lag, where the same run with attempt 2 read a lead of 17.8 ps. The run places its reference edges from the delay of a second, unloaded `sg13g2_buf_1` (71.1 ps), but the buffer on `ref_in` drives this detector's 32 µm input pair, and `ref_in` crossed 144 ps after the first feedback edge instead of with it. The correction sign is judged on the first edge, so this run does not show whether the detector's balance at typical is right. The loop bench was therefore run again at typical with the drawn cell, with the probe buffer loaded by a second detector and a `tspc_div2` as `ref_in` is, and with the reset node of this cell in the pump testbench (`signoff sim signoff/quadclock.toml loop --corner typ --samples 0 -j 1 --out build/signoff/pfd3_loop2`, schematic, 13.3 CPU minutes). These bench changes were made for this run only and are not kept.

| Figure | Value | Row |
|---|---|---|
| `lock_error_ps` | 0.77 | met (at most 50) |
| `count_error` | 0 | met |
| `correction_sign` | 1 | met |
| `model_error_pct` | 13.38 | met (at most 20) |
| `settle_overshoot_pct` | 25.08 | |
| `power_mw` | 32.02 | met (at most 48) |

The probe read 214.8 ps for the loaded buffer. The ten cycles started with a lead of 116.1 ps and ended with a lag of 25.8 ps before the late edge, and the pump charge was 47.26 fC after the lead and -198.45 fC after the lag. A lead of 116 ps is far larger than the detector's error, so this run shows the sign of the correction but is a weaker test of the balance than the 17.8 ps lead of attempt 2. The model comparison stopped, because it reads the reset node of the kit-cell detector from the pump testbench, and `model_error_pct` was not read. The run printed about 6.5 CPU minutes for its fits, its probe and the ten cycles before it stopped.

### Outcome

| Aim | Result |
|---|---|
| Change between 20 and 150 ps reference edges at most 5 ps | Met at typical (1.88 ps) and slow (1.61 ps), not read at fast, where the run stopped on the settling check. The drivers of attempt 2 with the 10 by 10 µm capacitor gave 1.79, 2.70 and 4.10 ps. The receiver alone changes by 0.3 to 0.9 ps |
| Pulse of at least 100 ps at fast and at most 250 ps at slow | Met at slow (205.4 ps). At fast 102.6 ps with the drivers of attempt 2, not read with the drawn drivers |
| Static phase error without mismatch under 10 ps | Met at typical (-1.9 to 7.0 ps), missed at slow (-22.5 ps), not read at fast (8.1 to 11.5 ps with the drivers of attempt 2) |
| Every one of 10 samples within 30 ps at typical and slow | Missed, 32.7 ps at typical and 41.6 ps at slow. Over 30 samples 1 of 30 at typical and 7 of 30 at slow miss 30 ps |
| Lock sampler after the end of the pulse | Met, `unclean_samples` 0 at every corner that ran |
| Static current | 2.36 mA at typical, 32.02 mW for the loop at typical |

The IP was not switched, because one sample at typical misses 30 ps, and the loop's correction sign was read only with a changed testbench. The loop bench was not run at slow and fast. The receiver meets its own aim, and the detector's spread under mismatch (with or without the receivers), the dump follower's offset over vtune and the testbench's settling check at fast are what keep the rows on the static phase error open.

## Operating point

The flip-flop stores its state on `y`, which nothing drives while the clock is low and the flip-flop is set. In 9 of 20 mismatch samples the operating point failed every stepping method with a `.nodeset` on the state nodes and left one `y` near mid-supply, which set one side of the pump. The pump testbench, the ten-cycle deck and the settling deck of 52ea2ea therefore set the detector's nodes with `.ic`, and they must be restored with this detector in place of `pfd`, which holds them during the operating point only. Without it the settling run started with DN set and drained vtune to 0.06 V for the first 100 ns. The cross-coupled pair also needs its node set, because without it the operating point at typical failed in the same way and moved the dump follower by 13 mV.

The ten-cycle deck's probe buffer now drives the loads that `ref_in` drives inside the IP (a detector flip-flop's clock, the lock sampler's delay gate and the reference divider, on the bench supply). With the kit-cell detector it reads 117.9 ps at typical against 71.1 ps unloaded (loop bench on 328feec, which still counts 32 with the correcting sign).
