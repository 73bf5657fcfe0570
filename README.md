# Quadrature clock IP for IHP SG13G2

This IP turns a 200 MHz reference into four 6.4 GHz clock phases (0°, 90°, 180° and 270°) for the
write-data launch and read-strobe centring of a DRAM PHY. It is an integer-N charge-pump PLL on
IHP SG13G2 at 1.2 V. A tri-state phase-frequency detector and a charge pump with a replica
amplifier drive a passive third-order filter. The filter tunes a quadrature LC ring of four
single-ended complementary Colpitts cells, whose tanks are coupled by a ring of MOS varactors at a
fixed bias. Tanks 0 and 2 feed the feedback divider (two CML divide-by-2 stages, a CML-to-CMOS
converter and a TSPC divide-by-8, so N = 32). Both tank pairs feed CML output buffers into the PHY
load.

```
 ref_in ─┬─► pfd ─► cp ─► lf ─► vtune ─┬─► qvco: 4 × colpitts_cell, bank_ring, 4 coils
         │    ▲                         │     tank0/2 ─► cml_div2 ─► cml_div2 ─► cml2cmos ─► tspc_div8 ─┐
         │    └──────── fb ◄────────────┼──────────────────────────────────────────────────────────┘
         │                              └─► vtune_window ─► vt_lo, vt_mid, vt_hi
         └─► tspc_div2 ─► clk_ctl (100 MHz)              fb ─► tspc_div2 ─► clk_fbd
 tank0/2 ─► cml_buffer ─► clk0_p/n     tank1/3 ─► cml_buffer ─► clk90_p/n, and the twin cml_div2
 bias ─► currents and references for every block
```

This is the first cut: every analog block exists as transistors and the loop locks at the typical
corner. The controller, the real-number model, the bring-up code and the layout of `bank_ring` are
not built yet. `signoff/pending` lists every row of the specification that is not met or not built.

## Results

Figures at the typical corner (tt, 1.2 V, 25 °C, coil Q 11) from one `signoff run` of the whole
configuration, which took 77 minutes on 8 cores. "Schematic" means
the xschem leaf cells with estimated wire loads; no block is drawn yet.

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Lowest and highest frequency over 0.3 to 0.85 V | 5.77 to 7.06 GHz | 6.24 to 6.56 GHz covered | `blocks` | schematic |
| Least band overlap | 0.86 of a step | at least 0.333 | `blocks` | schematic |
| Oscillator gain at band 8 | 277 MHz/V | | `blocks` | schematic |
| Swing ratio of end A to end B | 0.959 | 0.9 to 1.1 (project) | `blocks` | schematic |
| Spread of the four tank capacitances | 0.03 fF | at most 1 fF (project) | `blocks` | schematic |
| Static phase error, worst of 0.3, 0.575, 0.85 V | 4.0 ps | at most 30 ps | `pump` | schematic |
| Static phase error, 10 mismatch samples | at most 20.9 ps | at most 30 ps | `pump` | schematic |
| Detector error over the last 20 reference cycles | 6.0 ps | at most 50 ps | `loop`, settling run | detector, pump, filter and bias schematic; oscillator and divider behavioural |
| Departure from 32 oscillator cycles per reference cycle | 0 | 0 | `loop`, ten cycles | schematic |
| Pump charge has the correcting sign | 1 | 1 | `loop`, ten cycles | schematic |
| Supply power in lock, buffers into the PHY load | 23.5 mW | at most 48 mW | `loop`, ten cycles | schematic |
| Quadrature error, worst of four starts | 180° | at most 3° | `quadrature`, read at 12 ns | schematic |

The blocks rows also hold at the slow and fast corners (5.63 to 7.01 GHz with an overlap of 0.78 at
slow, 5.90 to 7.05 GHz with 0.72 at fast), and the pump's static phase error is at most 20.9 ps over
every corner and sample. At the slow corner the ten transistor cycles cannot yet be preset in lock
(`doc/failures/loop-slow-preset.md`), and the last run at the fast corner stopped on a bench fault
that is mended but not yet run again (`doc/failures/loop-reference-overlap.md`), so the lock rows of
every corner stay open. The ring does not yet pick +90° from every start, so the quadrature rows are
open. Random jitter, spur, drift and relock figures come with the model and are not produced yet.

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45, xschem,
GNU make, Python 3 with the packages in `requirements.txt`, and `signoff`, the project's sign-off
command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means
that every failing item is on the pending list.

