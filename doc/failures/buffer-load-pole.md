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
