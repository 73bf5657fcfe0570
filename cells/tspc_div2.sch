v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -240 0 0 {name=p1 lab=clk}
C {opin.sym} 1380 0 0 0 {name=p2 lab=out}
C {iopin.sym} 0 -300 0 0 {name=p3 lab=vdd}
C {iopin.sym} 0 340 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=M101 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -150 0 1 {name=l2 lab=vdd}
T {series pull-up,} 365 -160 0 0 0.2 0.2 {}
T {1.5x for the stack} 365 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M102 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -60 0 1 {name=l3 lab=vdd}
T {as M101} 365 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M103 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 220 60 0 1 {name=l5 lab=vss}
T {pull-down, 1 um} 365 50 0 0 0.2 0.2 {}
T {toggles past 2 GHz} 365 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -60 0 0 {name=M104 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -90 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 580 -60 0 1 {name=l7 lab=vdd}
T {precharge, 2x the} 725 -70 0 0 0.2 0.2 {}
T {NMOS for hole} 725 -50 0 0 0.2 0.2 {}
T {mobility} 725 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 60 0 0 {name=M105 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 60 0 1 {name=l8 lab=vss}
T {evaluate stack,} 725 50 0 0 0.2 0.2 {}
T {1.5x for the stack} 725 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 150 0 0 {name=M106 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 180 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 580 150 0 1 {name=l10 lab=vss}
T {as M105} 725 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -60 0 0 {name=M107 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -90 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 940 -60 0 1 {name=l12 lab=vdd}
T {as M104} 1085 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 60 0 0 {name=M108 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 60 0 1 {name=l13 lab=vss}
T {as M105} 1085 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 150 0 0 {name=M109 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 180 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 940 150 0 1 {name=l15 lab=vss}
T {as M105} 1085 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -60 0 0 {name=M111 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -90 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 1300 -60 0 1 {name=l17 lab=vdd}
T {as M104} 1445 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 60 0 0 {name=M110 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 90 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1300 60 0 1 {name=l19 lab=vss}
T {buffer, keeps the} 1445 50 0 0 0.2 0.2 {}
T {load off the} 1445 70 0 0 0.2 0.2 {}
T {dynamic node} 1445 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -60 0 0 {name=l20 lab=clk}
C {lab_pin.sym} 540 -60 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 540 150 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 900 60 0 0 {name=l23 lab=clk}
N 220 -120 220 -105 {}
N 220 -105 220 -90 {}
C {capa.sym} 300 -75 0 0 {name=cw_a1 value=0.5f}
N 220 -105 300 -105 {}
C {lab_pin.sym} 300 -45 0 0 {name=l24 lab=vss}
N 220 -30 220 0 {}
N 220 0 220 30 {}
N 180 -150 120 -150 {}
N 120 -150 120 60 {}
N 120 60 180 60 {}
N 220 0 300 0 {}
N 300 0 500 0 {}
N 500 0 500 60 {}
N 500 60 540 60 {}
C {capa.sym} 300 30 0 0 {name=cw_x1 value=1f}
C {lab_pin.sym} 300 60 0 0 {name=l25 lab=vss}
N 580 -30 580 0 {}
N 580 0 580 30 {}
N 580 90 580 105 {}
N 580 105 580 120 {}
C {capa.sym} 640 135 0 0 {name=cw_b1 value=0.5f}
N 580 105 640 105 {}
C {lab_pin.sym} 640 165 0 0 {name=l26 lab=vss}
N 580 0 660 0 {}
N 660 0 860 0 {}
C {capa.sym} 660 30 0 0 {name=cw_y1 value=1f}
C {lab_pin.sym} 660 60 0 0 {name=l27 lab=vss}
N 900 -60 860 -60 {}
N 860 -60 860 0 {}
N 860 0 860 150 {}
N 860 150 900 150 {}
N 940 -30 940 0 {}
N 940 0 940 30 {}
N 940 90 940 105 {}
N 940 105 940 120 {}
C {capa.sym} 1000 135 0 0 {name=cw_c1 value=0.5f}
N 940 105 1000 105 {}
C {lab_pin.sym} 1000 165 0 0 {name=l28 lab=vss}
N 940 0 1160 0 {}
N 1160 0 1220 0 {}
N 1260 -60 1220 -60 {}
N 1220 -60 1220 0 {}
N 1220 0 1220 60 {}
N 1220 60 1260 60 {}
N 1160 0 1160 240 {}
N 1160 240 700 240 {}
N 700 240 120 240 {}
N 120 240 120 60 {}
C {capa.sym} 700 270 0 0 {name=cw_qb1 value=1.5f}
C {lab_pin.sym} 700 300 0 0 {name=l29 lab=vss}
N 1300 -30 1300 0 {}
N 1300 0 1300 30 {}
N 1300 0 1380 0 {}
T {cw_ capacitors model the wire loads} 0 380 0 0 0.2 0.2 {}
