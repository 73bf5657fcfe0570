# Divider resting at the balanced point

In a transient run of `cml_div2` the differential outputs stayed exactly equal (ip = in to every printed digit), even with a clock that steered the full current. ngspice has no device noise in transient, so a perfectly symmetric master-slave loop never leaves its unstable balanced state, and nothing downstream toggles.

R6 is drawn 1 % longer than R5. The offset is a few millivolts, which is enough for the first hold phase to regenerate, and it has no effect on the tank load (tank0 and tank2 differ by 0.03 fF). You do not need an initial condition in any deck that contains the divider.
