# Oscillator fit missed the loaded ring by 0.7 %

The first ten-cycle transistor run was preset from the oscillator bench's fit of band 8, which put 6.4 GHz at vtune 0.510 V. In the whole transistor deck the ring ran at 6.358 GHz at that voltage, 0.66 % low, which drifts the feedback by 33 ps every reference cycle and would miscount within ten cycles.
The oscillator bench loaded each tank with 30 fF, while the divider's first stage and the output buffer present 27.0 and 21.8 fF.
The fix loads the oscillator bench with 49 fF on each tank, and the tank capacitance run now attaches both first divider stages and both buffers. The ten-cycle run also reads the ring's frequency from a short run of the same deck and corrects the preset vtune by the fitted gain until it is within 0.15 % (6.394 GHz at 0.654 V after one correction).
