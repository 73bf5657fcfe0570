# Ring does not pick +90 degrees from every start

The oscillator bench's four starts at band 8 and vtune 0.575 V (oscillator alone, 200 ns each) ended as follows. The supply ramp reached 86/180/266° by 70 ns, the tail start ran in phase for 85 ns and then drifted to 122/180/301°, the −90° start held for about 80 ns and drifted toward 0/0/180/180°, and the antiphase start stayed antiphase.

In every mix of the +90° and −90° modes, tank K+1 and tank K−1 are in antiphase, so their currents into tank K through the varactor ring cancel. The ring adds capacitance but no force between the two pairs, and it treats +90° and −90° alike. The shared source node is a virtual ground for the antiphase mode as well, so that mode has the full gain of the core pair. The slow drift of the −90° start came from the shared node's 2ω voltage (`doc/failures/vco-shared-node-drift.md`).

## Fix

Each cell has a complementary coupler driven from the cell before it. A PMOS (MPC) drives end A from the previous end B through a 700 Ω rppd into its own gate capacitance, and an NMOS (MNC) pulls end B from the previous end A through a 216 fF MIM and a 960 Ω rppd, biased from vbn. Each RC network lags the previous cell by about 60°, so the injected current has a component in phase with the cell's own swing in the +90° mode and against it in the −90° mode. The wrap from cell 3 to cell 0 needs no crossing, because single-ended cells in a ring of four return to the same phase after four quarter turns. The sign was checked on the first run, where a −90° start turned to +90° within 2.5 ns.

The shared source node is split into s02 (cells 0 and 2) and s13 (cells 1 and 3). Each node is a virtual ground only while its pair runs in antiphase, so the NMOS gain is taken from the antiphase and in-phase modes. Because the coupler also gives the in-phase mode gain, a common-mode damper was added (`doc/failures/vco-in-phase-mode.md`).

In the quadrature bench (`signoff sim signoff/quadclock.toml quadrature --corner CORNER`, band 8, vtune 0.575 V, whole quadrature deck with the divider twins, buffers and bias), the −90°, antiphase, 0/0/180/180° and 30°-late starts read within 0.19° of +90° by 15 ns at every corner, and `settle_ns` reads 1.58, 1.61 and 1.56 ns at typical, slow and fast. The typical run read each window about its own mean, which added up to 0.6° of scatter, and the slow and fast runs read the output pairs at zero. The supply-ramp start had not settled at 40 ns at typical, did not oscillate within 40 ns at slow and read 0.01° by 30 ns at fast. The enable start did not oscillate within 40 ns at typical and slow and read 0.01° by 40 ns at fast. Both wait for the bias and the tanks' DC level (`doc/failures/vco-bias-start.md`). Three mismatch samples at typical read 0.96°, 1.11° and 2.12° at their worst settled start, and the first sample's supply start had not settled by 40 ns. The direction sampler and polarity swap are not needed.
