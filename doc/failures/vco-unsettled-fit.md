# Oscillator fit from rings that had not settled

The tuning table and the model's points were read 6 to 10 ns (table) and 2 to 5 ns (shape and temperature points) after a kicked start. The varactor bias nodes of every cell charge through their 19 µm bias resistors from `vvar`, which sits behind its 82 µm filter capacitor, so both move for tens of nanoseconds while the swing rectifies on the varactors. A 60 ns run of band 11 at 0.575 V (typical, extracted `bank_ring`) read 6.3934 GHz at 20 to 30 ns and 6.4027 GHz at 50 to 60 ns while `vvar` fell from 1.0634 to 1.0451 V, and an 80 ns run reached 6.4036 GHz at 66 to 74 ns. Read 6 to 10 ns after the start, band 11 gave 6.2964, 6.3771 and 6.4677 GHz at 0.3, 0.575 and 0.85 V (276, 311 and 347 MHz/V). Read 36 to 40 ns after it gave 6.3121, 6.3988 and 6.4756 GHz (333, 297 and 261 MHz/V). The early window tilts the curve the wrong way, and the fitted model's gain was 18 % low at 0.3 V and up to 32 % high at 0.85 V (design review T4).

## Fix

Each tuning voltage and temperature has one long run, and every other band starts a short run from its state. The long run (`vco.settled`) runs band 8 for 40 ns and stores 36 to 40 ns, and the mean of each node over the last whole periods is the state. Each short run (`vco.point`) holds the state's nodes with `.ic` during the operating point, runs 4.5 ns from a kick and reads from 3 ns. It is scaled by the ratio of the long run's frequency to a short run of the long run's own band and voltage (0.01 to 0.05 %). The held nodes are the tanks, the tail and source nodes, every cell and detector node and `vtail`, `vvar`, `vring` and `vbn`. The bank's own nodes are left to the operating point, because they belong to the short run's band.

The held set was found in five tries:

- Every node: singular matrix at a resistor's inner node, then "timestep too small" at the first point.
- Every node but the bank's and the bias cell's: the same.
- The tanks, both coil ends and the coil's inner nodes: the same, because holding both ends of a coil at two means drives their difference through its DC path.
- Tanks, source nodes and `vtail` only: runs, but reads 0.03 % over the long run after 8 ns.
- As above with every cell and detector node and `vvar`, `vring` and `vbn` (kept): 6.3983 GHz at 6 to 8 ns against 6.3988 GHz for the long run.

A short run reads about 0.006 % further from its own band's long run for each band between it and the start, so the long runs are at mid range (band 8), and the loop bench takes the preset band's gain from long runs of that band itself. Long runs of bands 0 and 15 at the range's ends made the `settled` bench read a phase margin of 54.7° at slow, because the gain at 0.3 V came out 4 % high. The long runs still lie 0.06 to 0.08 % below the frequency the ring reaches after 70 ns, nearly alike at every band and voltage, which moves the lock point by about 15 mV and leaves the gain alone. The temperatures are −40 and 125 °C, with the corner's own temperature standing in for the nearer one within 20 °C. On f26a01f the ten-cycle run met its preset within 0.15 % on the first try at every corner (6.4039, 6.4055 and 6.3917 GHz at typical, slow and fast, loop bench).

## Model gain against settled runs

A row on the model's gain against settled runs (at most 10 %) was built on a branch of the blocks bench (runs on f39d88f and 01d1619) and not taken into the product. It compared the model's gain (a central difference of 1 mV on the parameter file's curve) with the slope of the quadratic through 40 ns runs of the band itself at 0.3, 0.575 and 0.85 V (`loopgain.gains`), at the preset band and at bands 0 and 15 (blocks bench, extracted):

- Every short run from band 8, with the parameter file of the run on b8b9b57: 33.2 % at typical.
- Bands 0 to 3 and 12 to 15 from settled runs of bands 0 and 15 (run on f39d88f): 33.1 % at typical, 34.2 % at slow (band 0 at 0.85 V, 116.4 against 177.0 MHz/V) and 32.2 % at fast (band 9 at 0.85 V, 172.9 against 255.0 MHz/V).

The cause is the quadratic, not the band distance. The varactor's curve is S-shaped over vtune, so a quadratic through three points has a slope at 0.3 and 0.85 V far above the ring's own. Settled runs 50 mV either side of the outer points of bands 0, 11 and 15 (typical, outside the bench) put the model within 6.2 % of the local gain and the quadratic 33 to 50 % above it (band 11 at 0.3 V: 248.3 MHz/V local, 247.0 model, 333.1 quadratic). The fit is left as it is. Note that `loopgain.gains` gives the bandwidth and phase margin rows the same quadratic slopes.

The comparison's nine extra long runs took the blocks bench to 28.7, 24.7 and 22.6 CPU minutes at typical, slow and fast on f39d88f, against 19.8 at typical on b8b9b57, so the row stays pending as not built. A row on the local gain would need two more long runs at each of the nine points. These savings were tried and not taken:

- Long runs started from band 8's state instead of cold: no sooner at the 70 ns frequency, and they wander 0.015 % about the cold run for 30 ns (band 0 at 0.3 V: 5.725919 GHz at 36 to 40 ns against 5.726211 GHz cold and 5.728948 GHz at 66 to 70 ns), about 30 s a run.
- Short runs cut from 4.5 to 4 ns: the shape and temperature points move by up to 0.031 % (band 0, 0.85 V, −40 °C), about 60 s a corner, so `SHORT_STOP` stays at 4.5 ns.
- One Verilator build shared by the search runs (a build takes 22.9 CPU s) and kicked jitter runs that skip the unkicked run's first 2.5 ns (about 10 s): not taken, because both lie outside the fit.
