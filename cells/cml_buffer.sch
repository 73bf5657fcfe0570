v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {54 fF coupling, about 18 fF seen at the pin} -60 60 0 0 0.2 0.2 {}
T {matches C1} 340 60 0 0 0.2 0.2 {}
T {10 kOhm bias feed, pole far below 6.4 GHz} 740 60 0 0 0.2 0.2 {}
T {matches R1} 1140 60 0 0 0.2 0.2 {}
T {divider for 0.9 V gate bias} 1540 60 0 0 0.2 0.2 {}
T {divider lower leg, 14 uA} 1940 60 0 0 0.2 0.2 {}
T {600 fF holds vb quiet} 2340 60 0 0 0.2 0.2 {}
T {switches fully with 0.25 V input} 2740 60 0 0 0.2 0.2 {}
T {matches M1} -60 360 0 0 0.2 0.2 {}
T {load sets swing and output pole} 340 360 0 0 0.2 0.2 {}
T {matches R5} 740 360 0 0 0.2 0.2 {}
T {diode for 50 uA reference} 1140 360 0 0 0.2 0.2 {}
T {80 units give 3.5 mA at the low tail drain voltage} 1540 360 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p1 lab=inn}
C {opin.sym} -400 80 0 0 {name=p2 lab=outp}
C {opin.sym} -400 120 0 0 {name=p3 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p4 lab=iref}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gp}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=gn}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=gp}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=vb}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=gn}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=vb}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R3 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1600 30 0 0 {name=l10 lab=vb}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R4 w=0.5e-6 l=120e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l11 lab=vb}
C {lab_pin.sym} 2000 30 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l13 lab=vb}
C {lab_pin.sym} 2400 30 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=M1 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l15 lab=outn}
C {lab_pin.sym} 2780 0 0 0 {name=l16 lab=gp}
C {lab_pin.sym} 2820 30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 2820 0 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M2 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=outp}
C {lab_pin.sym} -20 300 0 0 {name=l20 lab=gn}
C {lab_pin.sym} 20 330 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 20 300 0 0 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R5 w=4e-6 l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 400 330 0 0 {name=l24 lab=outp}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R6 w=4e-6 l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 800 330 0 0 {name=l26 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l27 lab=iref}
C {lab_pin.sym} 1180 300 0 0 {name=l28 lab=iref}
C {lab_pin.sym} 1220 330 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M4 l=0.5u w=4u ng=1 m=80 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 1580 300 0 0 {name=l32 lab=iref}
C {lab_pin.sym} 1620 330 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l34 lab=vss}
C {capa.sym} 2000 300 0 0 {name=cw_gp value=2f}
C {lab_pin.sym} 2000 270 0 0 {name=l35 lab=gp}
C {lab_pin.sym} 2000 330 0 0 {name=l36 lab=vss}
C {capa.sym} 2400 300 0 0 {name=cw_gn value=2f}
C {lab_pin.sym} 2400 270 0 0 {name=l37 lab=gn}
C {lab_pin.sym} 2400 330 0 0 {name=l38 lab=vss}
C {capa.sym} 2800 300 0 0 {name=cw_vb value=3f}
C {lab_pin.sym} 2800 270 0 0 {name=l39 lab=vb}
C {lab_pin.sym} 2800 330 0 0 {name=l40 lab=vss}
C {capa.sym} 0 600 0 0 {name=cw_tail value=5f}
C {lab_pin.sym} 0 570 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 0 630 0 0 {name=l42 lab=vss}
C {capa.sym} 400 600 0 0 {name=cw_iref value=2f}
C {lab_pin.sym} 400 570 0 0 {name=l43 lab=iref}
C {lab_pin.sym} 400 630 0 0 {name=l44 lab=vss}
C {capa.sym} 800 600 0 0 {name=cw_outp value=5f}
C {lab_pin.sym} 800 570 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 800 630 0 0 {name=l46 lab=vss}
C {capa.sym} 1200 600 0 0 {name=cw_outn value=5f}
C {lab_pin.sym} 1200 570 0 0 {name=l47 lab=outn}
C {lab_pin.sym} 1200 630 0 0 {name=l48 lab=vss}
