# Timestep too small at the reference's falling edge

The first probe of the whole transistor deck stopped at 3.5 ns with "Timestep too small" on the branch of the bench gates' supply. A lone sg13g2_buf_1 driven by the same pulse source reproduces it with a maximum step of 0.8 ps, and runs clean with 1 ps or with a pulse width off the step grid.
The cause is the breakpoint of the pulse's falling edge meeting the fixed maximum step. The reference is now a PWL source with edges at the times the bench computes, and the transistor deck runs with a 3 ps maximum step (52 steps a cycle), which is enough to count oscillator cycles and to read the pump's charge.
