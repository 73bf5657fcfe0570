# bank_ring: switch wiring as lossy as the switch

The first layout gathered each switch's drains on a 0.3 µm Metal2 bar and its sources on a 0.25 µm
Metal1 bar, with the via stacks at fixed places (x = 49 µm and 17.6 µm in the quarter) while the
switches were centred at 33.5 µm. The smaller switches therefore needed long thin leads to reach
both stacks. By hand from the kit's sheet resistances (Metal1 0.110 Ω/sq, Metal2 to Metal5
0.088 Ω/sq, TopMetal1 0.018 Ω/sq), counting a third of each bar because the feed is opposite-ended,
the wiring added 8 to 11 Ω to every unit, more than the 6.2 Ω of the bit-3 switch itself. The
extraction holds capacitance only, so no bench showed it.

The switches are now right-aligned at x = 48.6 µm. The drains are collected on a 1 µm bar of
Metal2 and Metal3 into a stack at the right end, which meets CA's bottom plate on Metal5. The
sources are collected on a 1 µm bar of Metal1 and Metal2 into a stack at the left end, which meets
CB's top plate on a 2.5 µm TopMetal1 lead. The gate, bias and vss tracks run in a channel below
each CA, so the gate line and the source's bias track no longer pass under the CA plate. The bit-3
branch carries about 2.1 mA rms at 6.4 GHz, about 1 mA/µm on each layer of the new bars.

| Bit | Switch on resistance (Ω) | Drain / source wiring, first layout (Ω) | Drain / source wiring, redrawn (Ω) |
|---|---|---|---|
| 3 | 6.2 | 3.2 / 5.0 | 0.47 / 0.62 |
| 2 | about 12 | 3.9 / 6.0 | 0.30 / 0.51 |
| 1 | about 22 | 4.2 / 6.4 | 0.25 / 0.46 |
| 0 | about 42 | 4.4 / 6.7 | 0.23 / 0.43 |

The wiring figures are hand estimates from the drawn geometry, and the on resistances come from a
DC deck on sg13_lv_nmos at mos_tt, Vgs 1.2 V, scaled by width for bits 0 to 2.

| Layout | End A / B wire capacitance (fF) | End A, code 0 / 15 (fF) | End B, code 0 / 15 (fF) | Run |
|---|---|---|---|---|
| thin bars, fixed stacks | 23.87 / 17.52 | 369.8 / 265.6 | 334.2 / 233.7 | `signoff run signoff/bank_ring.toml`, bank, typ, extracted |
| 1 µm bars, stacks at the switch ends | 25.67 / 19.22 | 372.8 / 268.1 | 337.5 / 240.6 | `signoff run signoff/bank_ring.toml`, bank, typ, extracted |
