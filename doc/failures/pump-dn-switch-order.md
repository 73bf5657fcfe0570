# DN dump switch opened before the DN switch closed

The first pump testbench run at the typical corner gave a static phase error of 37, 51 and 53 ps at vtune 0.3, 0.575 and 0.85 V, with DN winning at zero offset.
The DN switches were driven straight from the flip-flop, dn from Q and dnb from Q_N. Q_N switches one inverter before Q, so the dump switch opened before the DN switch closed.
During that gap the DN source pulled srcn from 0.39 V down to 0.09 V, and when the DN switch closed it refilled srcn from the pump node, about 7 fC of extra DN charge in every cycle.
The UP pair already closed its main switch first, because its main switch is driven from Q_N.
The fix drives dn and dnb through kit inverters from Q_N and Q, so dn leads dnb by one stage and the DN pair also closes before it opens.
The static phase error fell to 12, 6 and 3 ps.
