# vtune_window: preamplifier outputs too low

In the first preamplifier version `vt_hi` never switched in `misc_vtune`, and a DC sweep showed both preamplifier outputs of the 0.80 V comparator at 0.37 V.
The PMOS diode loads were 1 µm by 2 µm and needed 0.83 V of source-gate voltage at 5 µA, which pushed the input pair into triode and left almost no gain.

The loads were changed to 4 µm by 1 µm, so the outputs sit near 0.68 V and the gain is about 1.8.
The PMOS pair of the 0.35 V comparator was widened from 4 µm to 8 µm for the same reason.
