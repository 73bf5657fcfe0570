# Quadrature clock IP for IHP SG13G2

This IP turns a 200 MHz reference into four 6.4 GHz clock phases (0°, 90°, 180° and 270°) for the
write-data launch and read-strobe centring of a DRAM PHY. It is an integer-N charge-pump PLL on
IHP SG13G2 at 1.2 V. A tri-state phase-frequency detector and a 600 µA charge pump with a replica
amplifier drive a passive third-order filter. The filter tunes a quadrature LC ring of four
single-ended complementary Colpitts cells, whose tanks are coupled by a ring of MOS varactors at a
fixed bias. Each cell also takes a complementary coupling current from the previous cell through
about 60° of lag. That coupling is not reciprocal, so the ring picks +90° and holds it, while the
split source nodes and a common-mode damper take the gain away from the antiphase and in-phase
modes. Tanks 0 and 2 feed the feedback divider (two CML divide-by-2 stages, a CML-to-CMOS converter
and a TSPC divide-by-8, so N = 32). Both tank pairs feed CML output buffers into the PHY load. A
SystemVerilog controller searches the band, declares lock and steps the band as the die drifts,
only in a window that the memory controller grants.

```
 ref_in ─┬─► pfd ─► cp ─► lf ─► vtune ─┬─► qvco: 4 × colpitts_cell, bank_ring, 4 coils
         │    ▲                         │     tank0/2 ─► cml_div2 ─► cml_div2_half ─► cml2cmos ─► tspc_div8 ─┐
         │    └──────── fb ◄────────────┼───────────────────────────────────────────────────────────────┘
         │                              └─► vtune_window ─► vt_lo, vt_mid, vt_hi ─┐
         └─► tspc_div2 ─► clk_ctl (100 MHz) ─► quadclock_ctrl ◄── lock_smp, clk_fbd ◄┘
 tank0/2 ─► cml_buffer ─► clk0_p/n     tank1/3 ─► cml_buffer ─► clk90_p/n, and the twin cml_div2
 bias ─► currents and references for every block
```

The analog blocks are transistor schematics, the controller is RTL with its own testbench, and the
real-number model `models/quadclock_model.sv` is fitted at each corner from the blocks bench. The
jitter and the reference spur are estimates from simulated sensitivities and device noise (see Jitter
and spur), and the drawn `bank_ring` is signed off on its own and simulated as its extraction in every bench
that holds it. `signoff/pending` lists every row of the specification that is not met or not built,
with its reason.

## Results

Figures from one `signoff run` of the whole configuration on commit 8f62182 (`.ci/run` in a clean
clone on 8 cores). "Extracted" means the deck holds Magic's extraction of the drawn `bank_ring`, with
each transistor's fingers and each bias resistor's middle bodies merged, and the other leaves as
xschem schematics. "Schematic" means a deck without `bank_ring`, and "model" the real-number model
fitted by the blocks bench at that corner. Every oscillator point comes from a 40 ns run of band 8 at
its tuning voltage and temperature, or from a short run started from that run's node means
(`doc/failures/vco-unsettled-fit.md`). The jitter and spur are estimates from simulated
sensitivities and device noise, not a noise simulation.

