v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -76.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -72 0 0 0.2 0.2 {}
P 4 5 130 -60 -130 -60 -130 60 130 60 130 -60 {}
B 5 147.5 -52.5 152.5 -47.5 {name=vdd dir=inout}
L 7 130 -50 150 -50 {}
T {vdd} 125 -54 0 1 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=pb dir=in}
L 4 -150 -50 -130 -50 {}
T {pb} -125 -54 0 0 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=a dir=inout}
L 7 130 -30 150 -30 {}
T {a} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=b dir=inout}
L 7 130 -10 150 -10 {}
T {b} 125 -14 0 1 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=pa dir=in}
L 4 -150 -30 -130 -30 {}
T {pa} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=vvar dir=in}
L 4 -150 -10 -130 -10 {}
T {vvar} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=vtune dir=in}
L 4 -150 10 -130 10 {}
T {vtune} -125 6 0 0 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=tail dir=inout}
L 7 130 10 150 10 {}
T {tail} 125 6 0 1 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=vtail dir=in}
L 4 -150 30 -130 30 {}
T {vtail} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=vbn dir=in}
L 4 -150 50 -130 50 {}
T {vbn} -125 46 0 0 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=vss dir=inout}
L 7 130 30 150 30 {}
T {vss} 125 26 0 1 0.2 0.2 {}
