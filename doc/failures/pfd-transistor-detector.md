# Transistor detector

The detector of kit cells missed three rows at the slow corner: its UP pulse was 522.6 ps against at most 250 ps, its static phase error moved 32.2 ps between 20 and 150 ps reference edges against at most 5 ps, and three of ten mismatch samples missed 30 ps (worst 41.9 ps). A kit flip-flop's clock-to-Q follows the slew of its clock, its reset runs through two more cells, and its 0.13 µm devices carry most of the mismatch: the kit's 2 nm length draw moves a 0.13 µm PMOS's current by 2.2 % whatever its width. The earlier transistor forms are kept in commit f1dfed5 (`cells/pfd_tspc.sch`, `cells/pfd_differential.sch`).

## Attempts

Figures are from the pump testbench, schematic. Attempts 1 to 3 ran the pump of f1dfed5, and attempts 4 to 7 the pump of 2bc0800, attempts 4 to 6 in a throwaway copy of the testbench outside the repository.

1. TSPC flip-flops behind inverter receivers (52ea2ea): the worst of ten samples at typical read 36.2 ps.
2. The same flip-flops at three times the width (`pfd_tspc` in f1dfed5): 35.1 ps worst of ten at slow, five over 30 ps, and the loop's ten-cycle run read a pump charge of the wrong sign.
3. Differential receivers against mid-supply, a reference each (`pfd_differential` in f1dfed5): `ref_edge_shift` 1.6 to 1.9 ps, but 41.6 ps worst of ten at slow and 32.7 ps at typical.
4. Attempt 3's receivers with their mirror PMOS at 16/0.26 µm: the receiver alone took 387 ps at slow with a standard deviation of 4.4 ps, read on 24 receivers of mismatch seeds 1 to 3 in a deck of their own.
5. Timing PMOS at 0.26 µm and 4 µm², with the active-high driver fed from y through the pass gate and the active-low driver from the state inverter: each side's main and dump switches moved 50 to 75 ps apart, and at slow the early and late cycles drew 24.3 and 26.3 fC where the 40 ps between them should give about 24 fC of difference.
6. Three-stage receivers with a 12/0.13 µm input pair and the same drivers on both sides: +33 to +38 ps at typical, because the UP switches' gates are 2.5 times the DN switches' and slow UP's edges. Two arming PMOS in series also left x at 0.95 V at the second clock edge at slow, so one of twelve samples stopped on the testbench's settling check.
7. Attempt 6 with one arming PMOS, per-side driver sizes, a kit capacitor across each first stage and a sized reset gate: the design below, which meets every row.

## Circuit

Both receivers compare their input with one mid-supply reference and take their tails from one bias, so an error in either moves both edges alike. Each receiver has two resistor-loaded NMOS stages, a common-source NMOS into a resistor and an inverter. A 6 fF capacitor from each input to its first stage's output cancels the charge that the input puts on the tail node, which otherwise makes a 20 ps edge cross about 10 ps earlier than a 150 ps edge. The flip-flop is the TSPC stage of `pfd_tspc` with a clear, and a NOR of both y nodes resets both sides. Whatever hangs on the received `ref` hangs on the received `fb` (a delay gate and a flip-flop clock each). Every PMOS in the clock-to-output and reset paths is 0.26 µm long and at least 4 µm².

