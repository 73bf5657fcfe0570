# Upper frequency limit at the slow corner (open)

At ss, 1.14 V and 125 °C the chain divides from 4.9 GHz up to 7.0 GHz at 0.25 V per side and 7.2 GHz at 0.35 V, but fails at 7.5 and 8.2 GHz with either amplitude (`benches/div.py` with SIGNOFF_CORNER=slow prints div_fmax_ok = 0). Typical and fast pass at 8.2 GHz.

The first stage is load-limited. Driven alone it divides 8.2 GHz into 15 fF, gives reduced swing into 30 fF and fails 7.5 GHz into 45 fF. In the chain each output carries the second stage's clock input (28 fF), 5 fF of wiring and the stage's own gates. Narrowing the clock pair from 12 to 8 µm (35 to 27 fF on each tank) did not move the limit.

The blocks bench now measures the limit against the oscillator. It runs band 15 with vtune at vdd, drives the chain with that run's least tank amplitude through 50 Ω, and searches the highest input that still divides by 32 from 1.15 times the oscillator's frequency, up or down in 5 % steps, five runs at most (`divider_range_ratio`).
At the slow corner the oscillator's highest frequency is 6.987 GHz with 0.336 V on the tanks, so the chain must reach 8.035 GHz, and the present chain stalls there.

| Attempt | Chain at 8.035 GHz, slow, 0.336 V |
|---|---|
| Present chain | stalls |
| Second stage at half widths with a half-width bias diode, which gives it the first stage's current density at its own half current, load resistors twice as long and coupling capacitors of half the area | divides |
| As above with the first stage's load resistors 20 % shorter | divides |

A later run of the same search (`div.range_ratio`) read 6.968 GHz and 0.408 V from the oscillator at slow, found that the chain stalls at 8.013 GHz and divides at 7.631 GHz, and printed a ratio of 0.952. At typical and fast the chain still divided at the fifth step (1.216 times the limit).
The attempts in the table replaced the second stage in a copy of the divider netlist. The product still has one `cml_div2` for all three stages, so this is not fixed yet. The half-scale second stage needs a leaf cell of its own, and the dummy loads on the first stage's Q outputs and on the twin must then be resized to the new stage's input, so that all four tanks stay loaded alike.
