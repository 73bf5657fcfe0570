# Supply pushing of the oscillator

The blocks bench measures supply pushing on the mid band (the band nearest 6.4 GHz at vtune 0.575 V). It reruns the tuning sweep's run of that band at vtune 0.575 V with the supply 50 mV above the corner's, from the same kicked start, and reads both frequencies over 6 to 10 ns. The step reaches the oscillator, its bias cell and the band drivers together, as a step on the chip's supply would. `pushing_mhz_per_v` is the magnitude of the frequency change divided by the step, and the project row allows at most 50 MHz/V at every corner.

## Cause

Three parts of the oscillator follow the supply, and they do not add in the same direction.

- The Colpitts cells hang from vdd through their PMOS devices, so the tanks' DC level is one PMOS gate-source voltage below the supply and moves with it almost one to one (a 50 mV step lifts it by 51 mV at typical and 56 mV at slow). At the slow corner (ss, 1.14 V, 125 °C) the cells are short of headroom, so the swing also grows with the supply (end B from 0.373 to 0.402 V), and the varactors' large-signal capacitance moves with it.
- The coupling varactors in `bank_ring` have their source and drain on the tank node and their gate on `vring`, so they see `vring` minus the tanks' DC level. The frequency falls by 56 to 60 MHz for each volt on `vring` at every corner.
- The bias cell's core and mirrors move `vtail`, `vbn` and the diode reference a little with the supply, and `vvar` follows the reference (4.3 mV for the 50 mV step at typical, 9.3 mV at slow). A higher `vvar` lowers the frequency by 330 to 350 MHz/V.

The table splits the pushing by the part that sees the 50 mV step, with `vring` held by an ideal source at its corner value (oscillator deck `benches/vco_tran.cir` alone, schematic `bank_ring`, band 8 at typical and band 10 at slow, vtune 0.575 V, 6 to 10 ns).

