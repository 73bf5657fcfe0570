# Extracted bank_ring slows every oscillator deck a hundredfold

With Magic's extraction of `bank_ring` in place of its schematic, the first oscillator run of the blocks bench (band 0, vtune 0.3 V, typical) ran for over ten minutes where the schematic takes about 12 s. A 0.1 ns piece of the same deck shows where the time goes (ngspice `rusage`, typical, first drawing of the block).

| Netlist of bank_ring | Solver | Matrix factor time | Transient time for 0.1 ns |
|---|---|---|---|
| Schematic | Sparse 1.3 | small | 0.19 s |
| Schematic | KLU | small | 0.15 s |
| Magic's extraction | Sparse 1.3 | 34 s of 40 s | 15.1 s |
| Magic's extraction | KLU | 0.26 s | 1.18 s |
| Extraction, fingers merged | Sparse 1.3 | most of 37 s | 13.9 s |
| Extraction, fingers merged | KLU | small | 0.31 s |

The extraction holds about 3,900 coupling capacitors among some 700 nets, and the default sparse solver spends nearly all its time on fill-in when it factors that matrix. KLU factors it in milliseconds. Magic also writes every finger of a multi-finger transistor as its own device, 476 in all where the schematic has 36, and the model evaluation of those fingers is most of what is left.

Two changes bring the extracted block to about 1.7 times the schematic's time on the whole oscillator deck. The decks that hold the oscillator (`vco_tran`, `vco_cap`, `quadrature`, `loop_cycles`, `loop_filter_ac`, `loop_vtune_cap`) set `.option klu`. KLU is kept out of any deck that runs `.noise`, which it breaks. `layout/merge_fingers.py` writes the extraction again with the parallel fingers of each transistor as one device with `ng` fingers and their summed junction areas and perimeters, and the models configuration simulates that netlist (`extracted` in `signoff/quadclock.toml`). The merge keeps every capacitor and resistor as Magic wrote it. The rest of the extra time comes from the ten rppd bodies of each bias resistor (about 40 %) and the coupling capacitors (about 25 %).
