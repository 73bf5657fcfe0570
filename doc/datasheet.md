# quadclock: 6.4 GHz quadrature clock for a DRAM PHY

quadclock turns a 200 MHz reference into four 6.4 GHz clock phases (0°, 90°, 180° and 270°) on IHP
SG13G2 at 1.2 V ± 5 % and -40 to 125 °C. You use the 0°/180° pair to launch write data and the
90°/270° pair to centre the read strobe. The IP is an integer-N charge-pump PLL (N = 32) whose
oscillator is a quadrature LC ring of four complementary Colpitts cells, with a SystemVerilog
controller that searches the band, declares lock and steps the band as the die heats or cools, only
when your memory controller grants the step.

## Block diagram

```
 ref_in ─┬─► pfd ─► cp ─► lf ─► vtune ─┬─► qvco: 4 × colpitts_cell, bank_ring, 4 coils
         │    ▲                         │     tank0/2 ─► cml_div2 ─► cml_div2_half ─► cml2cmos ─► tspc_div8 ─┐
         │    └──────── fb ◄────────────┼───────────────────────────────────────────────────────────────┘
         │                              └─► vtune_window ─► vt_lo, vt_mid, vt_hi ─┐
         └─► tspc_div2 ─► clk_ctl (100 MHz) ─► quadclock_ctrl ◄── lock_smp, clk_fbd ◄┘
 tank0/2 ─► cml_buffer ─► clk0_p/n     tank1/3 ─► cml_buffer ─► clk90_p/n, and the twin cml_div2
 bias ─► currents and references for every block
```

A tri-state phase-frequency detector and a 600 µA charge pump with a replica amplifier drive a
passive third-order filter of rppd and cap_cmim (about 3 MHz bandwidth). Each oscillator cell has a
MOS tuning varactor on `vtune` and a four-bit switched MIM bank. The tanks are coupled by a ring of
MOS varactors at a fixed bias and by a complementary coupling transconductor per cell, which is
not reciprocal, so the ring starts in +90° and holds it. An amplitude loop holds the tank swing at
0.35 to 0.45 V. The coils are outside the IP, as pi models with Q of 10 to 12.

## Ports

The analog top is `netlists/quadclock.spice` (subcircuit `quadclock`) and the controller is
`rtl/quadclock_ctrl.sv`. The two connect by the band, enable, comparator and clock lines below.

| Port | Direction | Description |
|---|---|---|
| `ref_in` | in | 200 MHz reference, CMOS levels |
| `clk0_p`, `clk0_n` | out | CML 0° and 180°, each into 150 fF to vss (the PHY load) |
| `clk90_p`, `clk90_n` | out | CML 90° and 270°, each into 150 fF to vss |
| `clk_ctl` | out | Reference divided by two (100 MHz), the controller's clock |
| `clk_fbd` | out | Feedback divided by two, counted by the lock detector |
| `band0`..`band3` | in | Band code from the controller; code 0 is the lowest frequency |
| `bias_en`, `en` | in | Bias enable, then oscillator and pump enable, from the sequencer |
| `vt_lo`, `vt_mid`, `vt_hi` | out | Tuning-voltage comparators at 0.35, 0.575 and 0.80 V, clocked by `clk_ctl` |
| `lock_smp` | out | Lock sampler: the detector's UP or DN captured about 1 ns after each reference edge, after the reset pulse has ended |
| `vdd`, `vss` | supply | 1.2 V ± 5 % |

| Controller port | Direction | Description |
|---|---|---|
| `clk_ctl`, `rst_n` | in | Controller clock and asynchronous reset, active low |
| `paddr[4:0]`, `psel`, `penable`, `pwrite`, `pwdata[31:0]` | in | APB3 |
| `prdata[31:0]`, `pready`, `pslverr` | out | APB3, no wait states |
| `step_grant` | in | Rising edge grants a pending band step |
| `step_req`, `step_up`, `step_busy` | out | Step request, its direction, and a granted step that is settling |
| `lock`, `irq` | out | Lock declared, and the interrupt |

