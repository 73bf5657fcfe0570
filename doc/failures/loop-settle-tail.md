# Settling run read on the filter's tail

The loop bench stopped the 500 ps step at 0.7 µs. R1·C1 is 275 ns, so the detector error was still moving there: over the last 40 edges it went from -21.2 to -10.4 ps at typical and from -26.5 to -18.4 ps at slow (sign-off run on 473d7c3). `lock_error_ps` and both overshoot rows were read against the mean of the last 20 edges (-12.5 and -21.5 ps), while the same deck run to 1.5 µs settles at about -3.2 and -8.4 ps.

## Attempts

1. Settled error as the mean of the 0.7 µs run's last 20 edges (until 473d7c3): 9 to 13 ps away from where the deck settles.
2. A run started in lock alone, 0.25 µs long, its first edge within 2 ps of the reference (`make lock` on 61086bf, typical, kit-cell detector): -3.35 ps over its last 20 edges, which move by -0.18 ps, in 1.1 CPU minutes.

## Fix

The loop bench runs the deck twice. A run started in lock reads the settled error over its last 20 edges (`settled_error_ps`) and prints their change (`settled_change_ps`). The 500 ps step runs in one ngspice session, stopped at 0.7 µs, and goes on in stretches of 0.1 µs until the mean of its last 20 edges is within 1 ps of the settled error (at most 2 µs, else the bench fails). It prints where it stopped and its own change over the last 20 edges. `lock_error_ps` is read over the last 20 edges of that settled run, and both overshoot rows read past the settled error.

The loop bench on e30d005 (transistor detector, schematic settling runs) settles at 8.40, 6.00 and 4.31 ps at typical, slow and fast, the run in lock moving by -0.04, 0.17 and -0.18 ps over its last 20 edges. The step runs stop at 1.4, 1.5 and 1.1 µs, their last 20 edges moving by 0.15, 0.17 and 0.23 ps. The settling parts take about 3.5 CPU minutes a corner more than the 0.7 µs run did.

## Lead and lag

`make settle-both` runs the 500 ps step as a lag and as a lead from the same preset, each until settled. On e30d005 (schematic settling runs) the lag overshoots 14.7 % at typical and 20.6 % at slow, the lead 8.7 % and 12.3 %, past the settled error. The two answers depart from mirror images by up to 65 ps (typical) and 60 ps (slow) edge by edge, and the model's two directions agree within 0.2 ps. UP alone draws 600 µA from the dump node through the DN source, and the follower holds dump less well while it sources than while it sinks (at DC dump moves 189 mV with UP alone and 63 mV with DN alone, `pump-dump-offset.md`), which is where the lag's extra overshoot is looked for next.
