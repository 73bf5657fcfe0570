# Varactor load on vtune was six times the allowance

The filter's drawn C3 of 0.1 pF assumed 0.1 pF of varactor load on vtune. An .ac run of the oscillator at band 8 and the lock point reads 0.91 pF on vtune, because eight tuning varactors of 84 µm have their source and drain on it.
The first settling runs used the 0.1 pF allowance for the behavioural oscillator's load. The loop bench now measures the load at the corner and puts it on vtune in the settling run, and counts it in the filter charge of the ten-cycle run.
With R3 at 4 kΩ the third pole moves from about 200 MHz to about 39 MHz, which costs some 4° of phase margin at 3 MHz and attenuates the 200 MHz ripple more. The filter values are not changed yet.
