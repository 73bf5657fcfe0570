# Model assertions when a search trial rails vtune low

The first run of the logic bench against the committed model and `models/quadclock_typ.params` passed all 123 checks of the testbench but printed 622 assertion errors from the model. Every one is either `vtune ... outside the rails` with vtune between −1 and −38 mV, or the gain check that follows it, which reads 0 Hz/V because the fitted curve is flat below its first knot at 0 V.

They come from search trials whose code is too fast for the reference, so the pump drives vtune to the bottom (about 8 errors in every cold start), and from the two cases parked on code 0 with the reference below the range (169 and 60 errors). The controller does what it must in both. A binary search always tries codes far from the lock point, and a pump cannot pull its output below ground, so the undershoot lies in the model's filter and pump limit at the rail.

The errors are counted as failures by `benches/logic.py` (figure `model_errors` shows them apart), so `logic_bench` read 622. The model was then changed to stop the pump at its compliance limit within 50 ps steps while it drives, and the same bench fired no assertion and reported `failures = 0`. The testbench and the controller are unchanged.
