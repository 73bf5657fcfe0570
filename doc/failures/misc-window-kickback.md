# vtune_window: kickback and hysteresis from the input filter

With bare StrongARM comparators on vtune, then with a 20 kΩ and 100 fF filter on every comparator input, `misc_vtune` at the typical corner showed up to 24 mV of kick on vtune (0.2 pF and 4 kΩ source) near 0.8 V.
Raising the filter to 100 kΩ and 200 fF cut the kick to 9 mV but moved the trip points up by 3 to 10 mV on a rising ramp.
The filter nodes kept a residue of the previous decision's kick for longer than a clock period, so each comparator favoured its last result.

The filters were replaced by a continuous preamplifier in front of each latch (NMOS pair with PMOS diode loads for 0.575 V and 0.80 V, PMOS pair with NMOS diode loads for 0.35 V), with 40 fF on each preamplifier output.
The preamplifier outputs recover in about 1 ns and the kick on vtune fell to 3.8 mV.
