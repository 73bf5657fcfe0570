# Ring settled into a standing wave at 2 mA per cell

With 2 mA per cell (vtail 0.65 V, vbn 0.95 V) every start of the four-cell ring, including a start kicked in the +90° pattern, ended within 4 ns in a standing pattern, mostly 0/180/180/0°, at band 15. The tanks swung 0.6 to 0.7 V, so a and b clipped at both rails and the NMOS spent part of each cycle in triode. The same happened with vtail 0.45 V and vbn 1.0 V (0.42 V swing), and at vtail 0.5 V with the varactor ring replaced by linear 30 fF capacitors.
In a ring of four, every mix of the +90° and -90° modes whose node amplitudes are equal (0/180/180/0 is one) costs a clipped tank nothing, so hard limiting does not pick the rotating mode.
The fix runs the cells in the current-limited regime: 1.0 mA per cell (vtail 0.48 V) with vbn 0.8 V, so b sits 0.42 V above the tail. The swing is 0.3 to 0.45 V. The kicked +90° runs of the tuning sweep then hold their pattern, and the supply-ramp start holds lags of 86, 180 and 266° from 70 to 200 ns. Note that this does not settle the direction: a -90° start holds for about 80 ns and then drifts toward 0/0/180/180°, and an antiphase start stays antiphase.
