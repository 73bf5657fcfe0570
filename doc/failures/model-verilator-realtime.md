# Model time truncated to whole nanoseconds in Verilator

The first Verilator run of the relock case lost lock every 2.5 µs once the reference had been pulled by a few hundred ppm. Each time vtune rose from 0.74 V to 0.96 V, the lock sampler flagged every cycle and the controller fell back to waiting for lock. The same case in Icarus held lock throughout.

The model read the present time as `$realtime * 1e-9`. Verilator 5.046 folds that product to whole time units, so the loop was advanced to the last whole nanosecond while the reference edges fell on picoseconds. The feedback edge was placed up to 1 ns late, and a reference period of 4.998 ns walked through that error once every 500 cycles. A four-line test showed the fault: `$realtime * 1e-9` gave 1.0e-9 at 1.235 ns, while `$realtime / 1e9` gave 1.235e-9.

The model now reads the time as `$realtime / 1.0e9` everywhere. The relock case then declared lock 3.83 µs after the band moved, and Icarus and Verilator agree.