| Part on the stepped supply | Typical (MHz/V) | Slow (MHz/V) |
|---|---|---|
| Cells (the oscillator's own supply branch) | +138 | +309 |
| Cells, with `vring` stepped by the same 50 mV | +82 | not run |
| Bias cell (`vvar`, `vtail`, `vbn`) | −53 | −143 |
| Bias cell with `vvar` held, so `vtail` and `vbn` alone | −23 | −82 |
| Band drivers in `bank_ring` | +19 | +23 |
| Amplitude detector | 0 | −17 |
| All of them | +114 | +190 |

## Attempts

Attempts 1 to 3 were run on the oscillator deck alone (schematic `bank_ring`, band 8 at typical, 10 at slow and 7 at fast, vtune 0.575 V, a 50 mV step). Attempt 4 is the blocks bench with the extracted `bank_ring`.

| Attempt | What was tried | Run | Typical (MHz/V) | Slow (MHz/V) | Fast (MHz/V) |
|---|---|---|---|---|---|
| 1 | Present design: `vvar` from the regulator, `vring` 5/6 of vdd from R9 and R10 | deck, 6 to 10 ns | 68.3 | 139.3 | 45.1 |
| 1 | As 1, read 36 to 40 ns after the start | deck, 36 to 40 ns | 75.0 | 123.0 | not run |
| 2 | `vring` held by an ideal source at its corner value, as a supply-independent reference would hold it | deck, 6 to 10 ns | 114.3 | 189.6 | 91.0 |
| 2 | As 2, read 36 to 40 ns after the start | deck, 36 to 40 ns | 117.2 | 169.9 | not run |
| 3 | `vring` stepped one to one with the supply by an ideal source | deck, 6 to 10 ns | 58.6 | 129.4 | 35.4 |
| 4 | Present design, as 1 | `blocks`, extracted | 61.0 | 130.0 | 40.7 |
| 5 | Present design, both runs to 40 ns | deck, extracted, 6 to 10 ns | 53.1 | 108.1 | 37.7 |
| 5 | As 5, read 36 to 40 ns after the start | deck, extracted, 36 to 40 ns | 60.7 | 99.3 | 20.9 |
| 6 | Amplitude attempt 10: swing reference on `vvar`, integrating loop | deck, extracted, 6 to 10 ns | 82.6 | 125.3 | 24.9 |
| 6 | As 6, read 36 to 40 ns after the start | deck, extracted, 36 to 40 ns | 76.7 | 146.4 | 37.5 |
| 7 | Amplitude attempt 13: as 6 with an 80 µA pair tail | deck, extracted, 6 to 10 ns | 22.6 | 93.4 | 5.6 |
| 7 | As 7, read 36 to 40 ns after the start | deck, extracted, 36 to 40 ns | 62.4 | 110.5 | 34.3 |
| 8 | Amplitude attempt 14: as 7 with the step at 0.395 of `vvar` | deck, extracted, 6 to 10 ns | 47.0 | 103.6 | 4.5 |
| 8 | As 8, read 36 to 40 ns after the start | deck, extracted, 36 to 40 ns | 74.7 | 109.1 | 36.0 |
| 9 | Amplitude attempt 15: as 7 with the step at 0.41 of `vvar` | deck, extracted, 6 to 10 ns | 63.8 | 106.7 | 8.0 |
| 9 | As 9, read 36 to 40 ns after the start | deck, extracted, 36 to 40 ns | 79.7 | 106.7 | 37.2 |
| 9 | As 9 | `blocks`, extracted | 74.0 | 129.0 | 13.0 |

A `vring` that is held against the supply (attempt 2) raises the pushing by 46 to 50 MHz/V at every corner, because the coupling varactors then see the whole step on the tanks' DC level. A `vring` that follows the supply one to one (attempt 3) takes about 10 MHz/V off at every corner, which does not reach the row at typical or slow.

Attempts 5 to 9 ran the oscillator deck alone at band 8 (typical), 10 (slow) and 7 (fast), with both runs taken to 40 ns, while the blocks bench reruns the band nearest 6.4 GHz from its 10 ns sweep run. The two differ by up to 22 MHz/V on the same circuit, and attempts 7 to 9, which differ only in the swing reference, move by up to 41 MHz/V in the window. Compare the deck's figures with each other only, and read a change below about 20 MHz/V as noise.

The swing's part has the sign opposite to the one that the cells' split suggested. In attempt 5 the swing of the settled runs rises from 0.423 to 0.436 V at typical and from 0.419 to 0.442 V at slow with the supply step, because the swing reference is a share of vdd. In attempt 6 the swing is held against the supply (0.408 to 0.409 V at typical, 0.395 to 0.406 V at slow), and the settled pushing rises from 60.7 to 76.7 MHz/V at typical and from 99.3 to 146.4 MHz/V at slow. A larger swing lowers the frequency, by about 0.07 MHz for each millivolt at typical, so the reference that follows vdd was taking pushing off, and a swing that ignores the supply cannot bring the row. In the blocks bench the loop of attempt 9 reads 74.0 MHz/V at typical against 61.5 MHz/V for the present design, and 129.0 against 129.5 MHz/V at slow (README results).

## Fix

No fix is built yet, and `vring` stays on its divider. The slow corner is dominated by the cells themselves, and even a `vring` that follows the supply leaves 129 MHz/V there. The cells' own part is +309 MHz/V there against +138 MHz/V at typical. The swing rises by 4 % for the 50 mV step at slow and by 0.7 % at typical, but attempts 5 and 6 show that a rising swing lowers the frequency, so the difference lies in the tanks' DC level and the varactors' bias rather than in the swing. The row needs the oscillator on a regulated supply, or varactor and coupling varactor biases that are referred to the tanks' DC level rather than to ground.

`tests/test_pushing.py` checks the figure on waveforms of known frequency, with a step of either sign and with runs that hold no clean oscillation.
