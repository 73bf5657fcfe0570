# bank_ring: extracted bank loses a quarter of its tuning step

The first extracted `bank_ring` put 369 fF on end A with every unit on (code 0) and 273 fF with every unit off (code 15), against 329 fF and 201 fF for the schematic. The step from code 0 to code 15 fell from 128 fF to 96 fF. Most of the loss was coupling from drain to source inside the switches. The kit's nmos generator puts Metal2 on every source and drain stripe, and the first layout joined the stripes with two Metal3 straps 0.22 um apart along the whole switch. Magic extracted 37.5 fF from drain to source on the largest switch (54 fingers), about 0.65 fF a finger, which stays in series across the MIMs when the switch is off.

The switches now keep Metal2 on the drain stripes only. The drains rise on Metal2 to a bar above the gate row, and the sources drop on Metal1 to a bar below it, so the two nets share a layer only along the stripes themselves. The coupling on the largest switch fell to 20.4 fF.

| Layout | Drain to source, 54 fingers (fF) | End A, code 0 / 15 (fF) | End B, code 0 / 15 (fF) | Run |
|---|---|---|---|---|
| schematic, wire loads removed | none drawn | 329.0 / 200.5 | 317.8 / 190.1 | `signoff sim signoff/bank_ring.toml bank --corner typ --schematic` |
| Metal2 on every stripe, Metal3 straps | 37.5 | 369.1 / 273.0 | 333.6 / 242.2 | `signoff run signoff/bank_ring.toml`, bank, typ, extracted |
| drains up on Metal2, sources down on Metal1 | 20.4 | 369.8 / 265.6 | 334.2 / 233.7 | `signoff run signoff/bank_ring.toml`, bank, typ, extracted |
| 1 µm collection bars, tracks below CA, shielded bus | 21.6 | 372.8 / 268.1 | 337.5 / 240.6 | `signoff run signoff/bank_ring.toml`, bank, typ, extracted |

The remaining difference from the schematic is the drain to source coupling above, the Metal5 bottom plates and trunks to the substrate (12 fF on each end), and about 9 fF from the largest switch's drain to its gate. The step is still 104 fF against the schematic's 128 fF, so the band plan must be refitted on the extracted netlist when the block goes back into the loop.

The layout also adds capacitance to end A that it does not add to end B. A minus B is 11.2 / 10.4 fF
at codes 0 / 15 in the schematic, 35.5 / 32.0 fF in the first layout and 35.3 / 27.5 fF after the
collection bars were redrawn (`bank`, typ). Part of it is wiring (25.7 fF on end A against 19.2 fF
on end B), and the rest comes from the different surroundings of CA's bottom plate on the drain and
CB's top plate on the source. The fast corner's swing ratio of end A to end B (0.933 in the
schematic, limit 0.9) must be checked with the extracted block in the `blocks` bench.
