# Ring does not pick +90 degrees from every start

The oscillator bench's four starts at band 8 and vtune 0.575 V (oscillator alone, 200 ns each) ended as follows: the supply ramp reached 86/180/266 degrees by 70 ns; the tail start ran in phase for 85 ns and then drifted to 122/180/301 degrees; the -90 degree start held for about 80 ns and drifted toward 0/0/180/180; the antiphase start stayed antiphase.

In every mix of the +90° and -90° modes, tank K+1 and tank K-1 are in antiphase, so their currents into tank K through the varactor ring cancel. The ring adds capacitance but no force between the two pairs, and it treats +90° and -90° alike. The shared source node is a virtual ground for the antiphase mode as well, so that mode has the full gain of the core pair. The slow drift of the -90° start came from the shared node's 2ω voltage (doc/failures/vco-shared-node-drift.md).

## Fix

Each cell now has a complementary coupler driven from the cell before it. A PMOS (MPC) drives end A from the previous end B through a 700 Ω rppd into its own gate capacitance, and an NMOS (MNC) pulls end B from the previous end A through a 216 fF MIM and a 960 Ω rppd, biased from vbn. Each RC network lags the previous cell by about 60°, so the injected current has a component in phase with the cell's own swing in the +90° mode and against it in the -90° mode. The wrap from cell 3 to cell 0 needs no crossing, because single-ended cells in a ring of four return to the same phase after four quarter turns. The sign was checked on the first run, where a -90° start turned to +90° within 2.5 ns.

The shared source node is split into s02 (cells 0 and 2) and s13 (cells 1 and 3). Each node is a virtual ground only while its pair runs in antiphase, so the NMOS gain is taken from the antiphase and in-phase modes. Because the coupler also gives the in-phase mode gain, a common-mode damper was added (doc/failures/vco-in-phase-mode.md).

## Results

Quadrature bench (`signoff sim signoff/quadclock.toml quadrature --corner CORNER`), band 8, vtune 0.575 V, whole quadrature deck with the divider twins, buffers and bias. The table gives each start's error from +90° at the outputs and the window in which two successive 5 ns windows first agreed within 0.5°. The slow and fast runs read the output pairs at zero. The typical run came before that change, when each window was read about its own mean, which added up to 0.6° of window-to-window scatter.

| Start | Typical | Slow | Fast |
|---|---|---|---|
| -90° | 0.13° by 15 ns | 0.02° by 15 ns | 0.01° by 15 ns |
| antiphase | 0.10° by 15 ns | 0.08° by 15 ns | 0.04° by 15 ns |
| 0/0/180/180 | 0.05° by 15 ns | 0.01° by 15 ns | 0.03° by 15 ns |
| +90° with tanks 1 and 3 30° late | 0.19° by 15 ns | 0.02° by 15 ns | 0.00° by 15 ns |
| `settle_ns` of that start | 1.58 | 1.61 | 1.56 |
| supply ramp | not settled at 40 ns | no oscillation within 40 ns | 0.01° by 30 ns |
| enable | no oscillation within 40 ns | no oscillation within 40 ns | 0.01° by 40 ns |

Every kicked start turns to +90° within one window at every corner. The supply-ramp and enable starts wait for the bias and the tanks' DC level, which is open in doc/failures/vco-bias-start.md. Three mismatch samples at typical (supply ramp and -90° starts) read 0.96°, 1.11° and 2.12° at their worst settled start, and the first sample's supply start had not settled by 40 ns. The direction sampler and polarity swap are not needed.
