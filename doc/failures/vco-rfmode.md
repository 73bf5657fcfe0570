# RF varactor model slowed every oscillator run

The 12 varactors (MVA and MVB in each `colpitts_cell`, MR0 to MR3 in `bank_ring`) used the kit's rfmode=1. It switches on a non-quasi-static channel and the gate, bulk and junction resistor networks, and trap integration then needed reltol 5e-4 (`doc/failures/vco-trap-timestep.md`). The whole deck ran at about 18 CPU seconds per simulated nanosecond.

## Fix

The varactors use rfmode=0, each with an rppd in series with its gate that stands for the RF model's gate resistance. An .ac of one varactor branch at 6.4 GHz (typical, vtune 0 to 1.2 V) shows rfmode=1 adding a nearly constant series resistance, 38 to 40 Ω for the tuning varactor (84/0.13 µm, 28 fingers) and 26.5 Ω for the ring varactor (20/0.13 µm, 10 fingers). The resistors drawn are 5.2/0.5 µm (38.5 Ω) and 7.5/0.5 µm (26.7 Ω).

On the first cut's cells at band 8 and typical, the oscillator's own transient (vtune 0.575 V, 10 ns) runs at 6.3899 GHz against 6.3703 GHz (+0.31 %). The tank Q, from an .ac of the oscillator with the cells biased off and four unit currents in the +90° pattern, is 7.05, 8.11 and 8.25 at vtune 0.3, 0.575 and 0.85 V against 6.77, 7.61 and 7.74 (+4.1 to +6.6 %), and the .ac resonance at 0.575 V moves by +0.55 %. The frequency agrees within 0.5 % and the Q within 10 %, so rfmode=0 is kept. Note that the capacitance models differ. With rfmode=0 a tuning varactor has 6.2 fF less at vtune 0.85 V and 1.4 fF more at 0.3 V, so its capacitance changes about 24 % more over the tuning range, and the oscillator bench's tuning table is measured with rfmode=0.

At typical on one core with trap integration, the oscillator alone (`benches/vco_tran.cir`, band 8, 10 ns) runs at 1.39 CPU seconds a simulated nanosecond against 4.48, and the whole deck (`netlists/quadclock.spice` with the PHY load, 5 ns) at 6.6 against 17.7. The decks of the oscillator and quadrature benches no longer set reltol, and `benches/loop_cycles.cir` still sets 5e-4.