| Figure | Typical | Slow | Fast | Limit | Run | Source |
|---|---|---|---|---|---|---|
| Lowest frequency over 0.3 to 0.85 V (GHz) | 5.73 | 5.57 | 5.88 | at most 6.24 | `blocks` | extracted |
| Highest frequency over 0.3 to 0.85 V (GHz) | 6.76 | 6.64 | 6.85 | at least 6.56 | `blocks` | extracted |
| Least band overlap (steps) | 1.41 | 1.05 | 1.87 | at least 0.333 | `blocks` | extracted |
| Tank amplitude of band 8, least (V) | 0.414 | 0.403 | 0.412 | at least 0.35 (project) | `blocks` | extracted |
| Tank amplitude of band 8, largest (V) | 0.428 | 0.422 | 0.422 | at most 0.45 (project) | `blocks` | extracted |
| Swing ratio of end A to end B | 0.956 | 1.076 | 0.927 | 0.9 to 1.1 (project) | `blocks` | extracted |
| Spread of the four tank capacitances (fF) | 0.02 | 0.08 | 0.10 | at most 1 (project) | `blocks` | extracted |
| Antiphase excess gain over the wanted mode's | 0.19 | 0.06 | 0.26 | at most 0.4 (project) | `blocks` | extracted |
| Coupler current over the coil's loss current, band 8 at 0.575 V | 0.419 | 0.354 | 0.499 |  | `blocks` | extracted |
| Loop bandwidth, least (MHz) | 2.94 | 2.84 | 2.81 | at least 2.2 (project) | `blocks` | extracted |
| Loop bandwidth, largest (MHz) | 3.46 | 3.12 | 3.68 | at most 4.1 (project) | `blocks` | extracted |
| Phase margin with the detector's delay, least (deg) | 59.8 | 59.3 | 60.1 | at least 55 (project) | `blocks` | extracted |
| Pump current (µA) | 564 | 504 | 619 |  | `blocks` | schematic |
| Settled tank amplitude, least (V) | 0.403 | 0.385 | 0.406 | at least 0.35 (project) | `loop` | extracted |
| Settled tank amplitude, largest (V) | 0.438 | 0.440 | 0.428 | at most 0.45 (project) | `loop` | extracted |
| Settled swing ratio of end A to end B | 0.958 to 0.959 | 1.073 | 0.928 | 0.9 to 1.1 (project) | `loop` | extracted |
| Settled loop bandwidth, least (MHz) | 2.93 | 2.84 | 2.88 | at least 2.2 (project) | `loop` | extracted |
| Settled loop bandwidth, largest (MHz) | 3.42 | 3.12 | 3.59 | at most 4.1 (project) | `loop` | extracted |
| Settled phase margin with the detector's delay, least (deg) | 59.9 | 59.2 | 60.3 | at least 55 (project) | `loop` | extracted |
| Divider range over 1.15 times the oscillator's top (the search stops at 1.216) | 1.216 | 1.158 | 1.216 | at least 1 (project) | `divider` | extracted |
| Supply pushing, mid band at vtune 0.575 V, 50 mV step (MHz/V) | 61.5 | 129.5 | 41.1 | at most 50 (project) | `blocks` | extracted |
| Drift run, least vtune (V) | 0.581 | 0.516 | 0.582 | at least 0.3 | `blocks` | model |
| Drift run, largest vtune (V) | 0.648 | 0.800 | 0.599 | at most 0.85 | `blocks` | model |
| Drift run, band steps | 0 | 1 | 0 | at most 1 | `blocks` | model |
| Relock after a band step (µs) | 3.80 | 3.80 | 3.80 | at most 10 | `blocks` | model |
| Relock, model fitted from the preset band and its neighbours (µs) | 3.80 | 3.80 | 3.80 | at most 10 (project) | `relock` | model |
| Search at the overlap limit fails | 0 | 0 | 0 | 0 (project) | `blocks` | model |
| Integrated jitter, 10 kHz to 100 MHz (ps rms) | 0.168 | 0.191 | 0.161 | at most 1.5 | `blocks` | model estimate |
| Reference spur (dBc) | −79.4 | −82.8 | −78.8 | at most −40 | `blocks` | model estimate |
| Quadrature error, worst spacing on both edges over the starts (deg) | 0.91 | 0.94 | 0.87 | at most 3 | `quadrature` | extracted |
| Settling of the 30° late start (ns) | 1.45 | 1.49 | 1.42 | at most 20 (project) | `quadrature` | extracted |
| Static phase error (ps) | 3.7 | 3.4 | 3.0 | at most 30 | `pump` | schematic |
| Detector UP pulse at zero offset (ps) | 142.0 | 195.0 | 106.2 | 100 to 250 (project) | `pump` | schematic |
| Static phase error change from 20 to 150 ps reference edges (ps) | 0.64 | 0.55 | 2.17 | at most 5 (project) | `pump` | schematic |
| Dump node against the pump node, DC, largest over vtune (mV) | 0.53 | 0.71 | 1.28 | at most 2 (project) | `pump` | schematic |
| UP source's margin over Vdsat at vtune 0.85 V (mV) | 148 | 37 | 245 | | `pump` | schematic |
| Error the deck settles to, run started in lock (ps) | 8.4 | 6.0 | 4.3 | | `loop` | schematic, settling run |
| Detector error, last 20 reference cycles of the settled step run (ps) | 7.5 | 5.2 | 3.5 | at most 50 | `loop` | schematic, settling run |
| Time at which the step run has settled (µs) | 1.4 | 1.5 | 1.1 | | `loop` | schematic, settling run |
| Settling overshoot, 500 ps step, past zero (%) | 12.7 | 19.1 | 12.3 |  | `loop` | schematic, settling run |
| Settling overshoot, 500 ps step, past the settled error (%) | 14.7 | 20.6 | 13.3 | at most 25 (project) | `loop` | schematic, settling run |
| Settling overshoot, 50 ps step, past the settled error (%) | 20.2 | 23.3 | 14.0 | at most 25 (project) | `loop` | schematic, settling run |
| Departure from 32 cycles a reference cycle | 0 | 0 | 0 | 0 | `loop` | extracted, ten cycles |
| Pump charge has the correcting sign | 1 | 1 | 1 | 1 | `loop` | extracted, ten cycles |
| Supply power in lock (mW) | 32.4 | 32.6 | 35.4 | at most 48 at typical | `loop` | extracted, ten cycles |
| Model against transistors on a 500 ps step (%) | 12.8 | 16.4 | 10.9 | at most 20 | `loop` | model and schematic |
| Model's overshoot apart from the transistors' (points) | 1.0 | 7.2 | 2.2 | at most 5 (project) | `loop` | model and schematic |
| Failed checks of the controller's testbench (146 checks) | 0 | | | 0 | `logic` | RTL and model |
| Outputs unknown after reset | 0 | | | 0 | `logic` | RTL |
| Failed cases of the C bring-up code | 0 | | | 0 | `logic` | C, RTL and model in Verilator |
| Quadrature error, 16 mismatch samples at typical, equal loads and each pair 5 % heavier (deg) | worst 3.57 | | | at most 3 | `quadrature` | extracted |
| Quadrature error, the same samples with equal loads (deg) | worst 2.14 | | | | `quadrature` | extracted |
| Static phase error, 10 mismatch samples at typical (ps) | worst 15.7 | | | at most 30 | `pump` | schematic |
| Static phase error, 10 mismatch samples at slow (ps) | | worst 18.2 | | at most 30 (project) | `pump` | schematic |
| Setup slack at the flow's slow / fast corner, 5 % derate (ns) | 1.83 / 3.00 | | | at least 0 | `flow` | routed controller |
| Hold slack at the flow's slow / fast corner, 5 % derate (ns) | 0.37 / 0.03 | | | at least 0 | `flow` | routed controller |
| Violations left by the router | 0 | | | 0 | `flow` | routed controller |
| Controller power, larger of slow and fast (mW) | 1.01 | | | at most 1.2 (project) | `flow` | routed controller |

