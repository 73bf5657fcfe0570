# Bank units lossy when off

The first bank unit (two 24 fF MIMs and a 10 um switch, source and drain biased through 10 kOhm rppd) measured a Q of 2.4 to 3.5 at 6.4 GHz when off, in a .ac run across the unit at 0.5 V each end.
At 6.4 GHz a 24 fF MIM is 1 kOhm, so a 10 kOhm bias resistor on the inner node is a large share of the off-state current and burns most of it.
The bias resistors are now 104 kOhm (w 0.5 um, l 20 um, 9 bends). The off-state Q rose to 49 to 61 and the on-state Q was not changed.
