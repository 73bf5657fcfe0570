# Quadrature bench over its CPU budget

In the sign-off run on 7db9ca1 the quadrature bench took 8.8, 9.6 and 8.7 CPU minutes at typical, slow and fast against a budget of 8 a corner, and its 16 mismatch samples 39.1 against 40 in all. Every start already stopped at the first window that settled, so the time went into the time points of each simulated nanosecond. On b8b9b57 (`signoff sim signoff/quadclock.toml quadrature --corner typ --samples 0 -j 1`, extracted `bank_ring`, on a machine with all 8 cores busy) the bench read 8.18, 9.09 and 8.81 CPU minutes (`quad_base_CORNER`). The step limit of 3.125 ps gives 320 time points a nanosecond, but every start took 601 to 610.

Each tank's noise source (`trrandom` with draws 10 ps apart) sets a breakpoint at every draw. After a breakpoint ngspice cuts the step to a tenth and restarts at first order, then doubles it back to 3.125 ps, so every draw costs six steps. In the −90° start at typical the transient takes 33.6 of about 36 CPU s, 25.8 s of it in device evaluation, at 3.1 Newton iterations a time point. Rewriting and reading the waveform every 2 ns costs at most about 0.4 CPU s a start. KLU stays on (`doc/failures/layout-bank-ring-simulation-speed.md`).

## Attempts

CPU seconds vary by about 15 % from run to run at the same number of time points on this busy machine.

- The −90° start without the noise sources (the start alone, typical, outside `signoff`): 3293 time points and 24.1 CPU s against 6104 and 35.6, spacings within 0.003°.
- The same with a step limit of 6.25 ps: 1701 time points and 17.4 CPU s, but the spacings moved by up to 0.009°, so the 3.125 ps step was kept.
- The noise set to zero by `alter` once the first window was read at 4 ns (`quad_att1_typ`, `quad_att1_slow`): 6.43 and 6.91 CPU minutes with every error within 0.01°, but the supply starts at slow settled at 34 to 36 ns against 28 to 32 ns, close to the 40 ns limit, because the ring grows from the noise for its first 20 ns there.
- Noise draws 50 ps apart at 0.846 µA rms (`quad_own_typ`, `quad_own_slow`, `quad_own_fast`): kept.

A coarse step for the first nanoseconds of the supply start was not tried, because ngspice holds one step limit for a whole transient.

## Fix

The noise sources draw every 50 ps at 0.846 µA rms. A held random current has the density σ²·T·sinc²(f·T) for draws T apart, so this matches 1.6 µA drawn every 10 ps within 1.1 % from 6.2 to 6.6 GHz, about 4kTG for the 3 mS loss of a tank. The noise stays on for the whole run. A start takes 381 to 388 time points a nanosecond, and the ten starts of a corner take 56,681, 63,521 and 52,121 time points at typical, slow and fast against 89,383, 101,382 and 83,386 before.

The bench now takes 6.42, 5.97 and 5.66 CPU minutes at typical, slow and fast, and `error_deg` reads 0.907°, 0.943° and 0.875° against 0.907°, 0.946° and 0.858°. `settle_ns` reads 1.455, 1.490 and 1.423 ns as before, and every supply and enable start settles within 2 ns of its time before. Each start now sees other noise, so a start that still moves when it is judged can read a little differently. The antiphase start at fast read 0.101° before and 0.022° after, and with `.option seed=2` it read 0.075° with the 10 ps draws and 0.080° with the 50 ps draws. The `loads0` start at fast was judged on its window ending at 8 ns (0.875°) instead of the one ending at 10 ns (0.858°), which is the change in `error_deg` there.

The 16 samples at typical took 25.6 CPU minutes against 39.8 (the longest sample 1.95 against 3.06, `quad_own_samples` two jobs at a time against `quad_base_samples` one), and the worst is still sample 7 (3.568° against 3.573°), with the same six samples over 3°. Every sample moved by at most 0.008°. One start moved more. The supply start of sample 3 read 0.840° against 0.962°, because it still drifts when it is judged (its windows ending at 20, 22 and 24 ns read 0.53°, 0.73° and 0.84° in both runs) and was judged 2 ns sooner. That sample's error is set by its `loads0` start (3.207° against 3.205°). The bench's time-out (`minutes` in `signoff/quadclock.toml`) is 30 minutes, four times the budget of 7.5 CPU minutes a corner.
