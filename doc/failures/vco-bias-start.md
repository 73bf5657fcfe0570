# Oscillator tails came up 150 ns after en

The quadrature bench's supply-ramp and enable starts read 180° because the ring did not oscillate within 40 ns. The bias core's startup device (M9) injected current from pb into nb, and the pull-down M8 switched it off as soon as nb reached 0.32 V, where the core carries under 1 µA. The core then had to pull pb down by 0.5 V against some 4 pF of mirror gates on its own 10 µA, and the 2.4 pF capacitors on vbn and vvar were charged by 25 µA and through 33 kΩ. After en rose with the supply up (typical, bias alone with its loads) the tails drew nothing until 80 ns, 1.7 mA at 160 ns and 6.3 mA after about 1 µs.

The first fix made M9 pull pb to vss (0.5/0.7 µm) with a 0.5/4 µm pull-up (M7) on its gate, ran the vbn replica at 100 µA (M17 with 20 units, M18 6 µm wide, R6 1.9 kΩ) with 150 fF on vbn and put 600 fF on vtail. The capacitors on vvar and vring stayed at 2.4 pF, because at 150 fF vvar sagged to 0.7 V while the tanks' DC level settled. The tails then drew 5.4 mA 20 ns after en and 6.4 mA at 400 ns, with an overshoot of about 25 % that decays in about 100 ns (a 0.5/0.5 µm M9 overshot 40 %), and settled as before (iref_cp 50.2 µA and 6.35 mA in the four tails at 1 µs).

The ring was still late. In the whole quadrature deck at typical it oscillated from about 25 ns after a supply ramp, and its windows ending at 30, 35 and 40 ns read 101.3°, 87.5° and 90.6°. After an enable the tanks' DC level fell from vdd until about 45 ns and the ring settled by 55 ns. At slow neither start oscillated within 40 ns, and the supply start had not oscillated by 60 ns. The ring starts only once the NMOS gates are within about 0.1 V of their running value, and three delays kept them low. The gate networks (42 kΩ with about 200 fF) followed vbn with 8 ns, and the tanks' fall from vdd pulled them down through CC by another 0.1 to 0.2 V. The startup device released pb above its running value, so at ss and 125 °C pb was still 64 mV high 60 ns after the supply ramp. The enable also restarted the bias core, which the sequencer means to settle 10 µs before the oscillator.

## Attempts

Each line is the supply-ramp start of the whole quadrature deck (schematic), band 8 at vtune 0.575 V unless noted, run to 60 ns. "Settled by" is the end of the second of two windows that agree within 0.5°.

1. Gate bias resistors 10 kΩ: settled by 35 ns at typical, oscillating only from about 55 ns at slow.
2. Attempt 1 and M9 1/0.7 µm: settled by 45 ns at slow.
3. Attempt 1 and M9 2/0.7 µm: settled by 35 ns at slow, band 0 at 0.3 and 0.85 V by 40 ns.
4. Attempt 3 and a 20 fF kick from en to st: settled by 25 ns at typical and 30 ns at slow, band 0 at 0.85 V by 35 ns. Kept.
5. M8's gate on vbn, so that the startup runs until the tails' bias is up: no start, because the supply ramp lifts vbn through the gate networks and M8 holds st low.
6. M7 at 0.5/2 µm: M8 cannot clear st, so M9 stays on (iref_cp 56.8 µA at 5 µs against 50.2 µA, typical, `benches/misc_bias.cir`).
7. Core current four times higher: no gain at slow, and 60 µA more.
8. vbn replica at 200 µA: settled by 45 ns at slow, and 100 µA more.
9. M9 4/0.7 µm: settled by 30 ns at slow, but pb fell to 0.49 V against 0.59 V running.

## Fix

The gate bias resistors RB and RBC in the Colpitts cell are 10 kΩ, so the gates follow vbn within about 2 ns. They load the tank by an estimated 15 µS against its 3 mS, and the least tank amplitude in the blocks bench moved from 0.368 to 0.367 V (typical). M9 is 2/0.7 µm, and C9 (20 fF from en to st) lifts st on the enable edge, the supply ramp included. M9 then takes pb 40 to 100 mV below its running value before M8 clears st, so the mirrors charge vbn and vtail with more than their running current, and the core lets pb back up in about 100 ns.

The oscillator tails have their own enable and run only while both en and en_osc are high (kit NAND x2 into M21, 4 µm wide so that it holds vtail near 0 V against M19's 120 µA).

| Pin | Direction | Function |
|---|---|---|
| en | input | bias core, mirrors and references on |
| en_osc | input | oscillator tails on, only while en is high |

The controller must raise en on leaving reset (the sequencer's BIAS state) and en_osc when the bias wait ends. Both can fall together, because the tails stop whenever en is low.

The kept start overshoots. In the supply start at fast vbn peaks at 1.02 V against 0.68 V running and the tank amplitude at 0.64 V, falling to 0.93 V and 0.58 V by 40 ns. Once settled the bias outputs are as before (iref_cp 50.27 µA against 50.24 µA at typical, 62.07 against 61.90 µA at slow and 47.01 against 46.94 µA at fast, bias supply 0.597 mA at typical, `benches/misc_bias.cir` 5 µs after the supply). In `signoff sim signoff/quadclock.toml quadrature` (schematic) the supply start settles by 25, 30 and 20 ns at typical, slow and fast, the tail start by 30, 25 and 25 ns, and the supply starts at bands 0, 8 and 15 at 0.3 and 0.85 V by 25, 30 to 35 and 20 ns. Every start reads under 0.02° from +90° except the loads start, so `error_deg` is 0.94°, 1.02° and 0.88°. In the 16 mismatch samples of each corner every supply start settles, and the worst start reads 2.59°, 2.46° and 2.83°.
