# Half-width tuning varactors do not move a model row at typical

The circuit fault in `tests/faults/tuning_varactor_half_width.patch` draws both tuning varactors of the Colpitts cell (MVA and MVB) at 42 µm in 14 fingers instead of 84 µm in 28, so every cell of the ring has half its tuning varactor. It was applied to a copy of the tree (cells/colpitts_cell.sch as of commit 4c3fa2b) and the model's fit and runs were made there at the typical corner. The slow and fast corners were not run with the fault.

| Figure | Fault | Design | Source |
|---|---|---|---|
| Band 8 at vtune 0.3 and 0.85 V | 6.523 and 6.621 GHz | 6.267 and 6.429 GHz | oscillator bench, schematic |
| Band overlap | 0.127 of a step | 1.07 of a step | oscillator bench, schematic |
| Varactor load on vtune | 439 fF | 854 fF | varactor load run, schematic |
| Drift over −40 to 125 °C | vtune 0.486 to 0.608 V, no band step | 0.723 to 0.741 V, no band step | model drift runs |
| Relock after a granted step | 3.81 µs, settling at 0.383 V | 3.83 µs, settling at 0.540 V | model relock run |
| Search at the overlap limit, 16 trials | no `cal_fail` | no `cal_fail` | model search runs |

The ring loses about half its gain and runs about 4 % faster, so the search picks code 6 instead of 8. The band overlap fails the blocks bench's `band_overlap` row (at least 0.333, schematic), but no model row moves past its limit. The drift grows to 0.12 V of vtune inside 0.3 to 0.85 V, and a granted step lands 33 mV above `vt_lo`. The loop bench fits its own gain from the faulty oscillator, so the step agreement is not expected to move either.

The half-width varactor is therefore not kept as a fault entry. The circuit fault that must move a model row is the filter's R1 drawn with its width and length swapped (`tests/faults/filter_resistor_swapped.patch`), which leaves R1 at about a hundredth of its value. With R1 at a hundredth in the typical parameter file the model's relock run found no lock within its 50 µs watch, against 3.81 µs for the design, and with R1 at a tenth it still relocked in 3.81 µs.
