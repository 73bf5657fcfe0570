# CI on a slower machine

A fresh-clone `.ci/run` of 3e22a96 on an 8-core machine about 2.9 times slower per CPU second than the one where the README's CPU table was made took 160 minutes (685 CPU minutes, with other simulations sharing the machine for its first 80 minutes) and ended SIGNOFF FAIL. Three jobs overran their time-outs: the flow (20 minutes, its detailed route alone took 16), the quadrature bench at slow (50 minutes) and the filter fault (60 minutes). The filter fault was aimed at the `relock` row of the blocks bench, so it ran the whole blocks bench at three corners on the 2 cores that each fault gets, twice in turn. CI had been sized for the developers' own machine, with time-outs near the figures measured there and one fault rerunning the longest bench.

## Fixes

- The filter fault is aimed at `relock_preset`, a project row of a bench of its own (`relock`), which runs the preset band and its neighbours from 10 ns runs and moves every other band by the measured step. The fault costs about 3 CPU minutes a corner instead of about 18.
- The preset walk starts from one 10 ns run of band 8 at 0.575 V and moves toward the target by as many bands as the distance allows at 80 MHz a band. The slow corner runs 10 oscillator runs instead of 21 (bands 12, 13 and 14 instead of 8 to 14) in the `loop`, `settled` and `relock` benches.
- The settling run lasts 0.8 µs instead of 1.2 µs. It has settled by 0.6 to 0.7 µs at every corner, and the run takes a third less.
- The ten-cycle run stops after the second feedback edge, checks it against the grid that the first edge predicts and the oscillator against its preset, and resumes in the same ngspice session with the lag on the last of the eleven reference edges, which saves one 11 ns run and one 5 ns cycle a corner.
- Every bench's time-out is at least four times its CPU budget and its CPU minutes on a loaded machine (blocks 100 minutes, the flow 40), so a machine three times slower still finishes each job.
- `.ci/run` times the machine with the pump bench at typical alone before the sign-off and prints the whole run's wall time and CPU minutes, so the README's CPU table states the speed it was made at.

## After the settled fit

The sign-off run on bb93021 used about 231 CPU minutes, with the blocks bench at 22 to 25 CPU minutes a corner, the loop bench at 11 to 15 and the flow at 7 to 9. Three changes cut that:

- Every oscillator point is a 4.5 ns run started from the node means of a 40 ns run of band 8 (`doc/failures/vco-unsettled-fit.md`), and the model's temperatures are −40 and 125 °C with the corner's own. The blocks bench takes 15 to 19 CPU minutes a corner and `settled` 5 to 6, and the ten-cycle run meets its preset on the first try.
- The flow places at 25 % utilisation and a density of 0.5. Its detailed route starts from 556 violations instead of 726 and takes 3.8 CPU minutes instead of 6.6.
- A short run that the tuning table and the model's corner row both ask for runs once, which saves two runs a corner.

The loop bench gained a second settling run from a 50 ps step (1.5 to 1.7 CPU minutes a corner). Two sign-off runs in clean clones on the same otherwise quiet machine, with the reference run at 0.6 CPU minutes in both, took 32 minutes and 201.1 CPU minutes (3f42371) and 33 minutes and 214.0 CPU minutes (7db9ca1), every bench 5 to 20 % slower in the second. The wall time is within 35 minutes, and the CPU time is over 200 minutes in both. The loop bench (11.6 to 12.2 a corner), the logic bench (3.1 to 3.5, of which its Icarus testbench takes 2.75) and, in the slower run, the blocks bench at typical and fast and the quadrature bench are still over budget.