The loop bandwidth and phase margin rows, settled or not, take the pump current as the detector's
gain. With its feedback 20 ps early and late the pump bench reads 1.3 to 1.5 times that (cb65d7d,
schematic, typical and slow), so the loop bandwidth in lock is higher than shown and the phase
margin lower. The reference spur, the error the deck settles to and the detector error of the
settled step run come from decks without the DC current that the running oscillator draws from
vtune, which the pump supplies in lock. The model against transistors is read against the settling
run (behavioural ring and divider); against the whole transistor deck at typical the model read 26.4
% (`make loop-full` on 83be9cd's benches, below).

The worst quadrature start at every corner is one of the two loads starts, in which one pair's PHY
load is 5 % heavier than the other's. The blocks bench's amplitude rows read the three settled runs
of band 8, and the loop bench reads the preset band at its three points and the range's ends
(band 0 at 0.3 V, band 15 at 0.85 V), each from its own 40 ns run. Both overshoot rows read past the
error that the deck settles to, which a second run of the deck, started in lock, reads over its last
20 edges.

Rows not met are in `signoff/pending` with their reasons and recorded attempts. In short: read on
both edges with the loads starts, six of the 16 quadrature mismatch samples at typical miss 3° (worst
3.57°), the model's overshoot lies about 7 points under the transistors' at slow, and the supply
pushing is over its row at typical and slow. The row on the model's gain against settled runs is not built, because the quadratic
through three settled runs overstates the ring's local gain at 0.3 and 0.85 V by 33 to 50 %, which
the bandwidth and margin rows also use (`model_gain_error` and `loop_gain_local` in the pending list).
The detector is drawn in transistors, and the earlier forms are named with the commit that holds
them in `doc/failures/pfd-transistor-detector.md`. The crossing runs outside CI miss nine rows in the window and
twelve settled (the Crossings section below), and the gates of `bank_ring`'s cells 1 and 3 run at
90° to those of cells 0 and 2. The user's document, with the ports, the start-up sequence and these results, is `doc/datasheet.md`.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45, xschem, Magic, Icarus
Verilog, Verilator, GNU make, Python 3 with the packages in `requirements.txt`, and `signoff`, the
project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off;
`SIGNOFF OPEN` means that every failing item is on the pending list.

Run the loop's settling run at the typical corner (the main job): the detector, pump, filter and bias
on transistors with the oscillator and divider behavioural, preset on the band and tuning voltage that
the committed typical fit (`models/quadclock_typ.params`, written by `make model-params`) gives by the
band search's rule, started 500 ps from lock. It prints the settled error, `lock_error_ps` and the overshoot:

```
make all && make lock
```

On 8f62182 `make lock` took 8.8 CPU minutes and 8.9 minutes wall after `make all`, alone on the
8-core machine of the CPU table. Nearly all of it is the settling deck at a 15 ps step: the 500 ps
step run until it has settled (1.4 µs at typical) and the 0.25 µs run started in lock that reads the
settled error (`doc/failures/loop-settle-tail.md`, `doc/failures/loop-settle-step-accuracy.md`).

The whole loop bench at one corner (23.2 CPU minutes at typical in the run above) is
`signoff sim signoff/quadclock.toml loop --corner typ`.

Run the controller's testbench around the model, and the tests of the measurement code:

```
make logic
make test
```

`make all` netlists the leaf schematics with xschem into `build/xschem/`, writes the typical
corner's header for runs outside `signoff`, lints the controller and draws `bank_ring` into
`build/gds/` with Magic and the `klayout` package from `requirements.txt`. `.ci/run` installs the tools
and Python packages, builds everything, runs the tests and then `signoff run` on each configuration
in `signoff/`, and prints each bench's CPU minutes and `signoff/pending`.

## Benches

| Bench | What it runs | Main figures |
|---|---|---|
| `blocks` | the oscillator alone (every band at vtune 0.3, 0.575 and 0.85 V, each a short run from a 40 ns run of band 8 at that voltage, the mid band in two cold runs with the supply 50 mV up in one, amplitude, swing of both coil ends, growth of the antiphase mode, tank capacitances), the loop gain from the measured gain, pump current and filter impedance, the model's fit and runs, and the jitter and spur estimate | `f_low_ghz`, `f_high_ghz`, `band_overlap`, `pushing_mhz_per_v`, `tank_amplitude_min_v`, `antiphase_gain_ratio`, `phase_margin_min_deg`, `drift_vtune_min_v`, `relock_us`, `jitter_rms_ps`, `spur_dbc` |
| `loop` | the preset band chosen by the band search's rule from short runs, then settled at vtune 0.3, 0.575 and 0.85 V with the two ends of the range (band 0 at 0.3 V, band 15 at 0.85 V), 40 ns each and read from 36 ns, with the loop gain from that gain; the settling run from that fit at a largest step of 15 ps, run until its error is within 1 ps of the error that a 0.25 µs run started in lock reads, a third settling run of 0.3 µs from a 50 ps step, ten reference cycles on transistors alone, and the model on the 500 ps step | `settled_error_ps`, `lock_error_ps`, `settle_overshoot_settled_pct`, `settle_overshoot_small_pct`, `count_error`, `correction_sign`, `power_mw`, `model_error_pct`, `tank_amplitude_max_v`, `swing_ratio_min`, `loop_bandwidth_max_mhz`, `phase_margin_min_deg` |
| `quadrature` | oscillator, both first divider stages, both buffers and the PHY load from six starts, two +90° starts with one pair's PHY load 5 % heavier, and the supply start at band 0 with vtune 0.3 V and band 15 with 0.85 V; the four spacings on both edges and each pair's duty cycle | `error_deg`, `settle_ns` |
| `relock` | the preset band and its neighbours from short runs off a 40 ns run of band 8, the filter and pump as simulated, and the model's relock after a granted band step, with every other band moved from them by the measured step | `relock_us` |
| `divider` | the oscillator's top (band 15, vtune at vdd) and the divider chain from 1.15 times it upward | `divider_range_ratio` |
| `pump` | detector, pump and filter with the pump node held at 0.3, 0.575 and 0.85 V, the dump follower's DC offset and the UP source's margin over Vdsat | `static_phase_error_ps`, `pulse_width_ps`, `ref_edge_shift_ps`, `dump_offset_mv` |
| `logic` | the controller's testbench around the model in Icarus, and the reset test | `failures`, `reset_unknowns` |
| `flow` | the controller through the kit's stock OpenROAD flow, then timing of the routed block at the slow and fast corners with a 5 % derate | `setup_slack_slow_ns`, `hold_slack_fast_ns`, `route_violations`, `logic_power_mw` |

Three faults are planted by `signoff` in a copy of the project: the replica amplifier's inputs
swapped (`pump`), the filter's R1 drawn with width and length swapped (the model's `relock_preset`
row in `relock`), and the band search's decision inverted (`logic`).

### CPU minutes

Each bench prints its own CPU minutes, and `.ci/run` prints the table below, the whole run's wall
time and a reference run: the pump bench at typical alone before the sign-off, one ngspice on an
otherwise quiet machine. Compare that run on your machine with the one here to scale the table.

The table is from the sign-off run on 8f62182 (`.ci/run` in a clean clone with an empty HOME, on 8
otherwise quiet cores). The whole run took 42 minutes wall: about 2 minutes to install, build and
test, a minute for `signoff/bank_ring.toml` and 40 minutes for `signoff/quadclock.toml`, of which the
three faults took 7. The reference run read 0.7 CPU minutes; the pump bench now holds the null
amplifier and the transistor detector, so it weighs a little more than the 0.6 of the earlier table's
run. The bench runs add up to 194.1 CPU minutes, and with the faults, the build, the tests and
`bank_ring` the run used 214.4 CPU minutes, so neither the 35 minutes nor the 200 CPU minutes is met.

| Bench | Run | CPU minutes | Budget a corner |
|---|---|---|---|
| blocks | fast | 17.3 | 18 |
| blocks | slow | 17.0 | 18 |
| blocks | typ | 18.5 | 18 |
| divider | fast | 1.3 | 1 |
| divider | slow | 1.1 | 1 |
| divider | typ | 1.2 | 1 |
| flow | typ | 6.3 | 6 |
| logic | typ | 3.8 | 3 |
| loop | fast | 22.5 | 16 |
| loop | slow | 23.9 | 16 |
| loop | typ | 23.2 | 16 |
| pump | fast | 0.8 | 1 |
| pump | slow | 0.7 | 1 |
| pump | typ | 0.8 | 1 |
| pump | samples | 20 samples, largest 0.3, sum 5.3 | 4 in all |
| quadrature | fast | 5.2 | 8 |
| quadrature | slow | 5.7 | 8 |
| quadrature | typ | 5.3 | 8 |
| quadrature | samples | 16 samples, largest 1.8, sum 25.6 | 40 in all |
| relock | fast | 2.9 | 3 |
| relock | slow | 2.8 | 3 |
| relock | typ | 2.9 | 3 |

The loop bench is the longest chain. `signoff` starts the benches in the order of their first row,
so the loop bench starts about 9 minutes in, after the blocks and quadrature runs, and ends about
33 minutes in. Against the earlier table it grew by 4 to 5 CPU minutes a corner, because its 500 ps
step now runs until it has settled (1.1 to 1.5 µs instead of 0.7 µs) and a run started in lock reads
the settled error (`doc/failures/loop-settle-tail.md`); the 50 ps step was cut from 0.5 to 0.3 µs.
The loop bench, the blocks bench at typical, the logic bench, the flow, the divider and the pump
samples read over their budgets. Every time-out is at least four times its bench's CPU minutes in
this run.

