# Settling run read at a time step that was not converged

The settling run (detector, pump, filter and bias on transistors, oscillator and divider behavioural) ran with a largest step of 20 ps from the time it moved to Gear integration (`loop-settle-timestep.md`). Its overshoot on the 500 ps step read 24.7 % at typical, 36.0 % at slow and 18.7 % at fast in the sign-off run on 7db9ca1, where a sampled linear loop with that filter gives 17 to 18 %. The excess was taken for the dump follower's lag (`model-step-agreement.md`, `pump-dump-tracking.md`).

The same deck at typical (filter of 7db9ca1, preset band 11 at 0.5813 V, 0.8 µs) was rerun alone with other largest steps:

| Largest step | Overshoot | Overshoot past the settled error | lock_error_ps | CPU minutes |
|---|---|---|---|---|
| 5 ps | 13.48 % | 11.27 % | 10.69 | 10.3 |
| 10 ps | 13.59 % | 11.39 % | 10.69 | 5.7 |
| 15 ps, trtol 7 | 13.91 % | 11.76 % | 10.71 | 3.6 |
| 20 ps (the bench's step until now) | 24.69 % | 22.69 % | 8.55 | 3.0 |
| 30 ps | 13.79 % | 12.65 % | 6.71 | 2.7 |
| 40 ps | 15.27 % | 12.76 % | 10.92 | 2.1 |
| 40 ps, trtol 1 | 13.85 % | 11.61 % | 10.83 | 4.5 |
| 40 ps, trtol 3 | 15.42 % | 13.05 % | 11.15 | 2.9 |
| 60 ps, trtol 2 | 14.90 % | 12.69 % | 10.60 | 3.1 |

The run converges at 10 ps and below. Above that the figures move without order: 20 ps reads 11 points high, 30 ps reads the lock error 4 ps low, and an earlier trial at 100 ps read 39 %. The kit cells' switching edges are not held by the truncation error, so the step size alone sets where each detector and pump edge falls. A 1 kOhm and 10 fF filter on the behavioural feedback edge did not help (15.15 % at 40 ps), so the feedback edge is not the only term.

The deck now runs with a largest step of 15 ps, within 0.5 points of the converged figures at typical, and stops at 0.7 µs, where the lock error at typical reads 15.0 ps against 10.7 ps at 0.8 µs (5 ps run above). The previous overshoot and model agreement figures at 20 ps do not describe the loop.
