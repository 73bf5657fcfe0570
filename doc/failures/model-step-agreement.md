# Model and transistors at the edge of the step agreement

The loop bench compares the model's detector error after the 500 ps phase step with the settling run (detector, pump, filter and bias on transistors, oscillator and divider behavioural, both fitted at the corner). The limit is 20 % of the step, edge by edge, over the 240 reference cycles of the run.

| Attempt | Pump current in the model | model_error_pct (typical) |
|---|---|---|
| 1 | 592.5 µA, from the pump bench's DC sweep with ideal 50 µA references | 20.4 |
| 2 | 600.9 µA, from the loop gain run with the pump's reference from the bias block | 19.9 |

Both figures come from one settling run at the typical corner (schematic, preset band 8 at vtune 0.659 V) and from the model with the loop bench's own fit of bands 7 to 9. The second attempt uses the pump current that the loop actually sees, because the settling run biases the pump from the bias block.

The remaining difference is largest at the 20th reference edge, where the transistors read -133 ps and the model -34 ps. The transistor loop crosses zero about four cycles earlier and overshoots to -149 ps, against -85 ps in the model. The model's pump has constant UP and DN currents, so it leaves out the dump follower's lag after one-sided pumping (`pump-dump-tracking.md`), which adds overshoot in the transistors.

A symmetric OTA as the dump follower was tried next (`pump-dump-tracking.md`). The model was left as it is, and the comparison reads as follows (loop bench at each corner, schematic, the present follower's figures from the sign-off run on 7cbe43c).

| Corner | model_error_pct, present follower | model_error_pct, symmetric follower | Settling overshoot, symmetric follower | lock_error_ps, symmetric follower |
|---|---|---|---|---|
| Typical | 19.9 | 15.8 | 23.5 % | 6.5 |
| Slow | 24.8 | 21.2 | 44.0 % | 22.3 |
| Fast | 21.9 | not measured | 18.1 % | 2.4 |

The slow corner still misses the 20 % row with the faster follower, and that follower misses the typical corner's mismatch row, so the pump keeps its present follower and this row stays open at slow and fast. The fast run stopped before the comparison, so its overshoot and lock error were read from the settling run's waveforms (25.4 % and 2.9 ps for the present follower on the same bench). It stopped because the transistor deck's oscillator could not be preset within 0.15 % in three tries (6.30, 6.39 and 6.51 GHz at vtune 0.559, 0.876 and 0.906 V). That step reads the oscillator and divider of the whole transistor deck, ahead of the settling run's comparison.

## Dump follower at four times its current

After the varactor bias regulator and the resistor-set pump reference went in, the typical corner read 26.5 % (loop bench, typical, schematic). The settling run shows why. During the step the dump node runs up to 150 mV above the pump node, and at each switching edge the current sources' drain nodes (about 0.65 pF) carry that difference into the filter. The charge per reference cycle was measured with a probe in series with the pump output:

| Reference edge | Detector error | Pump charge | 575 µA times the error | dump minus out |
|---|---|---|---|---|
| 4 | 374 ps | 292 fC | 215 fC | 37 mV |
| 8 | 173 ps | 208 fC | 100 fC | 130 mV |
| 10 | 68 ps | 141 fC | 39 fC | 154 mV |
| 20 | -170 ps | -149 fC | -98 fC | -96 mV |

The follower is a unity-gain amplifier whose output can source or sink only its tail current, so it cannot hold dump to out while one-sided pumping draws 600 µA from dump. Its tails, pairs and mirrors were scaled together, which keeps its current densities and offset.

| Follower | model_error_pct, typical | slow | fast |
|---|---|---|---|
| 8 units (80 µA tails) | 26.5 | 20.3 | 21.9 |
| 32 units (320 µA tails) | 19.96 | 15.3 | 16.0 |
| 64 units, settling deck only | 18.9 | | |
| Replica amplifier at four times its current instead | 96, the replica loop rings | | |

The typical figures for 32 and 64 units come from the loop bench's settling deck run alone with the same step and model run (schematic). The slow and fast figures come from the loop bench at each corner. The follower was kept at 32 units. It adds 0.6 mA, and it raises the static phase error without mismatch at slow from 12.3 to 21.9 ps (pump bench).

## Agreement with the settled fit

Since the oscillator is fitted from settled runs (f26a01f), the loop bench reads 18.1 % at typical, 21.6 % at slow and 15.4 % at fast (`signoff sim ... loop`, schematic settling run), so the slow corner misses the 20 % limit. On the loop bench's settling deck run alone at slow the transistors and the model read as follows, every fifth reference edge, in ps.

| Edge | 0 | 5 | 10 | 15 | 20 | 25 | 30 | 35 | 40 | 45 | 50 | 55 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Model | 500 | 388 | 206 | 53 | -42 | -84 | -92 | -84 | -70 | -58 | -49 | -42 |
| Transistors, present follower | 471 | 372 | 169 | -31 | -149 | -166 | -107 | -27 | 23 | 17 | -22 | -66 |
| Transistors, perfect follower | 471 | 367 | 161 | -26 | -127 | -134 | -86 | -22 | 4 | -4 | -35 | -62 |

The largest difference now lies near the 40th edge, where the transistor loop swings back past zero while the model is still at -70 ps, so the transistor loop rings with less damping than the model. With a behavioural follower of 1 S in the pump the difference falls to 17.5 %, and the followers of 64 and 128 units in `pump-dump-tracking.md` give 19.6 to 20.2 %, but every follower strong enough to bring slow under 20 % raised the static phase error at slow and 0.85 V to 28.7 ps or more. The pump and the model were left as they are.

The model was not given the pump's measured response. Its pump capacitance on the pump node (0.34 pF at slow) was tried in C2 and moved the figure by less than 0.1 point. The remaining difference follows the dump follower's lag, which depends on the pump node's rise within each pulse, so a charge per cycle that depends on the detector error alone would not describe it. A model of the follower (its measured transconductance and slew into the dump capacitor, and the switch nodes' capacitance) is the next step for this row, and slow stays over the limit until then.

