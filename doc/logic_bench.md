# Controller testbench

The controller is verified in Icarus Verilog against the real-number model of the analog top. The
testbench `tb/quadclock_tb.sv` drives the 200 MHz reference, the die temperature, the APB port and
the `step_grant` pin, and takes `clk_ctl`, `clk_fbd`, the comparators and the lock sampler from the
model. The model reads its typical parameters from `models/quadclock_typ.params`. Every check prints
one PASS or FAIL line, and the run ends with `failures = N`.

Run it through the bench script:

```
python3 benches/logic.py
```

The script lints the RTL with `verilator --lint-only -Wall`, runs the testbench and the reset test
in Icarus, builds and runs the C bring-up code in Verilator, and prints `failures`, `model_errors`,
`reset_unknowns`, `bringup_failures` and `cpu_minutes`. An assertion
error of the model (a line starting `ERROR:` from `quadclock_model`) counts as one failure, and
`model_errors` gives their number alone. A missing tool, a failed
compile, a simulator that exits with an error or a missing figure line stops the script with a
non-zero exit. The testbench stops after 20 failed checks, so a broken controller fails in a few
minutes instead of running every case at the rails.

## Cases

| Case | What is checked |
|---|---|
| Reset values and registers | Outputs and register values after reset, PSLVERR on 0x1C and on a misaligned address, refused BAND and TIMING writes that leave the register unchanged |
| Cold start at 25 °C | `bias_en` at once and `en` after 1000 cycles, search without `cal_fail`, lock with vtune inside 0.35 to 0.80 V and the oscillator within 0.1 % of 32 times the reference, COUNT, IRQ and the `irq` pin |
| Grant with no request | Pin and CTRL grants change nothing |
| Grant 5 µs after the request | Request held, one code up, `step_busy` ends by relock before 10 µs, lock held |
| Request withdrawn | `step_req` falls when `vt_hi` clears, a later grant is ignored |
| Grant that never comes | Lock lost after the 20 µs grant timeout, request still pending, CTRL grant then relocks within 10 µs |
| Step that cannot relock | `step_busy` ends 1000 cycles after the grant and the debounce raises a new request |
| Drift ramp | Start at −40 °C, ramp to 125 °C in 60 µs with grants 2 µs after each request, lock held and vtune within 0.3 to 0.85 V |
| Reference ramp | The reference rises 3 % in 90 µs with grants 2 µs after each request: at least two steps, lock held and vtune within 0.3 to 0.85 V |
| Reset during the search | Outputs return to reset values at once, and the next search locks |
| Search that cannot succeed | Reference 3 % above the top of code 15 and 3 % below the bottom of code 0: `cal_fail`, parked code, no lock |
| Codes 15 and 0 | Forced code at the end of the range with the comparator set: `range_end` and no request |
| Search one code up | Reference between a code's value 10 mV over the high threshold and the next code's middle, at the code where that gap is widest: the search keeps that code, steps up one and locks |
| Restart after lock | Lock, move the reference 1.5 % up and write `start` in CTRL: the new search locks on another code, and the grant checker, which waits for the next lock while `en` is low, counts no violation |
| Sweep over one band step | Six cold starts 0.24 % apart in reference frequency, each must lock |

The reference is the stimulus for the handshake cases. It is raised in 0.1 MHz steps until a request
appears, which moves vtune the way a temperature change would but at a rate the bench can afford.
The drift ramp and the failed searches use the temperature and the model's own range. Because the
fitted drift of the typical model moves vtune by less than 20 mV over the whole temperature range,
the reference ramp is the case that takes the controller through several granted steps in a row.

To keep the run short, the drift ramp and the two failed searches set the search settle time to 200
cycles (2 µs) instead of 300. The other cases keep the reset value, because the search is under test
there. The drift ramp covers 165 °C in 60 µs, far faster than a die heats, which the model allows
because its temperature enters as a static shift.

## Reset test

`tb/quadclock_reset_tb.sv` drives every input of the controller to X for 200 ns, then asserts
`rst_n` with the other inputs at their idle values, releases it and reads every register. It uses
two unrelated clocks of its own (100 MHz and about 94 MHz) rather than the model, because the model
asserts on an unknown `band` or `en`. Every output bit that is X or Z at any `clk_ctl` edge from
20 ns after reset is counted, and the test prints `reset_unknowns = N`.

## Bring-up code in Verilator

