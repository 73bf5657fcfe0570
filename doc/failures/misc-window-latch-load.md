# vtune_window: hysteresis from the set-reset latch

With the preamplifiers in place, `misc_vtune` still placed the trip points 3 to 5 mV above their references on a rising ramp, for the PMOS and the NMOS comparators alike.
The StrongARM outputs drove a NAND set-reset latch directly, and the input capacitance of each NAND depends on the state the latch holds, so the output node that had to fall was loaded more than the other.

Each StrongARM output now drives its own kit inverter, and the inverters drive a NOR set-reset latch.
Both outputs see the same load at the start of every decision, and the trip points are within 1.3 mV of their references, which is the 1 mV resolution of the ramp.