## The settling run's step size

The figures above were read from settling runs with a largest step of 20 ps, where the run had not converged (`loop-settle-step-accuracy.md`); at typical that step alone added about 11 points of overshoot. With the deck at 15 ps, the loop's gain from the preset band's own settled runs and the re-centred filter, the loop bench on 4932b52 reads `model_error_pct` 20.2 % at slow (schematic settling run), still just over the row. The transistors settle at -21.5 ps at slow, the kit-cell detector's static phase error, where the model settles at zero.

## Varactor load and the pump's response

The model's filter now takes the varactor load from a table over vtune and temperature, measured with the bias cell's own `vvar`, and the settling run takes its load at the lock point from the same deck. The bias cell gives `vvar` 1.052 V at typical and 1.069 V at slow, so the load at the lock point barely moves (879 to 882 fF at typical, 1186 to 1192 fF at slow) and the agreement with it (loop bench on a branch at b8b9b57, 20 ps settling run) stayed at 17.99 % at typical and 21.56 % at slow.

A fitted lag in the model's pump was tried on the same branch. A deck of the settling run's detector, pump and filter, with the feedback stepped 500 ps late, read the pump's charge per cycle at 0.81 of the ideal in the first cycle and up to 1.21 near the eighth, and a share behind one time constant (14.7 ns at typical) brought `model_error_pct` to 9.4, 12.8 and 10.4 % at typical, slow and fast, but the model's overshoot to 27.7 % at typical. That deck ran at the same 20 ps step that had not converged, so the lag is not taken into the model; the model's pump stays ideal.

The overshoot agreement row reads each overshoot past the error its own run settles to, because the transistors settle at the detector's static phase error and the model at zero.
