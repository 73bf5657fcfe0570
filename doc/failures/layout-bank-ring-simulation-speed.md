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

## Resistor chains and the time step

With fingers merged and KLU, the blocks bench still took 31.8 CPU minutes a corner (sign-off run on 8ab30e7), and the filter fault, which reruns it at every corner two at a time, ran out of its 60 minutes. One oscillator deck (band 8, vtune 0.575 V, 10 ns, typical, one free core) shows where the rest of the time went.

| Netlist of bank_ring, step | CPU time | Band 8 frequency (6 to 10 ns) |
|---|---|---|
| Schematic, 2.5 ps | 11.5 s | 6.3799 GHz |
| Extraction, fingers merged, 2.5 ps | 20.9 s | 6.1944 GHz |
| Each ten-body resistor as one body, 2.5 ps | 12.8 s | 6.1747 GHz |
| Each chain as its two end bodies and one middle body, 2.5 ps | 14.8 s | 6.1949 GHz |
| Same, 3.125 ps | 11.5 s | 6.1921 GHz |

Each 206 µm bias resistor is drawn as ten rppd bodies in series, and every body is an OSDI device with its own thermal node. Writing a chain as one body moves the joints' capacitance onto the switch node and pulls the band down by 20 MHz. Keeping the two end bodies and merging only the middle ones, with each middle joint's capacitors moved to the nearer joint that stays, reads within 0.01 % of the full extraction. `layout/merge_fingers.py` now does this after the finger merge (342 rppd bodies become 114).

The oscillator and quadrature decks also step at 3.125 ps (50 steps a period) in place of 2.5 and 2 ps. Trapezoidal integration reads an LC ring low by (ωh)²/12, which is 0.13 % at 3.125 ps against 0.08 % before, so the band moves down by 2.7 MHz.

The blocks bench at typical then took 21.7 CPU minutes (`signoff sim ... blocks --corner typ`, on a machine shared with other runs), with every figure within 0.2 % of the 8ab30e7 run (highest frequency 6.7506 against 6.7520 GHz, least amplitude 0.3767 against 0.3766 V). The quadrature bench at typical took 13.4 CPU minutes against 19.5, and its worst start read 0.928° against 0.93°.
