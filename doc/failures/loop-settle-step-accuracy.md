# Settling run read at a time step that was not converged

The settling run (detector, pump, filter and bias on transistors, oscillator and divider behavioural) ran with a largest step of 20 ps after it moved to Gear integration (`loop-settle-timestep.md`). The switching edges of the kit cells are not held by the truncation error, so the largest step alone set where each detector and pump edge fell. Its overshoot on the 500 ps step read 24.7 % at typical, 36.0 % at slow and 18.7 % at fast in the sign-off run on 7db9ca1, where a sampled linear loop with that filter gives 17 to 18 %, and the excess had been taken for the dump follower's lag.

## Attempts

The typical deck of 7db9ca1 (preset band 11 at 0.5813 V, 0.8 µs) was run alone at other largest steps. Overshoot and lock error:

1. 5 ps: 13.48 %, 10.69 ps, 10.3 CPU minutes.
2. 10 ps: 13.59 %, 10.69 ps, 5.7 CPU minutes.
3. 15 ps with trtol 7: 13.91 %, 10.71 ps, 3.6 CPU minutes.
4. 20 ps, the step used until then: 24.69 %, 8.55 ps.
5. 30 ps: 13.79 %, 6.71 ps. 40 ps: 15.27 %, 10.92 ps. An earlier trial at 100 ps read 39 %.
6. A 1 kOhm and 10 fF filter on the behavioural feedback edge at 40 ps: 15.15 %.
7. With the transistor detector, the typical deck of the loop bench on e30d005 at 30 and 45 ps settled at 6.87 and 7.30 ps against 8.40 ps at 15 ps, and overshot 15.3 and 16.4 % against 14.7 %, for 19 and 30 % less CPU.

## Fix

The run converges at 10 ps and below and stays within 0.5 points of that at 15 ps, so the deck runs with a largest step of 15 ps. The earlier overshoot and model-agreement figures read at 20 ps do not describe the loop.
