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
in Icarus, and prints `failures`, `model_errors`, `reset_unknowns` and `cpu_minutes`. An assertion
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
| Search one code up | Reference placed so that code 7 locks at 0.83 V: the search keeps code 7, steps up to 8 and locks |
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

## Verilator

The controller and the model also compile together under `verilator --binary --timing`. A 40 µs
cold start from a plain top level (no testbench checks) locked on code 8 with vtune at 0.737 V, as
in Icarus. The testbench itself runs in Icarus only, because Verilator 5.046 generates C++ for it
that does not compile.

## Results

These figures come from `python3 benches/logic.py`, which runs the RTL against the model with
`models/quadclock_typ.params` as committed, on a machine shared with other runs (load about 6 on
8 cores), so the CPU time is on the high side.

| Figure | Value | Limit |
|---|---|---|
| failures | 0 | at most 0 |
| model_errors (included in failures) | 0 | |
| reset_unknowns | 0 | at most 0 |
| cpu_minutes | 5.3 | |

All 127 checks of the testbench passed. The model as first committed fired 622 assertions on vtune
below 0 V during railed search trials (`doc/failures/logic-model-vtune-rail.md`). The run above used
the model with its pump held at the compliance limit, which fired none. In the drift ramp the model
moved vtune only from 0.723 to 0.741 V between −40 and 125 °C, so no request was raised and the ramp
exercised no grant. The reference ramp took three granted steps (code 8 to 11) with lock held and
vtune between 0.505 and 0.817 V. Lock was declared 3.8 to 3.9 µs after each search ended and after
each granted band step.

With `tests/faults/search_decision_swapped.patch` applied to a copy of the tree, the first cold
start ends in `cal_fail` on code 1 with vtune at 1.1 V, and the bench reports `failures = 20` when
the testbench stops, after 2.9 CPU minutes.

## Synthesis

Yosys (`read_slang` of `rtl/*.sv`, `synth -top quadclock_ctrl`) maps the controller to 1390 generic
cells with 284 flip-flops, every one with an asynchronous reset, and no latches. `verilator
--lint-only -Wall` reports nothing.
