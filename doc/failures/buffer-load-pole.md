# Output buffer's load pole and the PHY load difference

The first buffer loaded each output with 277 Ω into about 180 fF (150 fF of PHY load, its drains and wiring), a pole near 3.2 GHz, and biased the input gates from a 0.75·vdd divider. At ss, 1.14 V and 125 °C the tail's drain fell to 0.115 V, below the mirror's saturation voltage.

## Fix

The loads are 13/4 µm rppd, about 83 Ω, so the pole sits near 11 GHz, and the tail carries about 3.3 mA (70 units of `iref`). The gates are biased from a replica: a 0.7/0.13 µm device at the input pair's current density on top of a 5 kΩ rppd carrying a copy of `iref`, so `vb` sits one input Vgs above 0.25 V and the tail's drain follows it at every corner.

| Buffer alone, 0.4 V sine at 6.4 GHz on each input, 150 fF per output | Typical | Slow | Fast |
|---|---|---|---|
| Tail drain, mean, first buffer | 0.167 V | 0.129 V | 0.227 V |
| Tail drain, mean, replica bias | 0.271 V | 0.220 V | 0.301 V |
| Output phase moved by 5 % more load, first buffer | 1.19° | 1.15° | 1.20° |
| Output phase moved by 5 % more load, replica bias and 83 Ω | 0.95° | 1.04° | 0.89° |

## What the pole does not buy

Moving the pole above 10 GHz did not remove the cost of unequal loads. For a single pole at x = ωRC, a load change ΔC moves the phase by x/(1+x²)·ΔC/C, which is about the same at x = 2 (the first buffer) and x = 0.6 (the present one). Only a pole far above the clock (x below 0.2) would bring the cost under 0.5°, and with 150 fF that needs under 30 Ω and a swing of about 0.1 V. The quadrature bench's loads start (+90° kick, clk90 loaded 5 % more than clk0) reads 0.94° at typical and 1.03° at slow (schematic, run with this buffer and the cells as they stood before the bias changes of the same commit), inside the 3° limit on its own. The loads start is not combined with the mismatch samples, whose settled starts read up to 2.4°, so the two together are not checked.

## Two stages, tried and not kept

A development copy of the buffer alone (`benches/misc_buffer.cir` with `iref` from the bias cell, 0.35 V sine at 6.4 GHz on each input, 150 fF per output) shows that the present buffer's pole is 10.3 GHz at typical and 9.6 GHz at slow, and that its tail leaves saturation at ss and 125 °C (drain 0.087 V below the tail's saturation voltage).

A two-stage buffer was drawn to meet both: a first stage with a 16 µm pair and 420 Ω loads on about 2.0 mA, AC-coupled into a second stage with a 60 µm pair and 33 Ω loads on about 7.5 mA, and one replica at both pairs' current density for all four gates.

| Attempt | Pole | 5 % load | Swing | Tail headroom at slow | Input | Run |
|---|---|---|---|---|---|---|
| Present buffer: 83 Ω, 3.3 mA, 24 µm pair | 10.3 GHz (9.6 at slow) | 0.96° | 124 mV | −0.087 V | 40.5 fF | buffer alone |
| One stage, 29 Ω, 8.5 mA, 24 µm pair | 30 GHz | 0.45° | 88 mV | −0.13 V | 44 fF | buffer alone |
| One stage, 23 Ω, 9.5 mA, 24 to 48 µm pair | 33 to 37 GHz | 0.36 to 0.38° | 77 to 83 mV | | 44 to 60 fF | buffer alone |
| Two stages, 24 µm first pair, a replica for each stage | 21 GHz | 0.46° | 123 mV | −0.07 V | 47 fF | buffer alone |
| Two stages, 16 µm first pair, one replica on four units of `iref` | 20.0 GHz (18.3 at slow) | 0.47° | 117 mV | +0.008 V | 35.1 fF | buffer alone |

The last one read 0.45° at typical and 0.48° at slow in the quadrature bench's loads start, and the loop bench's supply power rose from 27.6 to 43.0 mW at typical. Its 16 mismatch samples at typical (`signoff sim ... quadrature --corner typ`, extracted ring, 3.125 ps step) read up to 3.13° (sample 6, supply start) and 2.90° (sample 12), over the 3° row, against a worst of 2.13° for the present buffer in the sign-off run on 8ab30e7. The second stage's pair and loads add their own mismatch to each output's phase. The two-stage buffer was therefore not kept, and the present buffer stays with its pole and its slow-corner headroom short of the design review's fix.
