# Quadrature bench over its CPU budget

In the sign-off run on 7db9ca1 the quadrature bench took 8.8, 9.6 and 8.7 CPU minutes at typical, slow and fast against a budget of 8 a corner, and its 16 mismatch samples 39.1 against 40 in all. Every start already stops at the first window that settles, so no start ran past the time it needs. The time went into the time points that each simulated nanosecond takes.

## Where the time went

The table is from `signoff sim signoff/quadclock.toml quadrature --corner typ --samples 0 -j 1` on b8b9b57 (`build/signoff/quad_base_typ`, the cells as schematics with the extracted `bank_ring`, on a machine whose 8 cores were all busy). The first window read is the end of the first 4 ns window in which both output pairs swing above the floor.

| Start | Simulated (ns) | First window read (ns) | Settled (ns) | Time points | Points a ns | CPU s | CPU s a ns |
|---|---|---|---|---|---|---|---|
| supply | 22 | 18 | 22 | 13230 | 601 | 71.8 | 3.26 |
| tail | 18 | 12 | 18 | 10830 | 602 | 85.8 | 4.77 |
| minus90 | 10 | 4 | 10 | 6104 | 610 | 36.1 | 3.61 |
| antiphase | 14 | 6 | 14 | 8430 | 602 | 46.7 | 3.34 |
| pairs | 10 | 4 | 10 | 6031 | 603 | 31.3 | 3.13 |
| late30 | 10 | 4 | 10 | 6090 | 609 | 34.2 | 3.42 |
| loads90 | 10 | 4 | 10 | 6104 | 610 | 31.4 | 3.14 |
| loads0 | 10 | 4 | 10 | 6104 | 610 | 34.8 | 3.47 |
| supply_b0_v300 | 22 | 18 | 22 | 13230 | 601 | 58.7 | 2.67 |
| supply_b15_v850 | 22 | 18 | 22 | 13230 | 601 | 60.2 | 2.74 |

The bench read 8.18 CPU minutes at typical, 9.09 at slow and 8.81 at fast in these runs (`quad_base_slow`, `quad_base_fast`). At slow the supply starts need 28 to 32 ns, because the ring grows more slowly there.

The step limit of 3.125 ps gives 320 time points a ns, but every start took 601 to 610. Each tank's noise source (`trrandom` with draws 10 ps apart) sets a breakpoint at every draw. After a breakpoint ngspice cuts the step to a tenth of the one before and restarts at first order, and then doubles it back to 3.125 ps, so a 10 ps draw takes six steps. The `rusage` of the −90° start (typical, 10 ns) splits the rest:

| Part | CPU s |
|---|---|
| Reading and expanding the netlist | 0.97 |
| Operating point (714 iterations) | 1.29 |
| Transient, of which 25.8 s is device evaluation, 3.2 s factoring, 0.8 s solving and 1.7 s truncation error | 33.6 |

The transient takes 3.1 Newton iterations a time point. The bench rewrites and reads the whole waveform every 2 ns, and an ngspice `wrdata` of 18,000 points of eight signals takes 0.06 CPU s, so this costs at most about 0.4 CPU s a start. KLU stays on, because the default solver spends most of its time factoring the extracted `bank_ring` (`doc/failures/layout-bank-ring-simulation-speed.md`).

## Attempts

Each attempt was run on the same busy machine, so CPU seconds from one run to the next vary by about 15 % at the same number of time points.

| Attempt | Run | Result |
|---|---|---|
| The −90° start without the noise sources | the start alone, typical, outside `signoff` | 3293 time points and 24.1 CPU s against 6104 and 35.6, spacings within 0.003° |
| The same with a step limit of 6.25 ps | the start alone, typical | 1701 time points and 17.4 CPU s, spacings moved by up to 0.009°, so the 3.125 ps step was kept |
| The noise switched off (alter to zero) once the first window has been read at 4 ns | `quad_att1_typ`, `quad_att1_slow` | 6.43 and 6.91 CPU minutes, every error within 0.01°, but the supply starts at slow settled at 34 to 36 ns against 28 to 32 ns, close to the 40 ns limit, because the ring grows from the noise for its first 20 ns there |
| Noise draws 50 ps apart at 0.846 µA rms | `quad_own_typ`, `quad_own_slow`, `quad_own_fast` | kept, below |

A coarse step for the first nanoseconds of the supply start was not tried. ngspice holds one step limit for a whole transient, and a second run from the state at the end of the first would need every coil current and the internal nodes of the kit's devices.

## Fix