`make pump-samples` runs the pump bench on mismatch samples 1 to 30 at typical and slow, two at a
time, into `build/pump_samples/table.md`, and prints each corner's worst, mean and standard deviation.
On c279533 (the transistor detector and the pump with its null amplifier, schematic, three at a time,
19.7 CPU minutes) the worst of 30 was 15.7 ps at typical and 18.2 ps at slow, none over 30 ps, with
a standard deviation of 6.1 and 8.1 ps (`doc/failures/pfd-transistor-detector.md`).
`make quadrature-samples` was run on samples 3, 6, 7 and 11 only (64.1 CPU minutes): the worst was
2.72° at typical with the other starts, 3.64° at slow and 3.55° at fast
(`doc/failures/quadrature-loads-mismatch.md`).

## Crossings

The configured corners pair slow transistors with a hot die and fast transistors with a cold one,
each with its own passives and supply. The crossings take the other pairings that the
specification's range of 1.14 to 1.26 V and -40 to 125 °C allows, and `make crossings` runs each
block's shortest bench once at each of them, outside CI. `benches/crossings.py` writes each
crossing's header from the kit's corner libraries as `make dev` does, puts the extracted
`bank_ring` in place of its schematic and sets the variables that `signoff` sets for a bench
command, so the benches run unchanged. It runs two benches at a time (`CROSSINGS_JOBS`), writes
each run's log to `build/crossings/CROSSING/BENCH/command.log` and the tables to
`build/crossings/crossings.md`. A whole run takes about 85 CPU minutes.

| Crossing | Transistors | Supply (V) | Temperature (°C) | res, cap | coil_q | Benches |
|---|---|---|---|---|---|---|
| `ss_cold` | ss | 1.14 | -40 | wcs | 10 | all |
| `ff_hot` | ff | 1.14 | 125 | bcs | 12 | all |
| `ff_slow_passives` | ff | 1.2 | 25 | wcs | 10 | all |
| `ss_fast_passives` | ss | 1.2 | 25 | bcs | 12 | all |
| `ff_slow_passives_q12` | ff | 1.2 | 25 | wcs | 12 | oscillator, settled, divider, quadrature |
| `ss_fast_passives_q10` | ss | 1.2 | 25 | bcs | 10 | oscillator, settled, divider, quadrature |

The last two crossings put the coil's Q at the other end. The pump and the `misc` decks hold no
coil, so they are not run again there. The HBT section follows the transistors, and no cell holds
an HBT.

