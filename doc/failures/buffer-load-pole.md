# Output buffer's load pole and the PHY load difference

The first buffer loaded each output with 277 Ω into about 180 fF (150 fF of PHY load, its drains and wiring), a pole near 3.2 GHz, and biased the input gates from a 0.75·vdd divider. At ss, 1.14 V and 125 °C the tail's drain fell to 0.115 V, below the mirror's saturation voltage.

## Fix

The buffer is one stage. The loads are 13/3.6 µm rppd, about 75 Ω, and the tail is 80 units of 8/0.25 µm mirrored from `iref`, about 3.8 mA at typical. The gates are biased from a replica: a 0.7/0.13 µm device at the input pair's current density on top of a 14 µm rppd (about 7 kΩ) carrying a copy of `iref`, so `vb` sits one input Vgs above about 0.35 V and the tail's drain follows it. The copy comes from a 32/0.5 µm PMOS pair, whose low drop lets `vb` sit close to the supply. The input pair (24/0.13 µm) and the 6×6 µm coupling MIMs are unchanged.

The short, wide tail units lower the tail's Vdsat at ss and 125 °C from 0.274 to 0.189 V, and the larger replica drop raises the tail's drain. At ss, 1.14 V and 125 °C the replica's PMOS leaves saturation and carries 36 µA of the 65 µA that its diode takes, so `vb` stays about 70 mV under the supply (1.071 V). The tail still clears its Vdsat there.

`make buffer` runs the buffer alone (`benches/misc_buffer.cir`, `iref` from the bias cell, 0.35 V sine at 6.4 GHz on each input through 50 Ω, 150 fF per output, schematic) at typical, slow, fast and ss at 1.14 V and −40 °C. The pole is the −3 dB point of the differential gain from the gates to the outputs. The tail headroom is the tail drain's mean less the tail's Vdsat over the last 2 ns of the transient, and the pair's headroom is its Vds less its Vdsat at the crossing point.

| Buffer alone, kept buffer | Typical | Slow | Fast | ss, 1.14 V, −40 °C |
|---|---|---|---|---|
| Pole (GHz) | 12.56 | 11.42 | 13.82 | 11.41 |
| Tail drain over its Vdsat (mV) | +182.6 | +50.5 | +246.5 | +170.6 |
| Input pair's Vds over its Vdsat (mV) | 476.6 | 423.9 | 527.5 | 606.6 |
| Differential output (mV peak to peak) | 514.4 | 539.9 | 479.0 | 412.1 |
| Supply current (mA) | 3.94 | 4.42 | 3.91 | 2.33 |
| Input capacitance of each side (fF) | 21.68 | 22.22 | 21.14 | 21.87 |
| `vb` (V) | 1.100 | 1.071 | 1.107 | 1.026 |

The same deck reads the previous buffer (83 Ω, 70 units of 4/0.5 µm, 5 kΩ replica resistor, 8/1 µm PMOS copy) at 11.33, 10.28, 12.49 and 10.31 GHz, with the tail at +61.7, −77.3, +127 and +90.6 mV over its Vdsat, 490.8, 527.9, 446.1 and 389.9 mV peak to peak and 20.27 fF of input capacitance at typical. The earlier figures of 10.3 and 9.6 GHz came from a development copy of the deck that was not kept, and they are not the same measurement. The deck now takes `iref` from the bias cell instead of an ideal 50 µA source, because the bias cell gives about 30 % less current at ss and −40 °C, and that corner sets the least swing.

## What the pole does not buy

Moving the pole above 10 GHz did not remove the cost of unequal loads. For a single pole at x = ωRC, a load change ΔC moves the phase by x/(1+x²)·ΔC/C, which is about the same at x = 2 (the first buffer) and x = 0.6 (the 83 Ω buffer). Only a pole far above the clock (x below 0.2) would bring the cost under 0.5°, and with 150 fF that needs under 30 Ω and a swing of about 0.1 V. The quadrature bench's loads start (+90° kick, clk90 loaded 5 % more than clk0) reads 0.93° at typical with the 83 Ω buffer (sign-off run on 2125856) and 0.88° with the kept buffer (`quadrature` at typical, extracted ring). The loads start is not combined with the mismatch samples, so the two together are not checked.

## Attempts

The first fix kept one stage with 13/4 µm rppd loads (about 83 Ω), 70 units of a 4/0.5 µm mirror (about 3.3 mA) and the replica on a 5 kΩ rppd.

| Buffer alone, 0.4 V sine at 6.4 GHz on each input, 150 fF per output | Typical | Slow | Fast |
|---|---|---|---|
| Tail drain, mean, first buffer | 0.167 V | 0.129 V | 0.227 V |
| Tail drain, mean, replica bias | 0.271 V | 0.220 V | 0.301 V |
| Output phase moved by 5 % more load, first buffer | 1.19° | 1.15° | 1.20° |
| Output phase moved by 5 % more load, replica bias and 83 Ω | 0.95° | 1.04° | 0.89° |

A two-stage buffer was drawn first: a 16 µm pair with 420 Ω loads on about 2.0 mA, AC-coupled into a 60 µm pair with 33 Ω loads on about 7.5 mA, and one replica at both pairs' current density for all four gates. It read 0.45° at typical and 0.48° at slow in the loads start, and the loop bench's supply power rose from 27.6 to 43.0 mW at typical. Its 16 mismatch samples at typical (extracted ring, 3.125 ps step) read up to 3.13° (sample 6, supply start) and 2.90° (sample 12), over the 3° row, against a worst of 2.13° for the 83 Ω buffer in the sign-off run on 8ab30e7. The second stage's pair and loads add their own mismatch to each output's phase, so it was not kept.

