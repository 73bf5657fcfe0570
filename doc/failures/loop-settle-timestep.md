# Settling run stopped at a reference edge

With the regulated varactor bias and the amplitude loop in the bias cell, the loop bench's settling run at the typical corner stopped 203.5 ns into the run, at a falling edge of the reference, on a timestep too small at the supply's branch (sign-off run on 1162c52). The slow and fast corners ran through. The same deck cut to 250 ns was run three ways at typical:

| Change | Result |
|---|---|
| None | stopped at 203.5 ns after 3.4 CPU minutes |
| Gear integration | ran through 250 ns, and then through 1.2 µs |
| reltol 5e-4, as in the ten-cycle deck | ran through 250 ns, and then through 1.2 µs |
| Largest step 10 ps | ran through 250 ns |

The settling deck now sets reltol to 5e-4, the value the whole transistor deck already uses, and keeps trap integration and its 1 GOhm shunt.
