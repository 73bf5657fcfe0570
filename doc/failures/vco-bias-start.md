# Oscillator tails came up 150 ns after en

The quadrature bench's supply-ramp and enable starts read 180° because the ring did not oscillate within 40 ns. The bias core's startup device (M9) injected current from pb into nb, and the pull-down M8 switched it off as soon as nb reached 0.32 V, where the core carries under 1 µA. The core then had to pull pb down by 0.5 V against some 4 pF of mirror gates on its own 10 µA, and the 2.4 pF capacitors on vbn and vvar were charged by 25 µA and through 33 kΩ. After en rose with the supply up (typical, bias alone with its loads) the tails drew nothing until 80 ns, 1.7 mA at 160 ns and 6.3 mA after about 1 µs.

## Fix

M9 now pulls pb to vss (0.5/0.7 µm), and the pull-up on its gate (M7) is 0.5/4 µm. The vbn replica runs at 100 µA (M17 with 20 units, M18 6 µm wide, R6 1.9 kΩ), four times the first cut's, so vbn charges the eight gate networks of the cells in about 15 ns, and its capacitor is 150 fF. The capacitor on vtail is 600 fF. The capacitors on vvar and vring stay at 2.4 pF: at 150 fF, vvar sagged to 0.7 V while the tanks' DC level settled after an enable. The bias's outputs keep their values once settled (iref_cp 50.2 µA and 6.35 mA in the four tails at 1 µs, as before).

| Time after en (typical, bias alone) | Tail current before | Tail current after |
|---|---|---|
| 20 ns | 0 mA | 5.4 mA |
| 40 ns | 0 mA | 7.7 mA |
| 80 ns | 0 mA | 7.1 mA |
| 400 ns | 5.8 mA | 6.4 mA |

The faster start overshoots by about 25 %, which the core removes with a time constant near 100 ns. A stronger M9 (0.5/0.5 µm) started a few nanoseconds sooner and overshot by 40 %.

## Still open

In the quadrature bench (typical, whole quadrature deck) the ring oscillates from about 25 ns after a supply ramp and settles a few nanoseconds after the 40 ns limit: the windows ending at 30, 35 and 40 ns read 101.3, 87.5 and 90.6°, and the same start at bands 0 and 8 with vtune 0.3 and 0.85 V ended its last two windows 0.5 to 2.3° apart. At band 15 it settled by 40 ns (errors 0.30 and 0.11°). After an enable the tanks' DC level takes until about 45 ns to fall from vdd to its running value, and the ring settles by 55 ns (100 ns run, lags 90.1 and 89.7° in the windows ending at 50 and 55 ns). Under the bench's 40 ns limit both starts read 180° at typical. At the slow corner neither start oscillates within 40 ns. At the fast corner the supply-ramp start settles by 30 ns and the enable start by 40 ns. The remaining delay is the bias core's own start (about 20 ns with M9 at 0.5/0.7 µm) and the cells' AC-coupled gate networks (42 kΩ with about 200 fF each).