The testbench runs in Icarus only, because Verilator 5.046 generates C++ for it that does not
compile. The C bring-up code (`sw/`) runs in Verilator instead, around a small top
(`tb/quadclock_bringup_top.sv`) that holds the controller, the model and the model file's grant
checker, with the `step_grant` pin tied low. The C++ harness `tb/quadclock_bringup.cpp` supplies
`apb_read` and `apb_write`, which drive the APB port cycle by cycle (one setup and one access
cycle), and `qc_delay_us`, which runs the simulation for that long. It sets the reference and the
temperature before each `clk_ctl` edge, so a ramp moves them cycle by cycle. Every case starts a
fresh part with a falling edge on `rst_n` and a discharged filter. The build uses `--timing`, one
make job and the default `-Os`, and waives only the model's WIDTHEXPAND and ZERODLY warnings.
Verilator compiles the code as C++, so the bench first compiles `sw/*.c` as C99 with `-Wall -Wextra
-pedantic -Werror`.

You can run it alone with `make bringup`, which prints the case lines and `bringup_failures` only.

| Case | What is checked |
|---|---|
| cold start | At 200 MHz and 25 °C, `qc_cold_start` returns lock, the code it reports is the one on the `band` pins, vtune lies within 0.35 to 0.80 V, and lock holds for 10 µs more |
| drift ramp | Cold start at −40 °C, a temperature ramp to 125 °C in 60 µs as in the testbench, then the reference 3 % up in 90 µs and 10 µs more, with `qc_track` called every microsecond: every call returns `QC_OK`, at least two steps are granted, the band moves once for each, lock never drops, vtune stays within 0.3 to 0.85 V and no step is pending at the end |
| failed search | Reference 3 % above the top of code 15: `qc_cold_start` returns `QC_ERR_CAL_FAIL` on code 15 with `vt_hi` set, and 15 µs later CTRL reads `enable` alone, the state is FAIL on code 15 with `en` high, and lock was never declared |
| bus error | `qc_set_timing` with a settle time of 99 cycles returns `QC_ERR_BUS`, and TIMING keeps its reset value |

A case also fails on any assertion of the model (counted by the Verilator context rather than
stopping the run) and on any band move of the grant checker without a matching grant. The drift
ramp and the failed search set the settle time to 200 cycles, as the testbench does. The bench
requires one verdict on each of the first three cases and a `bringup_failures` count that agrees
with the FAIL lines, so a run that stops early cannot read as a pass.

## Results

These figures come from one run of `signoff sim signoff/quadclock.toml logic` on fd8c7e7, with `models/quadclock_typ.params` as committed, which
the blocks bench fitted from settled oscillator runs. Other simulations shared the machine, so the
CPU time is on the high side.

| Figure | Value | Limit |
|---|---|---|
| failures (146 checks) | 0 | at most 0 |
| model_errors (included in failures) | 0 | |
| reset_unknowns | 0 | at most 0 |
| bringup_failures | 0 | at most 0 |
| cpu_minutes | 3.20 | |

In the drift ramp the model moved vtune from 0.581 to 0.648 V between −40 and 125 °C on code 11, so
no request was raised and the ramp exercised no grant. The reference ramp took three granted steps
(code 11 to 14) with lock held and vtune between 0.515 and 0.821 V. The restart from CTRL after lock
searched again to another code with no grant violation. The six sweep starts ended on codes 11 and 12
without a step up, and the one-code-up case stepped up once.

The bring-up code's cold start declared lock on code 11 28.9 µs after the restart, with vtune at
0.581 V. In its drift ramp it granted three steps (code 11 to 14) with lock held and vtune between
0.507 and 0.810 V. The failed search at 218.4 MHz ended in `cal_fail` on code 15 with vtune at
1.097 V, and the part stayed parked. The Verilator build takes about 0.4 CPU minutes and the four
cases under a second.

The model as first committed fired 622 assertions on vtune below 0 V during railed search trials
(`doc/failures/logic-model-vtune-rail.md`). With `tests/faults/search_decision_swapped.patch` applied
to a copy of the tree, the first cold start ends in `cal_fail` (testbench) and the bring-up run
reports `bringup_failures = 3`; those two runs were made on earlier trees and not repeated here.

## Synthesis

Yosys (`read_slang` of `rtl/*.sv`, `synth -top quadclock_ctrl`) maps the controller to 1390 generic
cells with 284 flip-flops, every one with an asynchronous reset, and no latches. `verilator
--lint-only -Wall` reports nothing.
