** filter netlist in the form xschem writes, for the capacitance reader
.subckt lf cp_out vtune vss
XR1 cp_out zero vss rppd w=0.5e-6 l=34.35e-6 m=1 b=0
XC1 zero vss cap_cmim w=10e-6 l=20e-6 m=4
XC2 cp_out vss cap_cmim w=10e-6 l=10e-6 m=1
XR3 cp_out vtune vss rppd w=0.5e-6 l=7.42e-6 m=1 b=0
XC3 vtune vss cap_cmim w=5e-6 l=4e-6 m=1
.ends
