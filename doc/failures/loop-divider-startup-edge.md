# Feedback edge at power-up held DN on

The TSPC divide-by-8 leaves its operating point with an output edge about 1.25 ns into the transient, before the ring has built up. With the reference still low, that edge sets DN in the detector, and DN stays on until the next reference edge, so the pump pulled the filter down for several nanoseconds before the ten counted cycles began.
The ten-cycle run now meets that first feedback edge with a reference edge of zero error, found by a 4 ns run of the same deck, and starts the count at the second feedback edge, found by a second short run. Both short runs are identical to the main run up to the time they stop.

## First edge after 4 ns at the fast corner

With the bias's start-up kick and the half-scale second divider stage, the whole deck at the fast corner first found no operating point (timestep too small at the initial time point). A 1 GΩ shunt on every node (`rshunt=1e9`, as in the quadrature deck) mends it. From that operating point the divider's first rising edge came at 4.28 ns, after the 4 ns probe run had stopped, so the loop bench failed with no feedback edge. The divider leaves its operating point with an arbitrary count, so its first rising edge can come up to one reference period after the ring starts, and the probe run now lasts 7 ns (loop bench at fast, schematic: edges at 4.283 and 9.281 ns).
