# Extracted bank_ring slows every oscillator deck a hundredfold

With Magic's extraction of `bank_ring` in place of its schematic, the first oscillator run of the blocks bench (band 0, vtune 0.3 V, typical) ran for over ten minutes where the schematic takes about 12 s. The extraction holds about 3,900 coupling capacitors among some 700 nets, and the default sparse solver spends nearly all its time on fill-in when it factors that matrix. Magic also writes every finger of a multi-finger transistor as its own device, 476 in all where the schematic has 36.

## Attempts

A 0.1 ns piece of the same deck (ngspice `rusage`, typical, first drawing of the block) took:

- Schematic: 0.19 s with Sparse 1.3 and 0.15 s with KLU.
- Magic's extraction with Sparse 1.3: 15.1 s, and the matrix factor took 34 s of the whole 40 s run.
- Magic's extraction with KLU: 1.18 s, the factor 0.26 s.
- Extraction with fingers merged, Sparse 1.3: 13.9 s, the factor most of the 37 s run.
- Extraction with fingers merged, KLU: 0.31 s, about 1.7 times the schematic's time on the whole oscillator deck. The rest of the extra time came from the ten rppd bodies of each bias resistor (about 40 %) and the coupling capacitors (about 25 %).

With fingers merged and KLU, the blocks bench still took 31.8 CPU minutes a corner (sign-off run on 8ab30e7), and the filter fault, which then reran it at every corner two at a time, ran out of its 60 minutes. One oscillator deck (band 8, vtune 0.575 V, 10 ns, typical, one free core) took:

- Schematic at a 2.5 ps step: 11.5 s, 6.3799 GHz.
- Extraction with fingers merged, 2.5 ps: 20.9 s, 6.1944 GHz.
- Each ten-body bias resistor as one body, 2.5 ps: 12.8 s, but 6.1747 GHz, because the joints' capacitance moves onto the switch node.
- Each chain as its two end bodies and one middle body, 2.5 ps: 14.8 s, 6.1949 GHz.
- The same at 3.125 ps: 11.5 s, 6.1921 GHz.

## Fix

The decks that hold the oscillator (`vco_tran`, `vco_cap`, `quadrature`, `loop_cycles`, `loop_filter_ac`, `loop_vtune_cap`) set `.option klu`. KLU is kept out of any deck that runs `.noise`, which it breaks. `layout/merge_fingers.py` writes the extraction again with the parallel fingers of each transistor as one device with `ng` fingers and their summed junction areas and perimeters, keeping every capacitor and resistor as Magic wrote it. Each 206 µm bias resistor is drawn as ten rppd bodies in series, each an OSDI device with its own thermal node. The script keeps the two end bodies of each chain and merges the middle ones, with each middle joint's capacitors moved to the nearer joint that stays (342 rppd bodies become 114), which reads within 0.01 % of the full extraction. The models configuration simulates that netlist (`extracted` in `signoff/quadclock.toml`).

The oscillator and quadrature decks step at 3.125 ps (50 steps a period) in place of 2.5 and 2 ps. Trapezoidal integration reads an LC ring low by (ωh)²/12, which is 0.13 % at 3.125 ps against 0.08 % before, so the band moves down by 2.7 MHz. The blocks bench at typical then took 21.7 CPU minutes (`signoff sim ... blocks --corner typ`, on a machine shared with other runs), with every figure within 0.2 % of the 8ab30e7 run (highest frequency 6.7506 against 6.7520 GHz, least amplitude 0.3767 against 0.3766 V). The quadrature bench at typical took 13.4 CPU minutes against 19.5, and its worst start read 0.928° against 0.93°.
