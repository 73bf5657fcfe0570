# Settling run stopped at a reference edge

With the regulated varactor bias and the amplitude loop in the bias cell, the loop bench's settling run at typical stopped 203.5 ns into the run, at a falling edge of the reference, on a timestep too small at the supply's branch (sign-off run on 1162c52). The slow and fast corners ran through.

## Attempts

The same deck cut to 250 ns was run at typical:

- Unchanged: stopped at 203.5 ns after 3.4 CPU minutes.
- Gear integration: ran through 250 ns, and then through 1.2 µs.
- reltol 5e-4, as in the ten-cycle deck: ran through 250 ns, and then through 1.2 µs.
- Largest step 10 ps: ran through 250 ns.

The settling deck was first given reltol 5e-4, the value the whole transistor deck already uses. In the next sign-off run (e2d0923) the typical corner ran through, but the slow corner stopped the same way 128.5 ns into the run.

## Fix

The deck uses Gear integration with the default reltol and keeps its 1 GOhm shunt. The settling decks of the run on e2d0923 (typical from the run on 1162c52, with the default reltol), with Gear in place of trap, were run alone to 1.2 µs and ran through at typical, slow and fast in 3.4, 3.9 and 3.8 CPU minutes. These runs show only that the decks run through. Their lock error, overshoot and model agreement were not read, and the whole sign-off had not been run again with this change.
