# Oscillator tails came up 150 ns after en

The quadrature bench's supply-ramp and enable starts read 180° because the ring did not oscillate within 40 ns. The bias core's startup device (M9) injected current from pb into nb, and the pull-down M8 switched it off as soon as nb reached 0.32 V, where the core carries under 1 µA. The core then had to pull pb down by 0.5 V against some 4 pF of mirror gates on its own 10 µA, and the 2.4 pF capacitors on vbn and vvar were charged by 25 µA and through 33 kΩ. After en rose with the supply up (typical, bias alone with its loads) the tails drew nothing until 80 ns, 1.7 mA at 160 ns and 6.3 mA after about 1 µs.

## Fix

M9 now pulls pb to vss (0.5/0.7 µm), and the pull-up on its gate (M7) is 0.5/4 µm. The capacitors on vvar, vring and vbn are 150 fF and the one on vtail is 600 fF. The bias's outputs keep their values once settled (iref_cp 50.2 µA and 6.35 mA in the four tails at 1 µs, as before).

| Time after en (typical, bias alone) | Tail current before | Tail current after |
|---|---|---|
| 20 ns | 0 mA | 5.4 mA |
| 40 ns | 0 mA | 7.7 mA |
| 80 ns | 0 mA | 7.1 mA |
| 400 ns | 5.8 mA | 6.4 mA |

The faster start overshoots by about 25 %, which the core removes with a time constant near 100 ns. A stronger M9 (0.5/0.5 µm) started a few nanoseconds sooner and overshot by 40 %.
