# Upper frequency limit at the slow corner (open)

At ss, 1.14 V and 125 °C the chain divides from 4.9 GHz up to 7.0 GHz at 0.25 V per side and 7.2 GHz at 0.35 V, but fails at 7.5 and 8.2 GHz with either amplitude (`benches/div.py` with SIGNOFF_CORNER=slow prints div_fmax_ok = 0). Typical and fast pass at 8.2 GHz.

The first stage is load-limited. Driven alone it divides 8.2 GHz into 15 fF, gives reduced swing into 30 fF and fails 7.5 GHz into 45 fF. In the chain each output carries the second stage's clock input (28 fF), 5 fF of wiring and the stage's own gates. Narrowing the clock pair from 12 to 8 µm (35 to 27 fF on each tank) did not move the limit.

This is not fixed yet. A second stage scaled for its half current (half widths, twice the load resistance) would halve that load. The divider must reach 1.15 times the highest oscillator frequency at this corner, so the limit must be checked against the oscillator's slow-corner range.
