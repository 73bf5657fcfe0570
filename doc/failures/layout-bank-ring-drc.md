# bank_ring: first layout against the kit's DRC deck

The first GDS of `layout/bank_ring.tcl` matched its schematic in LVS (122 devices) but gave 1,650 errors in six rules of the kit's KLayout deck (`signoff run --only drc,lvs`). Four of the causes lay in the kit's Magic generators and one in the script.

| Rule | Count | Cause | Fix |
|---|---|---|---|
| EXTB.b | 300 | Magic writes rppd without EXTBlock, and copying each run's own pSD left 0.04 um notches between runs 0.9 um apart | `layout/extblock.py` merges the resistors' pSD, closes gaps under 0.31 um and writes EXTBlock into the top cell |
| M1.b | 880 | the nmos generator puts neighbouring gate contact pads 0.08 um apart at 0.51 um finger pitch | a Metal1 bar over each row of gate pads |
| M2.d | 460 | gate contacts on the unused side of each switch keep Metal2 pads of 0.058 um², under the 0.144 um² minimum | a Metal2 bar joins each row of gate pads |
| M5.b | 8 | the end B trunk stopped 0.005 um short of the largest MIM's bottom plate | the trunk overlaps the plate |
| M2.b, M3.b | 1 each | the vias of a small stack in the hub were offset past the edge of its pads | the offset is limited to the pad, and the vring pad moved clear of the vss riser |

With the first four fixes one M3.b error was left, and with the stack vias inside their pads the block had no violation and an LVS match. Before these, the first extraction shorted vdd to vss, because the vss riser from the inverter row passed through the Metal3 pad of the vdd stack, which now sits 1 um to the east.

## Redrawn units

The first GDS after the collection bars, tie rings and shielded bus were drawn gave 2,547 errors in seven rules, and LVS found 26 rppd against 42 in the schematic.

| Rule | Count | Cause | Fix |
|---|---|---|---|
| M3.b | 5 | the 2 µm vss line of the bus lay 0.1 µm from the outermost hub ring | the quarter was widened |
| M2.b, M2.d | 86, 56 | the bus taps stopped 0.05 µm short of the hub tracks, and the hub feeds lay next to the tracks of the turned quarters | the tracks run over the taps, and the feeds sit below them |
| TM1.a | 32 | the source leads left a 0.8 µm piece of TopMetal1 below CB's top plate | the leads start 1.9 µm inside the plate |
| M1.c1 | 36 | the contacts at the corners of each tie ring had no Metal1 beyond them | every tie strip draws Metal1 0.05 µm round its contacts |
| Sal.d, Rppd.c | 4, 2,328 | the guard ring merged into the resistors' EXTBlock (`layout-bank-ring-substrate.md`) | the units start 0.8 µm higher |
| M3.b | 1 | the vss riser in the hub ended 0.1 µm below the vss line of cell 2 | the riser joins that line |

With all but the last fix one M3.b error was left and LVS matched. With the riser joined, `signoff run signoff/bank_ring.toml` reports no violation and an LVS match.
