# Transistor detector

A transistor detector was drawn to replace the detector of kit cells, and it is kept as `cells/pfd_tspc.sch` (subcircuit `pfd_tspc`, the same ports as `pfd`). It is not used by the IP. With it in place of `pfd`, the ten mismatch samples at typical read 36.2 ps in their worst sample, which misses the locked 30 ps row that the detector of kit cells meets (18.8 ps), and seven of ten samples at slow missed 30 ps (worst 50.9 ps, against 41.9 ps with kit cells). `cells/pfd.sch` therefore stays the detector of kit cells.

The circuit uses one resettable flip-flop circuit drawn twice, for UP on `ref` and for DN on `fb`. Each input passes a receiver inverter pair inside the cell, so both flip-flops see a clock of the same slew. The flip-flop is a true single-phase clocked stage with an asynchronous clear, and each side drives the pump through an identical driver that gives both polarities at the same time. The lock sampler is still a kit flip-flop (`sg13g2_dfrbp_1`), clocked from the received reference through two `sg13g2_dlygate4sd3_1`.

## Circuit

| Stage | Devices (W/L in µm) | Function |
|---|---|---|
| Receiver | 4/0.13 N, 8/0.13 P, then 1/0.13 N, 2/0.13 P | Restores the input edge; the large first stage on a light load keeps a slow input edge from adding much delay |
| Arming | two 0.5/0.13 P in series (clock, reset), 1.5/0.13 N clear | `x` rises while the clock and `rst` are low, `rst` pulls it low |
| Evaluate | 1.5/0.13 P set, 1.5/0.13 N clock, 1.5/0.13 N evaluate, 0.3/0.5 P keeper | `y` falls on the rising clock while `x` is high and rises again when `x` is cleared |
| State | 1.5/0.13 N, 3/0.13 P | `state` is the flip-flop output, active high |
| Polarity split | pass gate 1.5 N and 3 P, inverter 1.5 N and 3 P, cross-coupled 0.3/0.6 pair | `pass` and `stateb` switch together, so the main and dump switches of each pump side change at the same time |
| Drivers | active low 3 N, 6 P; active high 6 N, 3 P | `upb` and `dnb` from `pass`, `up` and `dn` from `stateb` |
| Reset | NOR of `up_y` and `dn_y`, 3/0.2 P in series, 1/0.2 N | `rst` rises when both flip-flops are set |

The devices on the clock-to-output path (receiver, clock, evaluate, set and state devices) are 6.7 to 20 times the least device area (0.15 by 0.13 µm) and the receiver's first stage more. The reset gate is 0.2 µm long, so that both `state` nodes have settled before the clear starts. With a shorter gate the clear caught the later flip-flop while its `y` was still falling, and the detector's gain near zero offset rose three to four times (see the attempts below).

The UP main switch is driven from `pass` and the DN main switch from `stateb`. The active-high drivers have a weak PMOS and a strong NMOS, which took about 25 ps off the static phase error at every corner against equal drivers.

## Figures

The figures below come from commit 52ea2ea, where this circuit was `cells/pfd.sch`. The pump testbench (`signoff sim signoff/quadclock.toml pump`, schematic, no mismatch):

| Corner | Static phase error at 0.3, 0.575, 0.85 V | `pulse_width_ps` | `ref_edge_shift_ps` | `unclean_samples` | CPU minutes |
|---|---|---|---|---|---|
| typical | 10.6, 17.1, 19.5 ps | 156.2 | 23.8 | 0 | 0.61 |
| slow | 0.5, 11.0, 27.2 ps | 208.7 | 29.8 | 0 | 0.55 |
| fast | 13.7, 16.6, 15.4 ps | 114.5 | 23.5 | 0 | 0.95 |

The CPU minutes were measured on a machine that ran the old pump bench at typical in 0.25 CPU minutes against 0.20 in the README's table, so the bench takes about 0.8 times these figures at the table's speed. Two thirds of it are the two transients with 20 and 150 ps reference edges, which run only without mismatch.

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

## Attempts

Each attempt below was run with the pump testbench script alone (`benches/pump.py` with the corner header of `make dev`), on a flat netlist of the same circuit, schematic.

| Attempt | Static phase error, typical / slow / fast | Pulse, typical / slow / fast | Finding |
|---|---|---|---|
| Reset NOR of `y` and two inverters, drivers of two and three inverters | 76.2 / 102.3 / 47.7 ps | 237 / 330 / 170 ps | the UP main switch turned on 45 ps before the DN main switch, because the active-high path had one inverter more, and the DN dump opened before its main switch closed |
| Pass gate and cross-coupled pair in the active-low path, reset NOR of `y` at 0.13 µm | 10.4 / 10.0 / 5.9 ps | 112 / 146 / 76 ps | the fast pulse is short, and the net charge over ±20 ps of offset was 100 to 120 fC instead of about 30 fC, so the detector's gain near lock was three to four times too high and the ripple rose to 9.8 mV at typical (2.7 mV before) |
| Reset from the `stateb` nodes or from the drivers' outputs | not settled at typical | 210 to 230 ps at fast, 403 at slow | the loop through the driver stages is too slow |
| Reset NOR at 0.2 µm | 39.6 ps at slow | 280 ps at slow, 154 at fast | the gain near lock is right again, but the error at 0.85 V grows with the pulse |
| Active-high drivers at 6 N and 3 P | 23.0 / 26.9 / 14.3 ps | 156 / 208 / 117 ps | 25 ps less at every corner |
| Receiver first stage at 4/8 µm | 19.5 / 27.2 / 16.6 ps | 156 / 209 / 115 ps | the edge-rate shift fell from 33 to 24 ps at typical |

The static phase error at slow rises with vtune (0.5 ps at 0.3 V, 27.2 ps at 0.85 V), and that slope grows with the pulse. At 0.85 V and slow the pump's UP source has the least headroom, and the slope follows the time that both pump sides are on. The attempt with the shortest pulse held the error under 10 ps at every vtune, but only by clearing the later flip-flop early, which is not a working detector.

The edge-rate shift comes from the receiver. With the source straight at the cell's input, the receiver's delay at typical was 51 ps with 20 ps edges and 84 ps with 150 ps edges (the pair at 1/1.5 µm). A plain inverter pair cannot bring that under 5 ps. A receiver that compares the input with a mid-supply reference would be the next attempt.

## Operating point

The flip-flop stores its state on `y`, which nothing drives while the clock is low and the flip-flop is set. In 9 of 20 mismatch samples the operating point failed every stepping method with a `.nodeset` on the state nodes and left one `y` near mid-supply, which set one side of the pump. The pump testbench, the ten-cycle deck and the settling deck of 52ea2ea therefore set the detector's nodes with `.ic`, which holds them during the operating point only. Without it the settling run started with DN set and drained vtune to 0.06 V for the first 100 ns. The cross-coupled pair also needs its node set, because without it the operating point at typical failed in the same way and moved the dump follower by 13 mV.