| Bench | What it runs | Rows |
|---|---|---|
| `pump` | the pump bench | `static_phase_error` |
| `oscillator` | the oscillator deck of the blocks bench from band 8 toward the preset band at vtune 0.3, 0.575 and 0.85 V (at most six bands), bands 0, 1, 14 and 15 at 0.3 and 0.85 V, the two small starts of the antiphase test, and the loop gain of the preset band | `range_low`, `range_high`, `band_overlap` (adjacent bands among those run), the amplitude and swing ratio rows over every run, `antiphase_gain`, the bandwidth and phase margin rows |
| `settled` | `characterise.py settled`, the loop bench's settled runs alone: the preset band at 0.3, 0.575 and 0.85 V and bands 0 and 15 at the ends of the range, read 36 to 40 ns after the start, and the loop gain from that gain | the settled swing, swing ratio, bandwidth and phase margin rows |
| `divider` | the blocks bench's divider range search | `divider_range` |
| `quadrature` | the supply-ramp start at band 8 and vtune 0.575 V, band 0 and 0.3 V, band 15 and 0.85 V | `quadrature` |
| `misc` | the buffer and window decks of `benches/misc.py` | each trip point within 15 mV of 0.35, 0.575 and 0.80 V (the comparators' offset budget), and the buffer's differential output at least 350 mV peak to peak, the quadrature bench's floor of half its 0.35 V input |

The rows are read from `signoff/quadclock.limits.toml` and `signoff/quadclock.toml`, leaving out
the rows of mismatch samples, stretch goals and a single corner. The window and buffer rows are
the project's own and are given in `benches/crossings.py`.

The results below are from one `make crossings` on commit 5c287dc, 85.2 CPU minutes in all (24 in
the oscillator runs, 34 in the settled runs, 17 in the quadrature starts). Every oscillator, settled,
divider and quadrature run holds the extracted `bank_ring`, and the pump and `misc` decks are
schematic. The rows marked settled are the `settled` bench's, read 36 to 40 ns after the start. A
blank cell was not run.

| Figure | ss_cold | ff_hot | ff_slow_passives | ss_fast_passives | ff_slow_passives_q12 | ss_fast_passives_q10 | Limit |
|---|---|---|---|---|---|---|---|
| `static_phase_error_ps` | 8.341 | 17.65 | 2.191 | 7.668 |  |  | at most 30 ps |
| `f_low_ghz` | 5.557 | 5.88 | 5.551 | 5.899 | 5.555 | 5.896 | at most 6.24 GHz |
| `f_high_ghz` | 6.671 | 6.8 | 6.645 | 6.858 | 6.65 | 6.858 | at least 6.56 GHz |
| `band_overlap` | 1.447 | 1.562 | 1.241 | 1.619 | 1.248 | 1.666 | at least 0.333 |
| `swing_ratio_min` | 0.9709 | 1.111 | 0.9556 | 0.9787 | 0.9474 | 0.9887 | at least 0.9 |
| `swing_ratio_max` | 0.9741 | 1.113 (missed) | 0.9568 | 0.9793 | 0.9491 | 0.9893 | at most 1.1 |
| `tank_amplitude_min_v` | 0.3222 (missed) | 0.4528 | 0.3525 | 0.4048 | 0.3642 | 0.3922 | at least 0.35 V |
| `tank_amplitude_max_v` | 0.3439 | 0.4816 (missed) | 0.379 | 0.4298 | 0.3852 | 0.4205 | at most 0.45 V |
| `antiphase_gain_ratio` | 0.04911 | 0.2334 | 0.178 | 0.1697 | 0.2378 | 0.1055 | at most 0.4 |
| `loop_bandwidth_min_mhz` | 3.556 | 2.337 | 2.236 | 2.353 | 2.388 | 2.433 | at least 2.2 MHz |
| `loop_bandwidth_max_mhz` | 4.92 (missed) | 3.008 | 3.838 | 4.945 (missed) | 3.735 | 4.983 (missed) | at most 4.1 MHz |
| `phase_margin_min_deg` | 51.46 (missed) | 58.77 | 54.23 (missed) | 56.74 | 54.69 (missed) | 56.64 | at least 55 deg |
| `tank_amplitude_min_v`, settled | 0.3174 (missed) | 0.4612 | 0.376 | 0.4323 | 0.3924 | 0.4146 | at least 0.35 V |
| `tank_amplitude_max_v`, settled | 0.3591 | 0.4893 (missed) | 0.411 | 0.4662 (missed) | 0.4243 | 0.4511 (missed) | at most 0.45 V |
| `swing_ratio_min`, settled | 0.9602 | 1.105 | 0.9473 | 0.9791 | 0.9398 | 0.9867 | at least 0.9 |
| `swing_ratio_max`, settled | 0.9603 | 1.105 (missed) | 0.9474 | 0.9791 | 0.9399 | 0.9868 | at most 1.1 |
| `loop_bandwidth_min_mhz`, settled | 3.767 | 2.06 (missed) | 1.591 (missed) | 3.38 | 1.692 (missed) | 3.425 | at least 2.2 MHz |
| `loop_bandwidth_max_mhz`, settled | 4.576 (missed) | 3.083 | 3.8 | 4.016 | 3.654 | 4.133 (missed) | at most 4.1 MHz |
| `phase_margin_min_deg`, settled | 49.54 (missed) | 58.68 | 54.4 (missed) | 57.77 | 55.04 | 57.68 | at least 55 deg |
| `error_deg` | 0.004796 | 0.008418 | 0.001283 | 0.01075 | 0.001183 | 0.0105 | at most 3 deg |
| `trip_lo_v` | 0.3514 | 0.3503 | 0.3503 | 0.3503 |  |  | 0.335 to 0.365 V |
| `trip_mid_v` | 0.5763 | 0.5763 | 0.5753 | 0.5763 |  |  | 0.56 to 0.59 V |
| `trip_hi_v` | 0.8013 | 0.8013 | 0.8013 | 0.8013 |  |  | 0.785 to 0.815 V |
| `buf_diff_pp_mv` | 412.1 | 540.5 | 556.2 | 470.2 |  |  | at least 350 mV |

| Crossing | `pump` | `oscillator` | `settled` | `divider` | `quadrature` | `misc` | CPU minutes |
|---|---|---|---|---|---|---|---|
| `ss_cold` | 0.2 | 4.7 | 6.2 | 1.0 | 2.8 | 1.0 | 15.8 |
| `ff_hot` | 0.2 | 3.3 | 4.9 | 1.0 | 2.9 | 0.9 | 13.1 |
| `ff_slow_passives` | 0.2 | 4.8 | 6.4 | 0.9 | 2.9 | 0.9 | 16.1 |
| `ss_fast_passives` | 0.3 | 3.3 | 4.9 | 1.0 | 2.8 | 0.9 | 13.1 |
| `ff_slow_passives_q12` |  | 4.8 | 6.5 | 0.9 | 3.0 |  | 15.2 |
| `ss_fast_passives_q10` |  | 3.1 | 4.9 | 1.0 | 2.8 |  | 11.8 |

Nine rows of the oscillator bench and twelve of the settled bench are missed, and every crossing
misses at least one (`doc/failures/crossings.md`). The swing leaves its window at low supply and
either end of the temperature range, and with ss transistors and fast passives once settled. The
bandwidth or margin leaves its window where the transistors and the passives sit at opposite
corners, and once settled the least bandwidth also falls under its row with ff transistors and slow
passives and at ff and 125 °C, because the settled gain falls over vtune. The circuits are as they
were, and `crossings` in `signoff/pending` lists the misses until a fix is chosen. The crossings do
not run the loop bench, the model's drift and relock runs, the tank capacitance, the mismatch
samples, the quadrature bench's other starts or the bias deck.

## Bias

The bias cell (`cells/bias.sch`) is a constant-gm core with a mirror output for every block. Three of
its outputs do not follow the core. The varactors' gate bias `vvar` is held at 1.76 times a
reference of two stacked NMOS diodes by an amplifier and a PMOS pass device, which gives 1.05 V at
typical, 1.07 V at slow and 1.01 V at fast. That keeps each corner's tuning gain inside the loop
bandwidth window over 0.3 to 0.85 V with the swing held flat by the amplitude loop. A 60 µA bleed keeps
the pass device conducting, so that the regulator can also pull `vvar` down when the starting ring
pushes charge into it. The pump's reference is the same diode reference across an rppd
resistor, forced by a second amplifier, so the pump current times the filter's R1 holds over corners
and the loop bandwidth with it (`doc/failures/loop-gain-slow.md`). The oscillator tails get three
times their running current from the core, and `amp_detector` takes back from `vtail` whatever the
tanks' swing does not need (`doc/failures/vco-amplitude.md`). `vring` still comes from a divider on
the supply. The coupling varactors that it biases sit on the tanks' DC level, which follows the
supply, so a `vring` held against the supply would add 46 to 50 MHz/V of pushing
(`doc/failures/supply-pushing.md`).

## How the loop is judged

The loop bench chooses the band whose lock point lies nearest 0.575 V at its corner, the rule of the
band search. The settling run starts the loop in that band with the tuning voltage preset to the lock
point and a 500 ps reference phase error. The detector, pump, filter and bias are transistors. The
oscillator and divider are behavioural: a phase integrator driven by a quadratic fit of the band's
tuning curve through 40 ns runs of that band at 0.3, 0.575 and 0.85 V at the same corner, with the
varactor load on vtune measured at the lock point with the bias cell's own `vvar`, and a 200 MHz output
through a kit buffer. The band is chosen from short runs started from the node means of a 40 ns run of
band 8 at 0.575 V, because a ring read within 10 ns of a cold start is still 0.3 % slow and tilts the
gain the wrong way over vtune (`doc/failures/vco-unsettled-fit.md`). The run stops at 0.7 µs while a
second run of the same deck, started in lock with its first edge within 2 ps, reads the error that the
deck settles to over the last 20 of its 50 edges (`settled_error_ps`, with their change
`settled_change_ps`). The step run then goes on in stretches of 0.1 µs until the mean of its last 20
edges is within 1 ps of that error, at most 2 µs, and prints where it stopped and its own change over
the last 20 edges (`doc/failures/loop-settle-tail.md`). A third run takes a 50 ps step for 0.3 µs.
Every run uses a largest step of 15 ps, within half a point of 5 and 10 ps runs
(`doc/failures/loop-settle-step-accuracy.md`). `lock_error_ps` is the largest detector error over the
last 20 reference cycles of the settled step run, and both overshoot rows read past the settled error
(`doc/lock_typ.png`, drawn by `benches/plots.py` from the loop bench's settling run at typical in the
run of the results above; `doc/tuning_typ.png` is the blocks bench's tuning sweep at typical in the same run). The model runs the same step, and `model_error_pct` is the largest difference of the two phase errors as a share of the
step. The model's detector takes the static phase error that the pump bench's deck reads at 0.3, 0.575
and 0.85 V at the same corner, so the model settles where that deck puts the loop. The dump follower must hold the dump node to the pump node while one-sided pumping draws 600 µA from
it, because the current sources' drain nodes carry any difference into the filter at each switching
edge. It has 32 units for that reason (`doc/failures/model-step-agreement.md`), and a slow null
amplifier beside it holds its DC offset within 2 mV (`dump_offset`, `doc/failures/pump-dump-offset.md`).
`make settle-both SETTLE_CORNER=CORNER` runs the 500 ps step as a lag and as a lead from the same
preset. On e30d005 the lag overshot 14.7 % at typical and 20.6 % at slow and the lead 8.7 % and
12.3 %, so the deck still answers the two directions unevenly, where the model does not.

The ten reference cycles run the whole transistor deck (`netlists/quadclock.spice`), its ring started
from the same node means. A short run of the same deck finds the divider's first output edge, which a reference edge then meets with no error.
The bench times its reference buffer on a probe that drives a detector's reference input and the
reference divider, the loads that `ref_in` drives inside the IP, so the lead is set and read at the
detector's pins.
The run itself stops after the second feedback edge, checks it against the grid that the first
predicts and the ring's frequency against the preset, and resumes in the same ngspice session, or
starts again with the tuning voltage corrected. The ten counted cycles start 100 ps ahead of the
grid, and the count is taken between the feedback edges that meet the reference edges. The eleventh
reference edge arrives 300 ps late, so the pump's charge on the filter is read once after a lead and
once after a lag, and `correction_sign` is 1 only when the two have opposite, correcting signs. Power
is the mean supply power over the five counted cycles before the late edge.

The whole transistor deck runs at about 2.1 CPU seconds a simulated nanosecond at typical with the
varactors at rfmode=0 (`doc/failures/vco-rfmode.md`; the ten-cycle run of the loop bench on commit
d6692fa took 139 s for 66.6 ns, and about 4.8 s a nanosecond on a fully loaded machine). A settling
run of 0.8 µs on the whole deck would take about 30 CPU minutes a corner, three times the loop bench,
and CI uses the two-run form. `make loop-full` (with `SIGNOFF_CORNER` for the other corners, after
`python3 benches/spice.py dev-header CORNER`) runs the whole deck for 0.8 µs from the 500 ps error,
its ring started from the settled state. It was run once at each corner on 7db9ca1's benches, three
at a time on 8 cores, with the overshoot and the model's agreement read afterwards from its waveform
by the code that bcd9152 adds to it:

| Figure | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| Detector error, last 20 reference cycles (ps) | 10.3 | 11.3 | 7.7 | at most 50 |
| Overshoot on the 500 ps step (%) | 37.0 | 51.1 | 32.3 | |
| Model against the whole deck (%) | 28.5 | 37.7 | 19.8 | at most 20 |
| CPU minutes of the whole-deck run | 57.1 | 59.1 | 56.6 | |

Those settling runs were read at a 20 ps step, where they had not converged
(`doc/failures/loop-settle-step-accuracy.md`), so the comparison between the two forms in that run
does not hold. With the re-centred filter (R1 4.1 kOhm, C1 67 pF, C2 2.0 pF), `make loop-full` was run
again at typical only, on commit 83be9cd's benches with the probe buffer of the ten-cycle deck still
unloaded, alone beside other runs on the machine: the detector error over the last 20 cycles read
10.7 ps, the overshoot 25.7 %, the model against the whole deck 26.4 %, in 47.3 CPU minutes for
706 ns. The settling run of the same filter at typical overshoots 14.8 % past zero, so the whole deck
still overshoots about 11 points more than the two-run form, and the model misses it. The two forms
differ in the divider and the ring, which run on transistors in the whole deck; which of them adds
the overshoot was not run. The slow and fast corners were not run again with this filter.

## Jitter and spur

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter and
the reference spur are estimates. `models/jitter.py` forms them with numpy from simulated
sensitivities and device noise, and every figure it prints is labelled as an estimate. The blocks
bench runs it at the end of each corner through `benches/noise.py`, in about 2 CPU minutes
(`jitter_cpu_minutes`).

The oscillator's sensitivity comes from charge kicks into the preset band's ring at its lock point.
Four runs of the oscillator deck start alike: one is left alone, and each of the others takes 20
kicks of 20 fC into one node of cell 0 (`tank0`, its end B and the shared source node `s02`). The
kicks start at 2.5 ns and follow each other by three periods and a twentieth, placed on the
unkicked run's own crossings, so the 20 kicks cover one period. A kick's phase step is the mean
shift of all four tanks' rising crossings against the unkicked run, read from 0.28 ns after the kick
until the next one. Taking the mean over the four tanks removes the part of the kick that only moves
the ring's relative phases, which the coupling pulls back. The steps give each node's impulse
sensitivity function (ISF) over the cycle, and the bench prints its Γ_rms and Γ_dc against the
charge swing of a tank end.

Every transistor of the cell whose channel touches one of those nodes (`XMP`, `XMPC`, `XMN`, `XMNC`
and the tail `XMT`) is then run alone in `.noise` with its terminals held at each of 20 bias points
over one period of the unkicked run. A device moves charge from its drain node to its source node,
so its sensitivity is the difference of the two nodes' ISFs. Its white drain noise enters through
the cycle's mean of h²S, and its flicker noise through the square of the cycle's mean of h√S
(Hajimiri and Lee's Γ_dc term). The coil's series loss adds 4kTr/(ωL)² across its two ends. Each
source counts four times, once for each cell.

The loop shapes the free-running phase noise with its own transfer functions. These use R1, C1, C2
and R3 from the filter netlist, C3 with the varactors' measured load, the pump current at 0.575 V,
the oscillator gain at the lock point and N = 32. The other sources are listed below.

| Source | Noise | Reaches the output |
|---|---|---|
| Reference | a stated floor of −150 dBc/Hz at 200 MHz | N·G/(1+G) |
| Divider | the same floor, assumed and not simulated | N·G/(1+G) |
| Pump | `.noise` of the pump with UP and DN both on into 0.575 V, times the detector pulse's share of the reference period for white noise and its square for flicker | 2π/I_cp · N·G/(1+G) |
| R1, R3 | thermal noise of each filter resistor at the corner temperature | to vtune through the filter, then K/f · 1/(1+G) |
| Oscillator | the ISF estimate above | 1/(1+G) |

`jitter_rms_ps` is the total integrated from 10 kHz to 100 MHz, and `jitter_share_*_pct` gives each
source's share of the variance. Note that the estimate leaves out the noise on the oscillator's bias
lines (`vtail`, `vbn`, `vvar` and `vring`), the bank switches, the varactor gate resistors, the
amplitude detector and the divider's own devices. The kicks also come before the amplitude loop has
settled, as in the tuning sweep.

The spur comes from the pump bench's deck, which the blocks bench already runs for the model. The
pump current held at each vtune in the early and late cycles is weighted so that the net charge
cancels, as it does in lock. Its 200 MHz component through the filter's transimpedance gives the
ripple amplitude A on vtune. Narrowband FM then gives each sideband β/2 with β = K·A/f_ref, and
`spur_dbc` is the largest of the three vtune points, each with the preset band's gain at that
point. The deck runs without the DC current that the running oscillator draws from vtune, which the
pump supplies in lock.

| Figure | Typical | Slow | Fast | Limit | Run |
|---|---|---|---|---|---|
| Integrated jitter, 10 kHz to 100 MHz (ps rms) | 0.168 | 0.191 | 0.161 | at most 1.5 | `blocks`, model estimate, extracted ring |
| Reference spur (dBc) | −79.4 | −82.8 | −78.8 | at most −40 (stretch −45) | `blocks`, model estimate, schematic pump, extracted ring's gain |
| Free-running phase noise at 1 MHz (dBc/Hz) | −112.0 | −109.3 | −112.1 | | `blocks`, model estimate, extracted ring |
| Preset band, lock point (V), gain at 0.575 V (MHz/V) | 11, 0.581, 299 | 13, 0.558, 288 | 9, 0.583, 306 | | `blocks`, extracted ring |
| Shares of the jitter variance: pump, reference, divider, oscillator, R1, R3 (%) | 16, 31, 31, 13, 6, 4 | 23, 23, 23, 21, 7, 4 | 11, 34, 34, 12, 5, 3 | | `blocks`, model estimate |

The figures come from the sign-off run on 8f62182. The stated floors of the reference and divider carry
most of the jitter, because the loop's 3 to 4 MHz bandwidth holds the oscillator's share near a
tenth to a fifth. The pump's share is largest at slow, where its detector pulse is longest; the
transistor detector's pulse of 106 to 195 ps halved it against the earlier detector of kit cells.

![phase noise](doc/phase_noise.png)

`python3 benches/phase_noise_plot.py build/signoff/quadclock` draws the picture above from the phase
noise table that the typical run writes.

## Quadrature

Each cell takes a complementary coupling current from the cell before it: a PMOS into end A driven
from the previous end B, and an NMOS out of end B driven from the previous end A, each through about
60° of lag. The coupling is not reciprocal, so +90° grows and −90° decays at small signal. The NMOS
sources of cells 0 and 2 share one node and those of cells 1 and 3 another, so each node is a virtual
ground for its own pair only, and a common-mode damper in `bank_ring` takes the gain from the in-phase
mode. The antiphase mode decays (`antiphase_gain_ratio` is negative at every corner).

The quadrature bench reads four spacings from the zero crossings of the differential outputs, I
rising to Q rising (clk0_p to clk90_p), Q rising to I falling, I falling to Q falling and Q falling
to I rising, and the duty cycle of each pair. `error_deg` is the largest departure of any spacing
from 90° over every start. A start is judged when two successive 4 ns windows, checked every 2 ns,
agree within 0.5° on every spacing, for at most 40 ns. A start that has not settled reads 180°, and
so does a window in which either output pair's differential amplitude is below half the tank swing,
because the zero crossings of an antiphase residue can read near 45°. Each tank's noise source draws
every 50 ps at 0.846 µA rms, which has the density at 6.4 GHz of 1.6 µA drawn every 10 ps; every draw
is a breakpoint, and the 10 ps draws nearly doubled the time points of each start
(`doc/failures/quadrature-cpu-budget.md`). Each corner runs the supply,
enable, −90°, antiphase, 0/0/180/180°, 30°-late and two loads starts (each pair's PHY load 5 %
heavier in turn), and the supply start at band 0 with vtune 0.3 V and at band 15 with 0.85 V. The
mismatch samples run the supply start at band 8 and both loads starts. `make quadrature-full` adds
the other band and vtune ends and runs every start to 100 ns, and `make quadrature-samples` runs the
other starts on the 16 samples at typical and every start at slow and fast, into
`build/quadrature_samples/quadrature_samples.md`. Neither was run whole on the present cells.

The 4 ns windows hold 25 cycles, and the windows of a settled start agree within about 0.05°. Under
mismatch a loads start's error peaks near 8 ns and falls with a time constant of about 6 ns, so the
0.5° rule reads it a few tenths of a degree off its final value (sample 7 at typical reads 3.57° when
judged and 3.16° at 100 ns, `doc/failures/quadrature-loads-mismatch.md`).

The supply-ramp and enable starts settle within the 40 ns because the bias core gets a
kick from its enable edge, the cells' gate bias resistors are 10 kΩ, and the tails have an enable of
their own, so that the controller can start the bias 10 µs ahead of the ring
(`doc/failures/vco-bias-start.md`).

Each output buffer loads its outputs with about 75 Ω, so the pole with the 150 fF PHY load sits above
11 GHz at every corner, and a replica of the input pair sets the gates' bias so that the tail keeps
its headroom at ss and 1.14 V at both ends of the temperature range. `make buffer` runs the buffer
alone at typical, slow, fast and ss at 1.14 V and -40 °C and prints the pole, the tail's and the
input pair's headroom, the output swing and the input capacitance of each. A PHY load 5 % heavier on
one pair still moves that pair by about 0.9° (the loads start), because a pole above the clock moves
the phase by about as much as one below it (`doc/failures/buffer-load-pole.md`).

## Layout of bank_ring

`bank_ring` is the one drawn block. `layout/bank_ring.tcl` draws one quarter (one cell's switched
bank, its coupling element and its two damper MIMs) and places it four times, turned by 90° each
time about the block's centre, around a hub that holds the band drivers, the two damper resistors
and a square ring of Metal3 for each shared line. Every quarter is therefore the same drawing. Its
end A trunk (TopMetal1, 6 µm wide) and end B trunk (Metal5 and TopMetal1) run down to the block's
outer edge, where each coil lands beside its own quarter, and end A also leaves on a 2 µm TopMetal1
wire that passes between two resistor rows into the next quarter's varactor. The wire from cell 3 to
cell 0 is the same wire turned.

Each bank unit is a row of CB, switch and CA. The switch is right-aligned so that its drain stack
sits beside CA, and both sides are collected on 1 µm bars of two metals (drain on Metal2 and Metal3,
source on Metal1 and Metal2) into stacks at opposite ends. The drain reaches CA on Metal5 and the
source reaches CB on TopMetal1, so the wiring adds 0.65 to 1.1 Ω to each switch. The gate, drain and
source bias and vss tracks of a unit run in a channel below its CA, and no other net passes under a
CA plate. Every switch sits in its own p+ ring, the varactor is tied at both ends, and a p+ guard
ring runs round the block. The bus to the hub carries a 2 µm vss line and a vss line between each
pair of ma, mb, vring and the band lines. `layout/extblock.py` adds EXTBlock over the rppd bodies
and blocks chip fill over the whole block, so that fill cannot land differently in the turned
quarters. Each 104 kΩ bias resistor is ten straight rppd runs in series, which the schematic gives
as one straight body of the same length.

![bank_ring](doc/bank_ring_layout.png)

| Port | Where |
|---|---|
| `a0`..`a3`, `b0`..`b3` | TopMetal1 at the outer edge: cell 0 on the bottom, 1 on the right, 2 on the top, 3 on the left |
| `band0`..`band3`, `vdd`, `vss`, `vring` | Metal4 pads in the hub, to be reached from above |

`make layout` writes `build/gds/bank_ring.gds`, and `make layout-plot` draws the picture above.
`signoff run signoff/bank_ring.toml` runs the kit's KLayout DRC, netgen LVS against
`cells/bank_ring.sch`, the extraction and the `bank` deck (`benches/bank.cir`), which prints the
largest spread among the four cells of the capacitance on a coil end over band codes 0, 5, 10 and
15.

| Figure | Typical | Slow | Fast | Limit | Run |
|---|---|---|---|---|---|
| Spread among the cells (fF) | 0.001 | 0.001 | 0.001 | at most 1 | `bank`, extracted |
| End A, code 0 / 15 (fF) | 372.8 / 268.1 | 398.5 / 280.9 | 347.7 / 255.7 | | `bank`, extracted |
| End B, code 0 / 15 (fF) | 337.5 / 240.6 | 364.1 / 254.7 | 311.0 / 226.2 | | `bank`, extracted |
| Size (µm) | 201.3 × 201.3 | | | | layout |

The extracted bank steps 105 fF from code 0 to code 15 on end A, where the schematic steps 128 fF
(`doc/failures/layout-bank-ring-switch-coupling.md`), so the band plan must be refitted on the
extracted netlist. End A carries 35 fF more than end B at code 0, against 11 fF in the schematic.

The gates of cells 1 and 3 still run at 90° to those of cells 0 and 2, because every quarter is the
same cell turned. A systematic difference between the two orientations appears directly as
quadrature error, so the error budget must carry an orientation term until the devices are drawn
alike in every cell.

## Controller and model

The controller (`rtl/`) runs on `clk_ctl` and holds the start-up sequencer, the binary band search,
the lock and loss-of-lock detector, drift tracking with the step handshake, and the APB registers
(`doc/registers.md`). Its testbench (`tb/`, `doc/logic_bench.md`) closes its loops around the model
with its typical parameters. The model (`models/quadclock_model.sv`) reads a parameter file that the
blocks bench writes at each corner from its own runs. `models/quadclock_typ.params` is the typical
file, generated by `python3 benches/model.py typical`.

The controller goes through the kit's stock OpenROAD flow (`flow/config.mk`, `flow/constraint.sdc`)
with `flow/run.py`, which is the `flow` bench. The SDC sets `clk_ctl` at 100 MHz and `clk_fbd` at
120 MHz. The feedback count crosses to `clk_ctl` in Gray code, so that crossing is held to one
feedback period for setup and left to the synchroniser for hold. The analog flags, the grant pin and
the reset pass two-flop synchronisers and carry no timing, and the APB inputs and outputs take 3 ns
(30 % of the period) outside the block. The flow repairs both corners of the kit's Liberty, and
`flow/sta.tcl` then times the routed block at each corner alone with a 5 % derate on cells and
nets, and reports its power with the flow's default activity. You run it with
`python3 flow/run.py` (about 6 CPU minutes), and it needs `$FLOW_HOME`.

## Bring-up code

`sw/` holds the C bring-up code for the register map. `sw/quadclock_regs.h` gives the offsets, bit
positions and masks of `doc/registers.md`, and `sw/quadclock.c` starts the part, reports the
calibration and services drift. Every register access goes through `apb_read` and `apb_write`,
which your platform supplies together with `qc_delay_us`. Each access returns 0, or nonzero when it
answered PSLVERR. Every wait is bounded, so a function always returns with one of the results below.

| Function | What it does |
|---|---|
| `qc_cold_start` | Clears IRQ, writes `enable`, `track_en` and `start` to CTRL, and polls STATUS every 1 µs until lock or `cal_fail`. The bound is the 10 µs bias wait, six settle times and 20 µs for lock (48 µs at the reset TIMING). |
| `qc_cal_status` | Reads STATUS and BAND: state, lock, `cal_fail`, `vt_lo`, `vt_hi` and the code in use. |
| `qc_track` | Grants a pending step request through CTRL.grant and waits up to 20 µs for `step_busy` to end with lock. |
| `qc_park` | Parks the part. |
| `qc_set_timing` | Writes TIMING. |

| Result | Value | Meaning |
|---|---|---|
| `QC_OK` | 0 | |
| `QC_ERR_BUS` | −1 | An access answered PSLVERR. |
| `QC_ERR_LOCK_TIMEOUT` | −2 | Neither lock nor `cal_fail` within the bound of `qc_cold_start`. |
| `QC_ERR_CAL_FAIL` | −3 | The band search failed, and the part is parked. |
| `QC_ERR_STEP_TIMEOUT` | −4 | A granted step did not end with lock within 20 µs. |
| `QC_ERR_LOCK_LOST` | −5 | `qc_track` found `lol` set with no request pending. |
| `QC_ERR_RANGE_END` | −6 | Drift asks for a code beyond 0 or 15. |

A parked part keeps `enable`, so the bias and the oscillator stay up on the code where the search
stopped and STATUS still shows which comparator is set. `track_en` is cleared, so no step request
follows, and the part stays so until you call `qc_cold_start` again. Call `qc_track` at least every
few microseconds while the part is locked, because lock is lost when a request waits 20 µs for its
grant. A request that is withdrawn before its grant arrives leaves the code alone, and `qc_track`
counts no step for it.

`make bringup` builds the code with the controller and the model in Verilator and runs a cold
start, a drift ramp with grants, a band search that cannot succeed and a refused write. Each case
prints `CASE name: pass` or `FAIL name: reason`, and the run ends with `bringup_failures = N`. The
logic bench runs the same build after the testbench, and `doc/logic_bench.md` describes the cases
and their results.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | leaf xschem schematics and symbols |
| `netlists/` | SPICE levels above the leaves: `qvco`, `divider`, `quadclock` |
| `models/` | the coil's pi model, the real-number model and its typical parameters, and the jitter and spur estimate |
| `rtl/`, `tb/` | the controller and its testbenches |
| `sw/` | the C bring-up code for the register map |
| `benches/` | ngspice decks, the model's benches and the Python drivers and measurement code behind them |
| `layout/` | the Magic script of `bank_ring`, its EXTBlock and fill step, the finger merge of its extraction and its picture |
| `flow/` | the controller's OpenROAD configuration, SDC, run script and timing script |
| `signoff/` | `quadclock.toml`, `bank_ring.toml`, the locked limits and `pending` |
| `doc/` | the registers, the design review table, failure notes and plots |
| `tests/` | tests of the measurement code, with `tests/cases/` and the fault patches in `tests/faults/` |

Symbols in `cells/` are generated from the schematics by `make symbols`.