These rows came from the development copy of the buffer-alone deck (`iref` from the bias cell, 0.35 V sine at 6.4 GHz on each input, 150 fF per output).

| Attempt | Pole | 5 % load | Swing | Tail headroom at slow | Input | Run |
|---|---|---|---|---|---|---|
| 83 Ω, 3.3 mA, 24 µm pair | 10.3 GHz (9.6 at slow) | 0.96° | 124 mV | −0.087 V | 40.5 fF | buffer alone |
| One stage, 29 Ω, 8.5 mA, 24 µm pair | 30 GHz | 0.45° | 88 mV | −0.13 V | 44 fF | buffer alone |
| One stage, 23 Ω, 9.5 mA, 24 to 48 µm pair | 33 to 37 GHz | 0.36 to 0.38° | 77 to 83 mV | | 44 to 60 fF | buffer alone |
| Two stages, 24 µm first pair, a replica for each stage | 21 GHz | 0.46° | 123 mV | −0.07 V | 47 fF | buffer alone |
| Two stages, 16 µm first pair, one replica on four units of `iref` | 20.0 GHz (18.3 at slow) | 0.47° | 117 mV | +0.008 V | 35.1 fF | buffer alone |

The one-stage buffer was then resized with `benches/misc_buffer.cir` as it now stands (schematic). Every row keeps the 24/0.13 µm pair and the 6×6 µm coupling MIMs unless it says otherwise. "Cold" is ss, 1.14 V and −40 °C, and the output is the differential peak to peak at cold, the least of the corners.

| Attempt | Pole, slow / cold (GHz) | Tail headroom, slow / cold (mV) | Output at cold (mV) | Input at slow (fF) | Run |
|---|---|---|---|---|---|
| 83 Ω, 70 units of 4/0.5 µm, 5 kΩ replica, 8/1 µm PMOS copy | 10.28 / 10.31 | −77.3 / +90.6 | 389.9 | 21.39 | buffer alone, slow and cold |
| 73 Ω (13/3.5 µm), 80 units of 4/0.5 µm, 7 kΩ | 11.67 / 11.71 | −79.3 / +102.5 | 399.7 | 21.61 | buffer alone, slow and cold |
| 73 Ω, 80 units of 8/0.5 µm, 6 kΩ | 11.67 / 11.70 | −46.9 / +115.2 | 417.5 | 22.27 | buffer alone, slow and cold |
| 73 Ω, 80 units of 16/0.5 µm, 7 kΩ, 24/1 µm PMOS | 11.72 / 11.72 | +17.4 / +167.4 | 447.4 | 23.20 | buffer alone, slow and cold |
| 73 Ω, 72 units of 16/0.5 µm, 7 kΩ, 24/1 µm PMOS | 11.70 / 11.72 | +36.9 / +181.4 | 418.6 | 22.93 | buffer alone, slow and cold |
| The same with a 32 µm pair | 11.53 / 11.50 | +80.0 / +206.4 | 422.2 | 26.60 | buffer alone, slow and cold |
| The same with 5.3 µm coupling MIMs | 11.53 / 11.50 | +76.6 / +198.8 | 388.7 | 23.70 | buffer alone, slow and cold |
| 73 Ω, 72 units of 8/0.25 µm, 7 kΩ, 24/1 µm PMOS | 11.69 / 11.72 | +55.0 / +187.0 | 376.2 | 21.88 | buffer alone, slow and cold |
| 75 Ω (13/3.6 µm), 80 units of 8/0.25 µm, 7 kΩ, 24/1 µm PMOS | 11.40 / 11.41 | +36.5 / +173.1 | 412.1 | 22.18 | buffer alone, slow and cold |
| 75 Ω, 80 units of 8/0.25 µm, 8 kΩ, 32/0.5 µm PMOS | 11.42 / 11.41 | +55.1 / +184.2 | 415.4 | 22.23 | buffer alone, slow and cold |
| The same with a 28 µm pair | 11.34 / 11.30 | +78.1 / +197.8 | 418.7 | 24.12 | buffer alone, slow and cold |
| Kept: 75 Ω, 80 units of 8/0.25 µm, 7 kΩ, 32/0.5 µm PMOS | 11.42 / 11.41 | +50.5 / +170.6 | 412.1 | 22.22 | buffer alone, all four corners |

A wider tail at 0.5 µm length lowers its Vdsat, but its drain junctions hold the tail node still, so each input sees its whole gate capacitance and the input grows by 2 to 3 fF. The 0.25 µm units reach the same Vdsat with half the junction. A wider pair gives the most headroom but adds 2 to 5 fF to each tank, and smaller coupling MIMs to win that back cost the gate swing, which took the output at cold to 389 mV. The 8 kΩ replica resistor gains only 5 mV at slow, where the PMOS copy has already left saturation, and puts `vb` 87 mV under the supply at typical, so the 7 kΩ resistor was kept.

The kept buffer was then run in the whole decks, each with the extracted `bank_ring`.

| Figure | Before | Kept buffer | Run |
|---|---|---|---|
| Loads start at typical | 0.93° | 0.88° | `quadrature --corner typ` |
| Worst of 16 mismatch samples at typical | 2.37° | 2.40° (sample 11) | `quadrature --corner typ` |
| Loads start at slow | 0.99° | 0.94° | `quadrature --corner slow --samples 0` |
| Supply power in lock at typical | 27.6 mW | 29.1 mW | `loop --corner typ` |
| Spread of the four tank capacitances at typical | 0.01 fF | 0.015 fF (678.3 fF each) | `blocks --corner typ` |
| Lowest and highest frequency at typical | 5.71 and 6.75 GHz | 5.714 and 6.751 GHz | `blocks --corner typ` |

The "before" figures are from the sign-off run on 2125856. Sample 6, which read 3.13° with two stages, reads 2.23°.
