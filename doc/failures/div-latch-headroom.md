# CML latch without regeneration

The first `cml_div2` stacked a tail mirror (60 µm, L = 0.26 µm), an 8 µm clock pair, 6 µm track and 4 µm latch pairs and 300 Ω loads. Driven alone at 6.4 GHz with 0.35 V per side, its outputs sat at the balanced point with 2.5 mV of swing, and it did not divide at 1 GHz either.

The operating point showed the tail node at 45 to 130 mV, so the tail was in triode and the latch pairs were starved. A static hold test with an ideal 1.5 mA tail showed that a 4 µm latch pair never regenerates (gm R below 1), while 12 µm and wider latch fully.

The tail was removed. Each clock transistor is now the mirror output, its gate biased from the iref diode through the 10 kΩ rppd behind the coupling MIM, which frees about 0.3 V for the latch. The latch pair went to 16 µm and the loads to 500 Ω. The stage then divides from 4.9 to 8.2 GHz at 0.25 V per side (`benches/div.py`, typical).