The noise sources draw every 50 ps at 0.846 µA rms. The density of a held random current at frequency f is σ²·T·sinc²(f·T) for draws T apart, so this matches 1.6 µA in 10 ps steps at 6.4 GHz (within 1.1 % from 6.2 to 6.6 GHz, the ring's range), about 4kTG for the 3 mS loss of a tank. The noise stays on for the whole run. A start then takes 381 to 388 time points a ns, and the ten starts of a corner take 56,681, 63,521 and 52,121 time points at typical, slow and fast against 89,383, 101,382 and 83,386 before. Run one after the other on the same machine, the −90° start at typical took 21.4 CPU s (3878 time points, 12,380 iterations) against 36.4 CPU s (6104 time points, 18,843 iterations) with the 10 ps draws.

| Corner | CPU minutes before | CPU minutes after | `error_deg` before | `error_deg` after |
|---|---|---|---|---|
| typical | 8.18 | 6.42 | 0.907 | 0.907 |
| slow | 9.09 | 5.97 | 0.946 | 0.943 |
| fast | 8.81 | 5.66 | 0.858 | 0.875 |

Each cell gives the run before the change and the run after it (`quad_base_CORNER` and `quad_own_CORNER`, both `signoff sim signoff/quadclock.toml quadrature --corner CORNER --samples 0 -j 1`).

| Start | CPU s, typical | CPU s, slow | CPU s, fast | Error, typical (deg) | Error, slow (deg) | Error, fast (deg) |
|---|---|---|---|---|---|---|
| supply | 71.8 / 42.4 | 106.2 / 45.0 | 57.3 / 46.0 | 0.009 / 0.009 | 0.010 / 0.012 | 0.011 / 0.011 |
| tail | 85.8 / 45.1 | 65.5 / 37.4 | 74.5 / 51.1 | 0.008 / 0.010 | 0.011 / 0.008 | 0.013 / 0.015 |
| minus90 | 36.1 / 25.0 | 33.3 / 24.8 | 45.9 / 39.2 | 0.016 / 0.016 | 0.015 / 0.016 | 0.012 / 0.008 |
| antiphase | 46.7 / 41.9 | 38.7 / 24.6 | 65.0 / 39.5 | 0.114 / 0.092 | 0.036 / 0.038 | 0.101 / 0.022 |
| pairs | 31.3 / 34.7 | 29.8 / 23.8 | 44.2 / 25.7 | 0.033 / 0.031 | 0.026 / 0.026 | 0.026 / 0.024 |
| late30 | 34.2 / 30.4 | 36.2 / 30.4 | 44.2 / 24.7 | 0.011 / 0.011 | 0.011 / 0.009 | 0.018 / 0.014 |
| loads90 | 31.4 / 30.6 | 30.4 / 27.8 | 38.1 / 21.5 | 0.895 / 0.898 | 0.946 / 0.943 | 0.838 / 0.840 |
| loads0 | 34.8 / 34.5 | 41.3 / 34.2 | 43.9 / 20.5 | 0.907 / 0.907 | 0.941 / 0.943 | 0.858 / 0.875 |
| supply_b0_v300 | 58.7 / 51.2 | 82.9 / 58.3 | 57.3 / 35.2 | 0.010 / 0.008 | 0.007 / 0.009 | 0.006 / 0.006 |
| supply_b15_v850 | 60.2 / 49.4 | 80.9 / 52.0 | 58.2 / 36.1 | 0.010 / 0.018 | 0.014 / 0.009 | 0.014 / 0.029 |

`settle_ns` reads 1.455, 1.490 and 1.423 ns at typical, slow and fast, as before within 0.001 ns. Every supply and enable start settles when it did before, or 2 ns on either side.

The noise that each start sees differs from before, so a start that still moves when it is judged can read slightly differently. The antiphase start leaves its pattern on the noise alone, and its reading depends on the draw as much as on the form of the noise. At fast it read 0.101° before and 0.022° after. With `.option seed=2` in place of 1 (the start alone) it read 0.075° with the 10 ps draws and 0.080° with the 50 ps draws at fast, and 0.11° and 0.19° at typical. At fast the `loads0` start's first window read 1.33° instead of 3.17°, so the start was judged on its window ending at 8 ns (0.875°) instead of the one ending at 10 ns (0.858°), and `error_deg` at fast moved from 0.858° to 0.875°.

## Mismatch samples

The 16 samples at typical took 39.8 CPU minutes before (largest 3.06) and 25.6 after (largest 1.95), from `signoff sim signoff/quadclock.toml quadrature --corner typ --samples 16` on b8b9b57 (`quad_base_samples`, one job at a time) and after the change (`quad_own_samples`, two jobs at a time). The worst sample is sample 7 in both, 3.573° before and 3.568° after, and the same six samples miss 3°. Every sample's error is within 0.008° of its value before, and every start's within 0.01° except one. The supply start of sample 3 read 0.962° before and 0.840° after: it still drifts when it is judged, its windows ending at 20, 22 and 24 ns read 0.53°, 0.73° and 0.84° in both runs, and its window ending at 18 ns read 1.22° instead of 2.03°, so it was judged 2 ns sooner. That sample's error is set by its `loads0` start (3.205° and 3.207°).

| Sample | CPU minutes before / after | Error before (deg) | Error after (deg) |
|---|---|---|---|
| 1 | 2.42 / 1.41 | 3.037 | 3.042 |
| 2 | 2.34 / 1.95 | 2.884 | 2.892 |
| 3 | 2.70 / 1.61 | 3.205 | 3.207 |
| 4 | 2.23 / 1.71 | 2.600 | 2.594 |
| 5 | 3.06 / 1.67 | 2.656 | 2.662 |
| 6 | 2.86 / 1.57 | 3.239 | 3.241 |
| 7 | 3.06 / 1.60 | 3.573 | 3.568 |
| 8 | 2.44 / 1.54 | 1.608 | 1.601 |
| 9 | 2.18 / 1.73 | 2.434 | 2.428 |
| 10 | 2.12 / 1.78 | 1.722 | 1.716 |
| 11 | 2.63 / 1.79 | 3.491 | 3.489 |
| 12 | 2.19 / 1.66 | 2.858 | 2.855 |
| 13 | 2.49 / 1.38 | 2.898 | 2.905 |
| 14 | 2.52 / 1.40 | 3.320 | 3.320 |
| 15 | 2.03 / 1.37 | 1.622 | 1.620 |
| 16 | 2.48 / 1.41 | 2.375 | 2.374 |

The bench's time-out (`minutes` in `signoff/quadclock.toml`) is 30 minutes, four times the budget of 7.5 CPU minutes a corner.
