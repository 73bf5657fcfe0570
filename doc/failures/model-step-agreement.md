# Model and transistors at the edge of the step agreement

The loop bench compares the model's detector error after the 500 ps phase step with the settling run (detector, pump, filter and bias on transistors, oscillator and divider behavioural, both fitted at the corner), edge by edge, as a share of the step (at most 20 %). The model's pump is two constant currents with the detector's overlap, so whatever the transistor pump does beyond that, and wherever the transistors settle away from zero, counts against the row.

## Attempts

Figures are `model_error_pct` from the loop bench (schematic settling run) unless the line says otherwise.

1. Pump current from the pump bench's DC sweep with ideal 50 µA references, 592.5 µA: 20.4 % at typical.
2. Pump current from the loop gain run with the bias block's reference, 600.9 µA: 19.9 % at typical, 24.8 % at slow.
3. A symmetric OTA as the dump follower: 15.8 % at typical and 21.2 % at slow, but it missed the typical mismatch row (`pump-dump-tracking.md`).
4. The 8-unit dump follower scaled to 32 units, after the varactor bias regulator went in: 19.96 % at typical (settling deck alone), 15.3 and 16.0 % at slow and fast; at 64 units 18.9 % at typical (settling deck alone). The 8-unit follower read 26.5, 20.3 and 21.9 %.
5. Oscillator fitted from settled runs (f26a01f): 18.1, 21.6 and 15.4 %. The transistor loop rang with less damping than the model, and followers of 64 and 128 units read 19.6 to 20.2 % at slow but raised the static phase error at slow and 0.85 V to 28.7 ps or more.
6. A fitted lag in the model's pump: 9.4, 12.8 and 10.4 %, but it was measured at the unconverged 20 ps step (`loop-settle-step-accuracy.md`) and not taken.
7. The deck at a 15 ps step with the re-centred filter (4932b52): 16.2, 20.2 and 13.2 %. The transistors settled at -21.5 ps at slow, the kit-cell detector's static phase error, where the model settles at zero.

## Fix

The dump follower holds dump within 2 mV of the pump node (`pump-dump-offset.md`), the detector is drawn in transistors (`pfd-transistor-detector.md`), and the model's detector takes the static phase error that the pump bench measures at 0.3, 0.575 and 0.85 V at its corner. At each detector reset the model adds the charge that moves its balance to that error, linear in the pump node's voltage between the three points. The loop bench on e30d005 (schematic settling run) reads 12.8, 16.4 and 10.9 % at typical, slow and fast.

The transistors still settle 4.7 ps (typical), 3 ps (slow) and 1.3 ps (fast) away from the pump bench's figure at the lock point (8.40, 6.00 and 4.31 ps against 3.7, about 3.0 and 3.0 ps), about 1 % of the step. The pump bench interpolates the charge between feedback edges 20 ps early and 20 ps late, and its feedback edge is a 50 ps pulse where the settling run's is the behavioural oscillator's.

The overshoot rows read past the error each run settles to. At slow the transistors still overshoot 7.2 points more than the model (20.6 % against 13.2 %, `model_overshoot_agreement`, at most 5), so that row stays open there. The pump bench's charges with the feedback edge 20 ps early and 20 ps late differ by 31 to 35 fC at typical and 32 to 34 fC at slow (pump bench on cb65d7d, schematic), 1.3 to 1.5 times the pump current times 40 ps, which is what the model's detector gives. The transistor loop therefore has more gain near lock than the model, which fits its larger overshoot on the 50 ps step (23.3 % against 20.6 % on the 500 ps step at slow). The model was not given that gain yet.
