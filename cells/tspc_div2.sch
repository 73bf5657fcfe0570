v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {series pull-up, 1.5x for the stack} 250 -70 0 0 0.2 0.2 {}
T {as M101} 650 -70 0 0 0.2 0.2 {}
T {pull-down, 1 um toggles past 2 GHz} 1050 -70 0 0 0.2 0.2 {}
T {precharge, 2x the NMOS for hole mobility} 1450 -70 0 0 0.2 0.2 {}
T {evaluate stack, 1.5x for the stack} 1850 -70 0 0 0.2 0.2 {}
T {as M105} 2250 -70 0 0 0.2 0.2 {}
T {as M104} 250 230 0 0 0.2 0.2 {}
T {as M105} 650 230 0 0 0.2 0.2 {}
T {as M105} 1050 230 0 0 0.2 0.2 {}
T {buffer, keeps the load off the dynamic node} 1450 230 0 0 0.2 0.2 {}
T {as M104} 1850 230 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {opin.sym} -400 60 0 0 {name=p2 lab=out}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 180 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M101 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 lab=a1}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=qb1}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M102 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l5 lab=x1}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 620 -30 0 0 {name=l7 lab=a1}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M103 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=x1}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=qb1}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M104 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l13 lab=y1}
C {lab_pin.sym} 1380 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 1420 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M105 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l17 lab=y1}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=x1}
C {lab_pin.sym} 1820 30 0 0 {name=l19 lab=b1}
C {lab_pin.sym} 1820 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=M106 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l21 lab=b1}
C {lab_pin.sym} 2180 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 2220 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2220 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M107 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l25 lab=qb1}
C {lab_pin.sym} 180 300 0 0 {name=l26 lab=y1}
C {lab_pin.sym} 220 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 220 300 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M108 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l29 lab=qb1}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 620 330 0 0 {name=l31 lab=c1}
C {lab_pin.sym} 620 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M109 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l33 lab=c1}
C {lab_pin.sym} 980 300 0 0 {name=l34 lab=y1}
C {lab_pin.sym} 1020 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=M110 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l37 lab=out}
C {lab_pin.sym} 1380 300 0 0 {name=l38 lab=qb1}
C {lab_pin.sym} 1420 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1420 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=M111 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l41 lab=out}
C {lab_pin.sym} 1780 300 0 0 {name=l42 lab=qb1}
C {lab_pin.sym} 1820 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1820 300 0 0 {name=l44 lab=vdd}
C {capa.sym} 2200 300 0 0 {name=cw_x1 value=1f}
C {lab_pin.sym} 2200 270 0 0 {name=l45 lab=x1}
C {lab_pin.sym} 2200 330 0 0 {name=l46 lab=vss}
C {capa.sym} 200 600 0 0 {name=cw_y1 value=1f}
C {lab_pin.sym} 200 570 0 0 {name=l47 lab=y1}
C {lab_pin.sym} 200 630 0 0 {name=l48 lab=vss}
C {capa.sym} 600 600 0 0 {name=cw_a1 value=0.5f}
C {lab_pin.sym} 600 570 0 0 {name=l49 lab=a1}
C {lab_pin.sym} 600 630 0 0 {name=l50 lab=vss}
C {capa.sym} 1000 600 0 0 {name=cw_b1 value=0.5f}
C {lab_pin.sym} 1000 570 0 0 {name=l51 lab=b1}
C {lab_pin.sym} 1000 630 0 0 {name=l52 lab=vss}
C {capa.sym} 1400 600 0 0 {name=cw_c1 value=0.5f}
C {lab_pin.sym} 1400 570 0 0 {name=l53 lab=c1}
C {lab_pin.sym} 1400 630 0 0 {name=l54 lab=vss}
C {capa.sym} 1800 600 0 0 {name=cw_qb1 value=1.5f}
C {lab_pin.sym} 1800 570 0 0 {name=l55 lab=qb1}
C {lab_pin.sym} 1800 630 0 0 {name=l56 lab=vss}
