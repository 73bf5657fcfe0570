# Pump sources too small for matching

With 10 um by 1 um pump sources (the replica at one third of that), mismatch sample 3 at the typical corner gave UP 3.7 % below DN and a static phase error of 22 ps at vtune 0.3 V, against 12 ps without mismatch.
The replica loop matches the replica's own PMOS and NMOS, so any mismatch between a pump source and its replica goes straight into the UP and DN currents, and the error scales with the 450 ps pulse width.
The sources and their replicas were made 2 um long at the same W/L, four times the area, and the Miller capacitor was raised to 3 pF to keep the replica loop stable with the larger gate load on vbp.
The same sample then gave a mismatch of 1.8 % and a static phase error of 13 ps.
