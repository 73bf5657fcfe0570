# bank_ring: switch wiring as lossy as the switch

The first layout gathered each switch's drains on a 0.3 µm Metal2 bar and its sources on a 0.25 µm Metal1 bar, with the via stacks at fixed places (x = 49 µm and 17.6 µm in the quarter) while the switches were centred at 33.5 µm, so the smaller switches needed long thin leads to reach both stacks. By hand from the kit's sheet resistances (Metal1 0.110 Ω/sq, Metal2 to Metal5 0.088 Ω/sq, TopMetal1 0.018 Ω/sq), counting a third of each bar because the feed is opposite-ended, the wiring added 8 to 11 Ω to every unit (3.2 Ω drain and 5.0 Ω source on bit 3, up to 4.4 and 6.7 Ω on bit 0). That is more than the 6.2 Ω of the bit-3 switch itself (DC deck on sg13_lv_nmos at mos_tt, Vgs 1.2 V, about 12, 22 and 42 Ω for bits 2 to 0 by width). The extraction holds capacitance only, so no bench showed it.

## Fix

The switches are right-aligned at x = 48.6 µm. The drains are collected on a 1 µm bar of Metal2 and Metal3 into a stack at the right end, which meets CA's bottom plate on Metal5. The sources are collected on a 1 µm bar of Metal1 and Metal2 into a stack at the left end, which meets CB's top plate on a 2.5 µm TopMetal1 lead. The gate, bias and vss tracks run in a channel below each CA, so the gate line and the source's bias track no longer pass under the CA plate. By the same hand estimate the wiring is now 0.47 / 0.62 Ω (drain / source) on bit 3 and 0.23 / 0.43 Ω on bit 0. The bit-3 branch carries about 2.1 mA rms at 6.4 GHz, about 1 mA/µm on each layer of the new bars.

The redrawn bars raise the end A / B wire capacitance to 25.67 / 19.22 fF from 23.87 / 17.52 fF. In `signoff run signoff/bank_ring.toml` (bank, typical, extracted) end A reads 372.8 / 268.1 fF at codes 0 / 15 against 369.8 / 265.6 fF, and end B 337.5 / 240.6 fF against 334.2 / 233.7 fF.
