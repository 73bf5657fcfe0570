# UP side out of headroom at the slow corner

At the slow corner (ss, 1.14 V, 125 °C) the pump testbench gave a static phase error of 49 ps at vtune 0.85 V, while 0.3 and 0.575 V stayed below 6 ps.
Only 0.29 V is left above the pump node there, and the UP switch dropped about 0.2 V with its bulk on vdd, so the UP source ran in triode and turned on late after each edge.
The UP switches (and the replica switch) now have their bulk on their own source and are 3 um wide, and the UP source has 9 fingers of 20 um by 2 um (its replica 3), which lowers its Vdsat.
The same corner then gave 14 ps at 0.85 V, and the typical corner stayed below 5 ps.
Read from the kit model's operating point, that source (720/2 um, 2 um switches) still sat 54 mV under Vdsat at slow and 0.85 V (Vds 0.194 V, Vdsat 0.248 V), so it became 1440/1 um with 2.5 um switches, which reads 37 mV over Vdsat there (`pump-dump-offset.md`).
