# Varactor load on vtune was six times the allowance

The filter's drawn C3 of 0.1 pF assumed 0.1 pF of varactor load on vtune. An .ac run of the oscillator at band 8 and the lock point reads 0.91 pF on vtune, because eight tuning varactors of 84 µm have their source and drain on it.
The first settling runs used the 0.1 pF allowance for the behavioural oscillator's load. The loop bench now measures the load at the corner and puts it on vtune in the settling run, and counts it in the filter charge of the ten-cycle run.
With R3 at 4 kΩ the third pole moves from about 200 MHz to about 39 MHz, and below that frequency the load sits in parallel with C2 (0.70 pF), which moves the second pole from about 13 MHz to about 6 MHz. That costs about 12° of phase margin at 3 MHz, not the 4° first estimated here: 47° at the measured 277 MHz/V and 45° at 340 MHz/V, which is the 40 % overshoot of the lock transient. The fix is the four-times pump and filter, where the varactors are small beside C2 (doc/design_review.rst, Q3).
The pump now runs at 600 µA and the filter is R1 4.6 kΩ, C1 56 pF, C2 2.8 pF and R3 2 kΩ, with no drawn C3, because the varactors' own load serves as C3. At the typical corner the loop bench's fit chose band 9 (lock point 0.478 V), whose gain is 366, 304 and 242 MHz/V at 0.3, 0.575 and 0.85 V. With the measured pump current (601 µA at 0.575 V, bias block reference) and the filter's .ac impedance with the oscillator on vtune, `benches/loopgain.py` gives 4.11 MHz and 55.2° at 0.3 V, 3.71 MHz and 58.3° at 0.575 V, and 3.07 MHz and 60.2° at 0.85 V (schematic).
The margin at the other corners is in `loop-gain-slow.md`.