## Operation

After reset the controller starts on its own: it raises `bias_en`, waits 10 µs for the bias,
raises `en`, searches the band MSB first (each bit decided by `vt_mid` after 3 µs of settling), and
declares lock when two successive 128-cycle count windows agree within one count, the last 64 lock
samples were clean and neither `vt_lo` nor `vt_hi` is set. If the search ends with `vt_lo` or
`vt_hi` set, it sets `cal_fail` and parks on that code.

While the part is locked, drift tracking watches `vt_lo` and `vt_hi`. When one has been set for 16
samples it raises `step_req` with `step_up`. You grant the step by a rising edge on `step_grant` or by
CTRL.grant, at a time when the PHY can take a phase hit. The code then moves by one, `step_busy`
stays high until lock is declared again, and loss of lock is ignored for 10 µs. A request at code 0
or 15 sets `range_end` instead.

The register map is in `doc/registers.md`, and the C bring-up code in `sw/` (`qc_cold_start`,
`qc_track`, `qc_cal_status`, `qc_park`, `qc_set_timing`) is described in the README. The bring-up
code is run in Verilator against the controller and the real-number model on cold start, a drift
ramp and a band search that cannot succeed.

| Register | Offset | Use |
|---|---|---|
| CTRL | 0x00 | enable, start, track_en, band_force, grant |
| STATUS | 0x04 | state, locked, cal_fail, lol, step_req, step_up, step_busy, range_end, comparators |
| BAND | 0x08 | present code, forced code |
| IRQ, IRQ_MASK | 0x0C, 0x10 | lock gained, lock lost, cal_fail, step done, range end |
| TIMING | 0x14 | search settle time, comparator debounce, count window |
| COUNT | 0x18 | feedback count of the last window |

## Performance

The figures below come from the sign-off run of commit 8f62182 (`.ci/run` in a clean clone), from
the bench named in the table, at the typical (tt, 1.2 V, 25 °C), slow (ss, 1.14 V, 125 °C) and
fast (ff, 1.26 V, -40 °C) corners. "Extracted" is a deck that holds Magic's extraction of the drawn
`bank_ring` with the other blocks as xschem schematics, "schematic" a deck without `bank_ring`, and
"model" the real-number model fitted at that corner. The jitter and spur are estimates from
simulated sensitivities and device noise, because ngspice has no periodic noise analysis.

