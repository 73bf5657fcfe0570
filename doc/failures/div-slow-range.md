# Upper frequency limit at the slow corner

The divider chain must divide by 32 from 4.9 GHz up to 1.15 times the oscillator's highest frequency (band 15 with vtune at vdd). The blocks bench drives the chain with that run's least tank amplitude through 50 Ω, searches the highest input that still divides in 5 % steps from the limit, five runs at most, and prints it over the limit as `divider_range_ratio`, which must be at least 1 at every corner.

With one `cml_div2` for all three stages, the chain at ss, 1.14 V and 125 °C stalled at 8.013 GHz and divided at 7.631 GHz, so the blocks bench at slow read 0.952 (schematic). The oscillator's highest frequency in that run was 6.968 GHz with 0.408 V on the tanks. Typical and fast still divided at the fifth step (1.216).

The first stage is load-limited. Driven alone at slow it divides 8.2 GHz into 15 fF, gives reduced swing into 30 fF and fails 7.5 GHz into 45 fF. In the chain each of its I outputs carried the second stage's clock input (28 fF), 5 fF of wiring and the stage's own gates.

## Attempts

All at slow, schematic, with the input at the limit of that run.

- One `cml_div2` for all three stages (8.013 GHz, 0.408 V): stalls, ratio 0.952.
- The first stage's clock pair narrowed from 12 to 8 µm (35 to 27 fF on each tank): the limit did not move.
- A half-scale second stage in a copy of the netlist (8.035 GHz, 0.336 V): divides.
- The half-scale second stage with the first stage's load resistors 20 % shorter (8.035 GHz, 0.336 V): divides.
- `cml_div2_half` in the product netlist (8.021 GHz, 0.414 V): divides, ratio 1.103.

## Fix

The second stage is a cell of its own, `cml_div2_half`. Every transistor, the bias diode too, has half the width of `cml_div2`, so the stage runs at half current with the first stage's current density. It still takes 25 µA from the bias cell's `iref_d2`, and the tails are 12 times the diode (300 µA each). The load resistors are twice as long (about 1 kΩ), which keeps the swing, and the coupling capacitors have half the area (75 fF). Its clock input is 17 fF (single-ended AC at 3.2 GHz) against 28 fF. The dummy MIMs on the first stage's Q outputs and on the twin's four outputs (xl1 to xl6 in `netlists/divider.spice`) are 3.32 µm squares of the same 17 fF, so all four tanks stay loaded alike.

The blocks bench (`signoff sim signoff/quadclock.toml blocks`, schematic) then reads a `divider_range_ratio` of 1.216 at typical (divides at 9.913 GHz), 1.103 at slow (divides at 8.843 GHz, stalls at 9.286 GHz) and 1.216 at fast (divides at 10.026 GHz), against oscillator tops of 7.092, 6.975 and 7.173 GHz with 0.448, 0.414 and 0.452 V on the tanks. `tank_cap_spread_ff` reads 0.023, 0.062 and 0.118. The chain alone (`div.chain` in `benches/div.py`) divides by 32 with full CMOS swing from 4.9 GHz up to 8.4 GHz at slow and 8.6 GHz at typical and fast, with 0.25 V per side and with each corner's tank amplitude. At slow with 0.25 V per side the new second stage gives the converter ±0.53 V at 4.9 GHz and ±0.46 V at 8.0 GHz, against ±0.39 V and ±0.27 V at 4.9 and 7.0 GHz from the former stage, and its supply current at 6.4 GHz and 0.35 V per side fell from 1.83 to 1.36 mA at typical and from 1.47 to 1.13 mA at slow.
