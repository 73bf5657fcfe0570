# Detector latched on at the operating point

Mismatch sample 3 at the typical corner stopped the pump testbench with "net charge does not grow with the offset at 0p85" (66.9 fC in the early cycle, 47.7 fC in the late one, against about -3 and +3 fC in the other samples).
In that sample neither gmin nor source stepping found the operating point, and ngspice fell back to a transient operating point, which left UP latched on in the 0.575 V copy and DN in the 0.85 V copy. The flip-flops hold either state without an edge, so both are valid solutions.
With DN on from the start, the UP current had nowhere to go but dump, and dump and srcp rose to 1.18 V. At the first UP pulse srcp emptied into the pump node and its swing pulled vbp down by 55 mV. The replica loop then took more than 10 ns to bring vbp back, so the measured cycles at 5 to 15 ns still carried tens of femtocoulombs of recovery.
The testbench now places a `.nodeset` of 0 V on up and dn of every copy, so the operating point starts with every detector idle, as it is between edges in lock.
The driver also fails when a held current is above 5 µA at time zero, or when the two early cycles differ by more than a tenth of the early-to-late charge step. Across the typical corner, its 10 samples and the slow and fast corners, the largest difference is 0.047 of the step.
Sample 3 then gave 13.6 ps, and the worst of the 10 samples is 20.9 ps (sample 6 at 0.3 V).
