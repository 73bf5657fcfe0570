# cml_buffer: tail current short by a third

The first `misc_buffer` run at the typical corner drew 2.4 mA instead of 3.5 mA and gave 168 mV of single-ended swing.
The input gates were biased at 0.8 V and the 16 µm pair needed about 0.7 V of gate-source voltage at full current, so the tail drain sat at 94 mV and the 70-unit mirror was in triode.

The gate bias was raised to 0.9 V, the pair widened to 24 µm and the tail made 80 units of the reference diode.
The tail drain now sits near 0.18 V and the buffer draws 3.4 mA.
