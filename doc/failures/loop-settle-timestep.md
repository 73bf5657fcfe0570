# Settling run stopped at a reference edge

With the regulated varactor bias and the amplitude loop in the bias cell, the loop bench's settling run at the typical corner stopped 203.5 ns into the run, at a falling edge of the reference, on a timestep too small at the supply's branch (sign-off run on 1162c52). The slow and fast corners ran through. The same deck cut to 250 ns was run three ways at typical:

| Change | Result |
|---|---|
| None | stopped at 203.5 ns after 3.4 CPU minutes |
| Gear integration | ran through 250 ns, and then through 1.2 µs |
| reltol 5e-4, as in the ten-cycle deck | ran through 250 ns, and then through 1.2 µs |
| Largest step 10 ps | ran through 250 ns |

The settling deck was first given reltol 5e-4, the value the whole transistor deck already uses. In the next sign-off run (e2d0923) the typical corner then ran through, but the slow corner stopped the same way 128.5 ns into the run. The deck now uses Gear integration with the default reltol and keeps its 1 GOhm shunt. The typical, slow and fast settling decks of that run, with Gear in place of trap, were run alone to 1.2 µs (results below); the whole sign-off has not been run again with this change.

| Settling deck of the run on e2d0923, Gear in place of trap | Result |
|---|---|
| Typical (deck of the run on 1162c52, default reltol) | ran through 1.2 µs, 3.4 CPU minutes |
| Slow | ran through 1.2 µs, 3.9 CPU minutes |
| Fast | ran through 1.2 µs, 3.8 CPU minutes |

These runs show only that the decks run through; their lock error, overshoot and model agreement were not read from them.
