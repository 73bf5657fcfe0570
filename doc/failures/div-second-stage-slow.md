# Second stage stalled at the slow corner

With 400 Ω loads and a 12 µm latch pair, the second `cml_div2` (25 µA in) divided at typical, but at ss, 1.14 V and 125 °C it stalled at every input from 2.45 to 4.1 GHz with 0.2 V per side (differential swing 9 mV). The full chain in `benches/div.py` with SIGNOFF_CORNER=slow lost the 200 MHz output for the same reason.

At half current and high temperature the latch pair's hold gain fell below 1. The loads went to 500 Ω and the latch pair to 16 µm. The stage then divides 2.45 to 4.1 GHz with 0.2 V per side at the slow, typical and fast corners.
