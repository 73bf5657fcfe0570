# RF varactor model slowed every oscillator run

The 12 varactors (MVA and MVB in each `colpitts_cell`, MR0 to MR3 in `bank_ring`) used the kit's rfmode=1. It switches on a non-quasi-static channel and the gate, bulk and junction resistor networks, and trap integration then needed reltol 5e-4 (doc/failures/vco-trap-timestep.md). The whole deck ran at about 18 CPU seconds per simulated nanosecond.

The varactors now use rfmode=0, each with an rppd in series with its gate that stands for the gate resistance of the RF model. The resistor was sized from an .ac of one varactor branch at 6.4 GHz (typical, vtune 0 to 1.2 V), where rfmode=1 adds a nearly constant series resistance.

| Varactor | rfmode=1, added series R | Resistor drawn (rppd) |
|---|---|---|
| tuning, 84/0.13 µm, 28 fingers | 38 to 40 Ω | 5.2/0.5 µm, 38.5 Ω |
| ring, 20/0.13 µm, 10 fingers | 26.5 Ω | 7.5/0.5 µm, 26.7 Ω |

## Comparison

The tank Q comes from an .ac of the oscillator at band 8 (typical) with the cells biased off (vtail and vbn at 0 V), driven by four unit currents in the +90° pattern, as the resonance frequency over the -3 dB width of tank 0's impedance. The frequency comes from the oscillator's own transient (band 8, vtune 0.575 V, typical, 10 ns). Both runs used the first cut's cells, before the coupler, the damper and the bias changes were added.

| Figure | rfmode=1 | rfmode=0 with gate rppd | Difference |
|---|---|---|---|
| Oscillation frequency | 6.3703 GHz | 6.3899 GHz | +0.31 % |
| Tank Q at vtune 0.3 V | 6.77 | 7.05 | +4.1 % |
| Tank Q at vtune 0.575 V | 7.61 | 8.11 | +6.6 % |
| Tank Q at vtune 0.85 V | 7.74 | 8.25 | +6.6 % |
| .ac resonance at vtune 0.575 V | 6.6665 GHz | 6.7032 GHz | +0.55 % |

The frequency agrees within 0.5 % and the Q within 10 %, so rfmode=0 is kept. Note that the capacitance models differ: with rfmode=0 a tuning varactor has 6.2 fF less capacitance at vtune 0.85 V and 1.4 fF more at 0.3 V, so its capacitance changes about 24 % more over the tuning range. The oscillator bench's tuning table is measured with rfmode=0.

## Speed

CPU seconds per simulated nanosecond at typical on the present cells, one core, trap integration:

| Deck | rfmode=1, reltol 5e-4 | rfmode=0, default reltol (1e-3) |
|---|---|---|
| Oscillator alone (`benches/vco_tran.cir`, band 8, 10 ns) | 4.48 | 1.39 |
| Whole deck (`netlists/quadclock.spice` with the PHY load, 5 ns) | 17.7 | 6.6 |

The decks of the oscillator and quadrature benches no longer set reltol. `benches/loop_cycles.cir` still sets reltol 5e-4.