| Parameter | Typical | Slow | Fast | Limit | Run | Source |
|---|---|---|---|---|---|---|
| Output frequency | 6.4 GHz | | | | | |
| Lowest and highest frequency over vtune 0.3 to 0.85 V (GHz) | 5.73, 6.76 | 5.57, 6.64 | 5.88, 6.85 | 6.24 to 6.56 covered | `blocks` | extracted |
| Least band overlap (steps) | 1.41 | 1.05 | 1.87 | at least 0.333 | `blocks` | extracted |
| Tank swing of band 8 at vtune 0.3, 0.575 and 0.85 V, settled (V) | 0.414 to 0.428 | 0.403 to 0.422 | 0.412 to 0.422 | 0.35 to 0.45 | `blocks` | extracted |
| Tank swing, preset band and the range's ends, settled (V) | 0.403 to 0.438 | 0.385 to 0.440 | 0.406 to 0.428 | 0.35 to 0.45 | `loop` | extracted |
| Quadrature error, worst spacing on both edges over the starts (deg) | 0.91 | 0.94 | 0.87 | at most 3 | `quadrature` | extracted |
| Quadrature error, worst of 16 mismatch samples, equal loads (deg) | 2.14 | | | at most 3 | `quadrature` | extracted |
| Quadrature error, worst of 16 mismatch samples, one pair's load 5 % heavier (deg) | 3.57 | | | at most 3 | `quadrature` | extracted |
| Loop bandwidth (MHz) | 2.94 to 3.46 | 2.84 to 3.12 | 2.81 to 3.68 | 2.2 to 4.1 | `blocks` | extracted |
| Least phase margin, with the detector's delay (deg) | 59.8 | 59.3 | 60.1 | at least 55 | `blocks` | extracted |
| Loop bandwidth, settled gain (MHz) | 2.93 to 3.42 | 2.84 to 3.12 | 2.88 to 3.59 | 2.2 to 4.1 | `loop` | extracted |
| Least phase margin, settled gain, with the detector's delay (deg) | 59.9 | 59.2 | 60.3 | at least 55 | `loop` | extracted |
| Integrated jitter, 10 kHz to 100 MHz (ps rms) | 0.168 | 0.191 | 0.161 | at most 1.5 | `blocks` | model estimate |
| Reference spur (dBc) | −79.4 | −82.8 | −78.8 | at most −40 | `blocks` | model estimate |
| Static phase error (ps) | 3.7 | 3.4 | 3.0 | at most 30 | `pump` | schematic |
| Static phase error, worst of 10 mismatch samples (ps) | 15.7 | 18.2 | | at most 30 | `pump` | schematic |
| Detector UP pulse at zero offset (ps) | 142.0 | 195.0 | 106.2 | 100 to 250 | `pump` | schematic |
| Static phase error change from 20 to 150 ps reference edges (ps) | 0.64 | 0.55 | 2.17 | at most 5 | `pump` | schematic |
| Error the loop settles to (ps) | 8.4 | 6.0 | 4.3 | | `loop` | schematic, settling run |
| Detector error in lock, last 20 cycles (ps) | 7.5 | 5.2 | 3.5 | at most 50 | `loop` | schematic, settling run |
| Overshoot past the settled error, 500 ps and 50 ps steps (%) | 14.7, 20.2 | 20.6, 23.3 | 13.3, 14.0 | at most 25 | `loop` | schematic, settling run |
| Count per reference cycle, pump correction sign | 32, correct | 32, correct | 32, correct | | `loop` | extracted, ten cycles |
| Drift run, -40 to 125 °C: vtune range (V), band steps | 0.581 to 0.648, 0 | 0.516 to 0.800, 1 | 0.582 to 0.599, 0 | 0.3 to 0.85, at most 1 | `blocks` | model |
| Relock after a band step (µs) | 3.80 | 3.80 | 3.80 | at most 10 | `blocks` | model |
| Model against transistors on a 500 ps step (%) | 12.8 | 16.4 | 10.9 | at most 20 | `loop` | model and schematic |
| Supply pushing (MHz/V) | 61.5 | 129.5 | 41.1 | at most 50 | `blocks` | extracted |
| Supply power in lock (mW) | 32.4 | 32.6 | 35.4 | at most 48 at typical | `loop` | extracted, ten cycles |
| Controller power, flow's default activity (mW) | 1.01 | | | at most 1.2 | `flow` | routed controller |
| Controller setup / hold slack, 5 % derate, worst corner (ns) | 1.83 / 0.03 | | | at least 0 | `flow` | routed controller |

