v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -36 -6 0 0 0.3 0.3 {}
T {@name} 135 -172 0 0 0.2 0.2 {}
P 4 5 130 -160 -130 -160 -130 160 130 160 130 -160 {}
B 5 -152.5 -152.5 -147.5 -147.5 {name=en dir=in}
L 4 -150 -150 -130 -150 {}
T {en} -125 -154 0 0 0.2 0.2 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=en_osc dir=in}
L 4 -150 -130 -130 -130 {}
T {en_osc} -125 -134 0 0 0.2 0.2 {}
B 5 147.5 -152.5 152.5 -147.5 {name=iref_cp dir=out}
L 4 130 -150 150 -150 {}
T {iref_cp} 125 -154 0 1 0.2 0.2 {}
B 5 147.5 -132.5 152.5 -127.5 {name=iref_d1 dir=out}
L 4 130 -130 150 -130 {}
T {iref_d1} 125 -134 0 1 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=iref_d2 dir=out}
L 4 130 -110 150 -110 {}
T {iref_d2} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=iref_twin dir=out}
L 4 130 -90 150 -90 {}
T {iref_twin} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=iref_cc dir=out}
L 4 130 -70 150 -70 {}
T {iref_cc} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=iref_b0 dir=out}
L 4 130 -50 150 -50 {}
T {iref_b0} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=iref_b1 dir=out}
L 4 130 -30 150 -30 {}
T {iref_b1} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=ref_lo dir=out}
L 4 130 -10 150 -10 {}
T {ref_lo} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=ref_mid dir=out}
L 4 130 10 150 10 {}
T {ref_mid} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=ref_hi dir=out}
L 4 130 30 150 30 {}
T {ref_hi} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=vvar dir=out}
L 4 130 50 150 50 {}
T {vvar} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=vring dir=out}
L 4 130 70 150 70 {}
T {vring} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=vbn dir=out}
L 4 130 90 150 90 {}
T {vbn} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=vtail dir=out}
L 4 130 110 150 110 {}
T {vtail} 125 106 0 1 0.2 0.2 {}
B 5 147.5 127.5 152.5 132.5 {name=vdd dir=inout}
L 7 130 130 150 130 {}
T {vdd} 125 126 0 1 0.2 0.2 {}
B 5 147.5 147.5 152.5 152.5 {name=vss dir=inout}
L 7 130 150 150 150 {}
T {vss} 125 146 0 1 0.2 0.2 {}
