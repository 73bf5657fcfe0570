v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -240 0 0 {name=p1 lab=clk}
C {opin.sym} 4500 0 0 0 {name=p2 lab=out}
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
C {capa.sym} 1380 30 0 0 {name=cw_k2 value=2f}
N 1300 0 1380 0 {}
N 1380 0 1460 0 {}
C {lab_pin.sym} 1380 60 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l31 lab=k2}
T {short hop to} 1400 120 0 0 0.2 0.2 {}
T {the next stage} 1400 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -150 0 0 {name=M201 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -180 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 1780 -150 0 1 {name=l33 lab=vdd}
T {as M101} 1925 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -60 0 0 {name=M202 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -60 0 1 {name=l34 lab=vdd}
T {as M102} 1925 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 60 0 0 {name=M203 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 90 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1780 60 0 1 {name=l36 lab=vss}
T {as M103} 1925 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -60 0 0 {name=M204 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 -90 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 2140 -60 0 1 {name=l38 lab=vdd}
T {as M104} 2285 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 60 0 0 {name=M205 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 60 0 1 {name=l39 lab=vss}
T {as M105} 2285 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 150 0 0 {name=M206 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 180 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 2140 150 0 1 {name=l41 lab=vss}
T {as M106} 2285 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -60 0 0 {name=M207 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 -90 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 2500 -60 0 1 {name=l43 lab=vdd}
T {as M107} 2645 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 60 0 0 {name=M208 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 60 0 1 {name=l44 lab=vss}
T {as M108} 2645 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 150 0 0 {name=M209 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 180 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 2500 150 0 1 {name=l46 lab=vss}
T {as M109} 2645 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -60 0 0 {name=M211 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 -90 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2860 -60 0 1 {name=l48 lab=vdd}
T {as M111} 3005 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 60 0 0 {name=M210 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 90 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 2860 60 0 1 {name=l50 lab=vss}
T {as M110} 3005 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 -60 0 0 {name=l51 lab=k2}
C {lab_pin.sym} 2100 -60 0 0 {name=l52 lab=k2}
C {lab_pin.sym} 2100 150 0 0 {name=l53 lab=k2}
C {lab_pin.sym} 2460 60 0 0 {name=l54 lab=k2}
N 1780 -120 1780 -105 {}
N 1780 -105 1780 -90 {}
C {capa.sym} 1860 -75 0 0 {name=cw_a2 value=0.5f}
N 1780 -105 1860 -105 {}
C {lab_pin.sym} 1860 -45 0 0 {name=l55 lab=vss}
N 1780 -30 1780 0 {}
N 1780 0 1780 30 {}
N 1740 -150 1680 -150 {}
N 1680 -150 1680 60 {}
N 1680 60 1740 60 {}
N 1780 0 1860 0 {}
N 1860 0 2060 0 {}
N 2060 0 2060 60 {}
N 2060 60 2100 60 {}
C {capa.sym} 1860 30 0 0 {name=cw_x2 value=1f}
C {lab_pin.sym} 1860 60 0 0 {name=l56 lab=vss}
N 2140 -30 2140 0 {}
N 2140 0 2140 30 {}
N 2140 90 2140 105 {}
N 2140 105 2140 120 {}
C {capa.sym} 2200 135 0 0 {name=cw_b2 value=0.5f}
N 2140 105 2200 105 {}
C {lab_pin.sym} 2200 165 0 0 {name=l57 lab=vss}
N 2140 0 2220 0 {}
N 2220 0 2420 0 {}
C {capa.sym} 2220 30 0 0 {name=cw_y2 value=1f}
C {lab_pin.sym} 2220 60 0 0 {name=l58 lab=vss}
N 2460 -60 2420 -60 {}
N 2420 -60 2420 0 {}
N 2420 0 2420 150 {}
N 2420 150 2460 150 {}
N 2500 -30 2500 0 {}
N 2500 0 2500 30 {}
N 2500 90 2500 105 {}
N 2500 105 2500 120 {}
C {capa.sym} 2560 135 0 0 {name=cw_c2 value=0.5f}
N 2500 105 2560 105 {}
C {lab_pin.sym} 2560 165 0 0 {name=l59 lab=vss}
N 2500 0 2720 0 {}
N 2720 0 2780 0 {}
N 2820 -60 2780 -60 {}
N 2780 -60 2780 0 {}
N 2780 0 2780 60 {}
N 2780 60 2820 60 {}
N 2720 0 2720 240 {}
N 2720 240 2260 240 {}
N 2260 240 1680 240 {}
N 1680 240 1680 60 {}
C {capa.sym} 2260 270 0 0 {name=cw_qb2 value=1.5f}
C {lab_pin.sym} 2260 300 0 0 {name=l60 lab=vss}
N 2860 -30 2860 0 {}
N 2860 0 2860 30 {}
C {capa.sym} 2940 30 0 0 {name=cw_k4 value=2f}
N 2860 0 2940 0 {}
N 2940 0 3020 0 {}
C {lab_pin.sym} 2940 60 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 3020 0 0 1 {name=l62 lab=k4}
T {short hop to} 2960 120 0 0 0.2 0.2 {}
T {the next stage} 2960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 -150 0 0 {name=M301 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 -180 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 3340 -150 0 1 {name=l64 lab=vdd}
T {as M101} 3485 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 -60 0 0 {name=M302 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 -60 0 1 {name=l65 lab=vdd}
T {as M102} 3485 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 60 0 0 {name=M303 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 90 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 3340 60 0 1 {name=l67 lab=vss}
T {as M103} 3485 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 -60 0 0 {name=M304 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3700 -90 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 3700 -60 0 1 {name=l69 lab=vdd}
T {as M104} 3845 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 60 0 0 {name=M305 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 60 0 1 {name=l70 lab=vss}
T {as M105} 3845 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 150 0 0 {name=M306 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 180 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 3700 150 0 1 {name=l72 lab=vss}
T {as M106} 3845 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4040 -60 0 0 {name=M307 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4060 -90 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 4060 -60 0 1 {name=l74 lab=vdd}
T {as M107} 4205 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4040 60 0 0 {name=M308 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4060 60 0 1 {name=l75 lab=vss}
T {as M108} 4205 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4040 150 0 0 {name=M309 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4060 180 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 4060 150 0 1 {name=l77 lab=vss}
T {as M109} 4205 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -60 0 0 {name=M311 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -90 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 4420 -60 0 1 {name=l79 lab=vdd}
T {as M111} 4565 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 60 0 0 {name=M310 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 90 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 4420 60 0 1 {name=l81 lab=vss}
T {as M110} 4565 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 3300 -60 0 0 {name=l82 lab=k4}
C {lab_pin.sym} 3660 -60 0 0 {name=l83 lab=k4}
C {lab_pin.sym} 3660 150 0 0 {name=l84 lab=k4}
C {lab_pin.sym} 4020 60 0 0 {name=l85 lab=k4}
N 3340 -120 3340 -105 {}
N 3340 -105 3340 -90 {}
C {capa.sym} 3420 -75 0 0 {name=cw_a3 value=0.5f}
N 3340 -105 3420 -105 {}
C {lab_pin.sym} 3420 -45 0 0 {name=l86 lab=vss}
N 3340 -30 3340 0 {}
N 3340 0 3340 30 {}
N 3300 -150 3240 -150 {}
N 3240 -150 3240 60 {}
N 3240 60 3300 60 {}
N 3340 0 3420 0 {}
N 3420 0 3620 0 {}
N 3620 0 3620 60 {}
N 3620 60 3660 60 {}
C {capa.sym} 3420 30 0 0 {name=cw_x3 value=1f}
C {lab_pin.sym} 3420 60 0 0 {name=l87 lab=vss}
N 3700 -30 3700 0 {}
N 3700 0 3700 30 {}
N 3700 90 3700 105 {}
N 3700 105 3700 120 {}
C {capa.sym} 3760 135 0 0 {name=cw_b3 value=0.5f}
N 3700 105 3760 105 {}
C {lab_pin.sym} 3760 165 0 0 {name=l88 lab=vss}
N 3700 0 3780 0 {}
N 3780 0 3980 0 {}
C {capa.sym} 3780 30 0 0 {name=cw_y3 value=1f}
C {lab_pin.sym} 3780 60 0 0 {name=l89 lab=vss}
N 4020 -60 3980 -60 {}
N 3980 -60 3980 0 {}
N 3980 0 3980 150 {}
N 3980 150 4020 150 {}
N 4060 -30 4060 0 {}
N 4060 0 4060 30 {}
N 4060 90 4060 105 {}
N 4060 105 4060 120 {}
C {capa.sym} 4120 135 0 0 {name=cw_c3 value=0.5f}
N 4060 105 4120 105 {}
C {lab_pin.sym} 4120 165 0 0 {name=l90 lab=vss}
N 4060 0 4280 0 {}
N 4280 0 4340 0 {}
N 4380 -60 4340 -60 {}
N 4340 -60 4340 0 {}
N 4340 0 4340 60 {}
N 4340 60 4380 60 {}
N 4280 0 4280 240 {}
N 4280 240 3820 240 {}
N 3820 240 3240 240 {}
N 3240 240 3240 60 {}
C {capa.sym} 3820 270 0 0 {name=cw_qb3 value=1.5f}
C {lab_pin.sym} 3820 300 0 0 {name=l91 lab=vss}
N 4420 -30 4420 0 {}
N 4420 0 4420 30 {}
N 4420 0 4500 0 {}
T {cw_ capacitors model the wire loads} 0 380 0 0 0.2 0.2 {}
