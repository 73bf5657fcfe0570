# Reference pulses overlapped at the fast corner

In the CI run at the fast corner the ten-cycle run stopped with "11 reference edges, expected 12". The divider's first two output edges after power-up came only 2.57 ns apart (1.114 and 3.679 ns), and the bench's reference pulse for the first edge was 2.5 ns wide, so the next pulse's rising edge fell inside it and was lost.
The reference pulses are now high for 2.5 ns or for half the time to the next edge, whichever is shorter, and a test covers edges closer than 5 ns. The fast corner has not been run again since.