| Stage | Devices, W/L in µm | Reason |
|---|---|---|
| Reference and bias | rppd 1/40 twice and a 30 by 30 µm MIM, rppd 1/33 into a 10/0.5 N diode and a 30 by 30 µm MIM | one of each for both receivers, about 50 µA a bias unit at slow |
| Receiver first stage | N pair 12/0.13, rppd loads 2/31, tail 20/0.5, 2 by 2 µm MIM from the input to a1 and from mid to b1 | a light load on the input edge, the capacitors cancel the tail's kick |
| Receiver second stage | N pair 8/0.26, rppd loads 2/18, tail 35/0.5 | twice the least length against the length draw, a swing that turns the next stage off |
| Common source and inverter | N 8/0.26 into rppd 2/10 and the same gate on b2, inverter P 16/0.26 and N 4 | c3 falls with the input, the inverter gives a full-swing clock |
| Arming and clear | P 16/0.26, N 8 | x charges within the low half of the clock at slow |
| Evaluate and set | N 20 and 20 in series, P 56/0.26, keeper P 2/2 | y falls 80 ps after the clock and rises 90 ps after x at slow |
| State and split | P 24/0.26 and N 14, pass gate N 4 and P 16/0.26, inverter P 16/0.26 and N 5 | both polarities about one inverter after the state |
| UP drivers | upb from P 16/0.26 and N 16, up from P 16/0.26 and N 5 | the strong NMOS turns the UP main switch on earlier |
| DN drivers | dnb from P 24/0.26 and N 5, dn from P 16/0.26 and N 11.5 | both end the DN pulse earlier, and the 11.5 µm NMOS centres the error at slow |
| Reset | P 20/0.26 in series, N 3/0.2 | a pulse near 190 ps at slow and above 100 ps at fast |
| Lock sampler | two `sg13g2_dlygate4sd3_1` from the received reference, `sg13g2_or2_1`, `sg13g2_dfrbp_1` | samples 0.99 ns after the reference at typical, 0.33 ns after the pulse ends |

The detector draws 2.64 mA at typical (1.34 mA with both inputs low, 2.75 mA with both high), 2.23 mA at slow and 3.14 mA at fast, read in a throwaway deck of the detector and a pump at 0.575 V, schematic.

## Results

`signoff sim signoff/quadclock.toml pump --corner CORNER --samples 0 -j 1` on cb65d7d, schematic:

| Corner | Static phase error at 0.3, 0.575, 0.85 V | `pulse_width_ps` | `ref_edge_shift_ps` | `ripple_mv` | `unclean_samples` | CPU minutes |
|---|---|---|---|---|---|---|
| typical | 1.28, 3.72, -0.23 ps | 142.0 | 0.64 | 0.82 | 0 | 0.75 |
| slow | 0.42, 3.29, -3.42 ps | 195.0 | 0.55 | 0.91 | 0 | 0.72 |
| fast | 1.70, 2.97, -0.07 ps | 106.2 | 2.17 | 0.71 | 0 | 0.76 |

Three runs shared the machine. With the dump node held to the pump node by an ideal follower (throwaway copy of the testbench) the slow corner reads 0.29, 2.53 and -4.93 ps, where the detector of kit cells read 1.20, -0.07 and -4.73 ps. About 7 ps of the change over vtune at slow is the pump's own, so the error at slow does not come within 3 ps at every vtune.

Ten mismatch samples (`--samples 10 -j 3` on cb65d7d, schematic): worst 15.7 ps at typical (sample 1) and 18.2 ps at slow (sample 5), none over 30 ps.

`make pump-samples PUMP_SAMPLES_JOBS=3` on c279533 (seeds 1 to 30, schematic, 19.7 CPU minutes for the 60 runs) wrote this to `build/pump_samples/table.md`. The standard deviation is the largest of the three vtune points, and it misses the 7 ps aimed for at slow.

| Corner | Worst | Mean | Standard deviation | Over 30 ps |
|---|---|---|---|---|
| typical | 15.7 ps | 8.3 ps | 6.1 ps | 0 of 30 |
| slow | 18.2 ps | 10.5 ps | 8.1 ps | 0 of 30 |

Over ten slow samples in the throwaway copy, with one group's mismatch scaled to zero at a time, the receivers moved the error by 4.7 ps rms, the flip-flops by 1.7 ps and the drivers by 1.0 ps. The rest comes from the testbench's `sg13g2_buf_1` on each input and from the pump.