Run the closed loop at the typical corner (the main job, about 40 minutes):

```
make all && signoff sim signoff/quadclock.toml loop --corner typ
```

Run the tests of the measurement code:

```
make test
```

`make all` netlists the leaf schematics with xschem into `build/xschem/` and writes the typical
corner's header for runs outside `signoff`. `.ci/run` installs the Python packages, builds
everything, runs the tests and then `signoff run` on each configuration in `signoff/`.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| `blocks` | the oscillator alone: every band at vtune 0.3, 0.575 and 0.85 V, swing of both coil ends, small-signal capacitance of the four tanks | `f_low_ghz`, `f_high_ghz`, `band_overlap`, `swing_ratio_min`, `swing_ratio_max`, `tank_cap_ff_min`, `tank_cap_ff_max` |
| `loop` | the settling run and ten reference cycles on transistors alone | `lock_error_ps`, `count_error`, `correction_sign`, `power_mw` |
| `quadrature` | oscillator, both first divider stages, both buffers and the PHY load from four starts | `error_deg` |
| `pump` | detector, pump and filter with the pump node held at 0.3, 0.575 and 0.85 V | `static_phase_error_ps` |

## How the loop is judged

The settling run starts the loop in band 8 with the tuning voltage preset to the fitted lock point and
a 500 ps reference phase error. The detector, pump, filter and bias are transistors. The oscillator and
divider are behavioural: a phase integrator driven by a quadratic fit of band 8's tuning curve, measured
by the oscillator bench at the same corner, and a 200 MHz output through a kit buffer. The run lasts
1.2 µs and `lock_error_ps` is the largest detector error over its last 20 reference cycles
(`doc/lock_typ.png`). The step overshoots by about 40 %, more than the filter's 61° phase margin
predicts; the pump's replica loop recovers slowly after one-sided pumping, which is still to be
looked at.

The ten reference cycles run the whole transistor deck (`netlists/quadclock.spice`). Two short runs of
the same deck find the divider's first two output edges and correct the preset tuning voltage from the
ring's measured frequency. A reference edge meets the first feedback edge with no error, and the ten
counted cycles start 100 ps ahead of the second. The count is taken between the feedback edges that
meet the reference edges. A last reference edge arrives 300 ps late, so the pump's charge on the filter
is read once after a lead and once after a lag, and `correction_sign` is 1 only when the two have
opposite, correcting signs. Power is the mean supply power over the last five counted cycles.

The whole transistor deck runs at about 29 CPU seconds a simulated nanosecond at typical (the ten-cycle
run took 1856 s for 63.5 ns). The settling run needs about 0.8 µs to come within 10 ps of its final
error, so the whole deck would need about 6 to 8 CPU hours a corner, far over the 30 minutes allowed. The settling run in
CI therefore uses the behavioural oscillator and divider. `make loop-full` runs the whole deck from the
500 ps error; it was not run to the end here.

The quadrature bench reads every start at 12 ns, which can only overstate the error of a start that
reaches +90° later, to keep CI within its time. `make quadrature-full` runs each start to 200 ns; it was
not run here. The oscillator bench's own 200 ns starts (oscillator alone, typical) gave: the supply
ramp reached 86/180/266° by 70 ns, the tail start drifted to 122/180/301°, the −90° start held for
about 80 ns and then drifted toward 0/0/180/180°, and the antiphase start stayed antiphase.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | leaf xschem schematics and symbols |
| `netlists/` | SPICE levels above the leaves: `qvco`, `divider`, `quadclock` |
| `models/` | the coil's pi model |
| `benches/` | ngspice decks and the Python drivers and measurement code behind them |
| `signoff/` | `quadclock.toml`, the locked limits and `pending` |
| `doc/` | the design review table, failure notes and plots |
| `tests/` | tests of the measurement code, with `tests/cases/` |

Symbols in `cells/` are generated from the schematics by `make symbols`.
