# Model and transistors at the edge of the step agreement

The loop bench compares the model's detector error after the 500 ps phase step with the settling run (detector, pump, filter and bias on transistors, oscillator and divider behavioural, both fitted at the corner). The limit is 20 % of the step, edge by edge, over the 240 reference cycles of the run.

| Attempt | Pump current in the model | model_error_pct (typical) |
|---|---|---|
| 1 | 592.5 µA, from the pump bench's DC sweep with ideal 50 µA references | 20.4 |
| 2 | 600.9 µA, from the loop gain run with the pump's reference from the bias block | 19.9 |

Both figures come from one settling run at the typical corner (schematic, preset band 8 at vtune 0.659 V) and from the model with the loop bench's own fit of bands 7 to 9. The second attempt uses the pump current that the loop actually sees, because the settling run biases the pump from the bias block.

The remaining difference is largest at the 20th reference edge, where the transistors read -133 ps and the model -34 ps. The transistor loop crosses zero about four cycles earlier and overshoots to -149 ps, against -85 ps in the model. The model's pump has constant UP and DN currents, so it leaves out the slow recovery of the pump's replica amplifier after one-sided pumping, which adds overshoot in the transistors. Only the typical corner was run, so the slow and fast corners stay unchecked and the row must be watched there.