The loop bandwidth and phase margin rows, settled gain or not, take the pump current as the
detector's gain. With its feedback 20 ps early and late the pump bench reads 1.3 to 1.5 times that
(cb65d7d, schematic, typical and slow), so the loop bandwidth in lock is higher than shown and the
phase margin lower. The reference spur, the error the loop settles to and the detector error in lock
come from decks without the DC current that the running oscillator draws from vtune, which the pump
supplies in lock. The model against transistors is read against the settling run (behavioural ring
and divider); against the whole transistor deck at typical the model read 26.4 % (`make loop-full`
on 83be9cd's benches).

The detector draws about 2.6 mA at typical (a deck of the detector and a pump at 0.575 V alone,
schematic), where the plan budgets 0.3 mA. With it and the pump's null amplifier the supply power in
lock grew by 3.5 mW against the detector of kit cells (28.9 mW at typical on 473d7c3).

The controller's testbench, the reset test and the C bring-up cases pass with no
failure and no unknown output after reset (`logic` bench, RTL and model).

## PHY load

Each output is specified into 150 fF to vss. Keep the loads of clk0 and clk90 matched within 2 %,
the match for which the quadrature rows are expected to hold (an estimate, below). Without mismatch a PHY load 5 % heavier on one pair costs 0.84 to 0.95° of
quadrature at the three corners, about 0.18° a percent. Under mismatch at typical the worst of 16
samples reads 2.14° with equal loads and 3.57° with one pair's load 5 % heavier, about 0.3° a percent
in the worst sample, which misses the 3° row (`quadrature` bench, extracted, the run above). The 2 %
match is an estimate from these two runs and was not run itself.

The output buffer alone (`make buffer` on 0aaaf08, schematic, bias from the bias cell, 150 fF per
output) has its pole at 12.6, 11.4 and 13.8 GHz at typical, slow and fast and at 11.4 GHz at ss,
1.14 V and -40 °C, and its tail drain stays at least 50 mV above saturation at all four.

## Limits not met

These are the rows that the sign-off run above does not meet, with the reason and what was tried.
Each is listed in `signoff/pending`, and the failure notes in `doc/failures/` give the attempts.

| Row | Figure | Limit | Reason |
|---|---|---|---|
| Quadrature under mismatch | 3.57° worst of 16 samples at typical with one pair's load 5 % heavier, six samples over 3° | at most 3° | The core PMOS's length draw sets the next cell's coupler current and the buffer input pair's offset moves the falling crossings. Seven recorded attempts fell short (`quadrature-mismatch-terms.md`). |
| Model's overshoot at slow | 7.2 points apart on the 500 ps step (20.6 % against the model's 13.2 %) | at most 5 points | Past the error the deck settles to, the transistor loop rings with less damping than the model at slow, and its 50 ps step overshoots more than its 500 ps step. The pump bench reads the detector's charge over ±20 ps of offset at 1.3 to 1.5 times what the pump current alone gives, which the model's constant-current pump leaves out (`model-step-agreement.md`). |
| Supply pushing | 61.5 MHz/V typical, 129.5 slow | at most 50 MHz/V | The tanks' DC level and the cells' junction capacitances follow the supply. A `vring` held against the supply adds 46 to 50 MHz/V, because the coupling varactors sit on the tanks' DC level, and an amplitude loop that holds the swing against the supply adds pushing, because a larger swing lowers the frequency (nine recorded attempts, `supply-pushing.md`). A regulated oscillator supply is the fix that is left. |

The crossing runs (`make crossings` on 5c287dc, outside CI, before the oscillator was fitted from settled runs) miss nine oscillator rows in the 6 to 10 ns window:
the swing at ss, 1.14 V and -40 °C (0.322 V) and at ff, 1.14 V and 125 °C (0.482 V), the loop
bandwidth with ss transistors and fast passives (up to 4.98 MHz) and the phase margin at ss and
-40 °C (51.5°). Read 36 to 40 ns after the start they miss twelve rows, among them a swing of
0.489 V at ff, 1.14 V and 125 °C and a least bandwidth of 1.59 MHz with ff transistors and slow
passives (`crossings.md`). The gates of the drawn bank's cells 1 and 3 run at 90° to those of cells
0 and 2, which no bench can see.

## Plots

Each plot is drawn by a committed script from the run named beside it.

| Plot | Script | Run |
|---|---|---|
| ![tuning](tuning_typ.png) | `benches/plots.py` | blocks bench at typical, sign-off run of 8f62182, short runs from settled runs of band 8, extracted bank_ring |
| ![lock](lock_typ.png) | `benches/plots.py` | loop bench's settling run at typical, sign-off run of 8f62182, schematic detector, pump and filter with the oscillator fitted from settled runs, run until settled |
| ![phase noise](phase_noise.png) | `benches/phase_noise_plot.py` | blocks bench at typical, sign-off run of 8f62182, model estimate |
| ![layout](bank_ring_layout.png) | `layout/plot.py` | `make layout`, the drawn bank_ring |
