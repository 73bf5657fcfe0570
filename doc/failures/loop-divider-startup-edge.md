# Feedback edge at power-up held DN on

The TSPC divide-by-8 leaves its operating point with an output edge about 1.25 ns into the transient, before the ring has built up. With the reference still low, that edge sets DN in the detector, and DN stays on until the next reference edge, so the pump pulled the filter down for several nanoseconds before the ten counted cycles began.
The ten-cycle run now meets that first feedback edge with a reference edge of zero error, found by a 4 ns run of the same deck, and starts the count at the second feedback edge, found by a second short run. Both short runs are identical to the main run up to the time they stop.
