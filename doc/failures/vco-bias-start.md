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

## Ring still late after the first fix

In the quadrature bench (typical, whole quadrature deck) the ring oscillated from about 25 ns after a supply ramp and settled a few nanoseconds after the 40 ns limit: the windows ending at 30, 35 and 40 ns read 101.3, 87.5 and 90.6°. After an enable the tanks' DC level took until about 45 ns to fall from vdd to its running value, and the ring settled by 55 ns. Both starts read 180° at typical. At the slow corner neither start oscillated within 40 ns, and the supply start did not oscillate within 60 ns.

The ring starts only once the NMOS gates are within about 0.1 V of their running value. Three delays kept them low. The gate networks (42 kΩ with about 200 fF) followed vbn with 8 ns, and the tanks' fall from vdd pulled them down through CC by another 0.1 to 0.2 V. The bias core's startup device pulled pb down on about 100 µA against 5 pF of mirror gates and released it above its running value, so at ss and 125 °C pb was still 64 mV above its running value 60 ns after the supply ramp. The enable also restarted the bias core, which the controller's sequencer means to settle 10 µs before the oscillator.

## Second fix

The gate bias resistors RB and RBC in the Colpitts cell are now 10 kΩ, so the gates follow vbn within about 2 ns. They load the tank through CC and CNC by an estimated 15 µS against its 3 mS, and the blocks bench's least tank amplitude moved from 0.368 to 0.367 V (typical).

The bias cell's startup device M9 is 2/0.7 µm, and a 20 fF capacitor (C9) from en to st lifts st on the enable edge, the supply ramp included, so the pull starts without waiting for the 2 µA pull-up. M9 now takes pb 40 to 100 mV below its running value before M8 clears st, so the mirrors charge vbn and vtail with more than their running current. The core then lets pb back up with a time constant near 100 ns.

The oscillator tails have their own enable (en_osc). The tails run only while both en and en_osc are high (kit NAND x2 into M21), so the bias can settle first. M21 is 4 µm wide so that it holds vtail near 0 V against M19's 120 µA while the bias runs.

| Pin | Direction | Function |
|---|---|---|
| en | input | bias core, mirrors and references on |
| en_osc | input | oscillator tails on, only while en is high |

In the top netlist (netlists/quadclock.spice) en_osc is a new port next to en. The controller must raise en on leaving reset (the sequencer's BIAS state) and raise en_osc when the bias wait ends, where it raises en today. When the IP is disabled both can fall together, because the tails stop whenever en is low.

## Attempts

Each figure is the supply-ramp start of the whole quadrature deck (schematic), run to 60 ns with internal nodes saved, band 8 and vtune 0.575 V unless noted. "Settled by" is the end of the second of two windows that agree within 0.5°.

| Attempt | What was tried | Typical | Slow |
|---|---|---|---|
| 1 | Gate bias resistors 10 kΩ | settled by 35 ns | oscillates from about 55 ns |
| 2 | Attempt 1, and M9 1/0.7 µm | not run | settled by 45 ns |
| 3 | Attempt 1, and M9 2/0.7 µm | not run | settled by 35 ns, band 0 at 0.3 and 0.85 V settled by 40 ns |
| 4 | Attempt 3, and the 20 fF kick on st | settled by 25 ns | settled by 30 ns, band 0 at 0.85 V settled by 35 ns |

Attempt 4 is kept. These variants were dropped:

| Variant | Result |
|---|---|
| M8's gate on vbn, so the startup runs until the tails' bias is up | no start: the supply ramp lifts vbn through the gate networks and M8 holds st low |
| M7 at 0.5/2 µm, a faster pull-up | M8 cannot clear st, so M9 stays on (iref_cp 56.8 µA at 5 µs against 50.2 µA, typical, benches/misc_bias.cir) |
| Core current four times higher | no gain at the slow corner, and 60 µA more |
| vbn replica at 200 µA | settled by 45 ns at slow, and 100 µA more |
| M9 4/0.7 µm | settled by 30 ns at slow, but pb fell to 0.49 V against 0.59 V running |

The kept start overshoots. In the supply start at the fast corner vbn peaks at 1.02 V against 0.68 V running and the tank amplitude at 0.64 V, falling to 0.93 V and 0.58 V by 40 ns. At the slow corner vbn reaches 0.87 V by 40 ns against 0.80 V running. With the startup released and the bias settled, the outputs are as before (typical, benches/misc_bias.cir, 5 µs after the supply: iref_cp 50.27 µA against 50.24 µA, bias supply 0.597 mA). At slow iref_cp reads 62.07 µA against 61.90 µA and at fast 47.01 µA against 46.94 µA.

## Results

From `signoff sim signoff/quadclock.toml quadrature` (schematic) at each corner, nominal devices. Each entry is the end of the window by which the start settled.

| Start | Typical | Slow | Fast |
|---|---|---|---|
| supply, band 8, 0.575 V | 25 ns | 30 ns | 20 ns |
| tail (en_osc with the bias running) | 30 ns | 25 ns | 25 ns |
| supply, bands 0, 8 and 15 at 0.3 and 0.85 V | 25 ns | 30 to 35 ns | 20 ns |

Every start reads under 0.02° from +90° except the loads start, so `error_deg` is 0.94° at typical, 1.02° at slow and 0.88° at fast. In the 16 mismatch samples of each corner every supply-ramp start settles, and the worst start reads 2.59° at typical, 2.46° at slow and 2.83° at fast.
