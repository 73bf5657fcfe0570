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

RESULTS_TABLE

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

SETTLING_SECTION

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
