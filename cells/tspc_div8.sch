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
T {as M101} 2250 530 0 0 0.2 0.2 {}
T {as M102} 250 830 0 0 0.2 0.2 {}
T {as M103} 650 830 0 0 0.2 0.2 {}
T {as M104} 1050 830 0 0 0.2 0.2 {}
T {as M105} 1450 830 0 0 0.2 0.2 {}
T {as M106} 1850 830 0 0 0.2 0.2 {}
T {as M107} 2250 830 0 0 0.2 0.2 {}
T {as M108} 250 1130 0 0 0.2 0.2 {}
T {as M109} 650 1130 0 0 0.2 0.2 {}
T {as M110} 1050 1130 0 0 0.2 0.2 {}
T {as M111} 1450 1130 0 0 0.2 0.2 {}
T {as M101} 1850 1430 0 0 0.2 0.2 {}
T {as M102} 2250 1430 0 0 0.2 0.2 {}
T {as M103} 250 1730 0 0 0.2 0.2 {}
T {as M104} 650 1730 0 0 0.2 0.2 {}
T {as M105} 1050 1730 0 0 0.2 0.2 {}
T {as M106} 1450 1730 0 0 0.2 0.2 {}
T {as M107} 1850 1730 0 0 0.2 0.2 {}
T {as M108} 2250 1730 0 0 0.2 0.2 {}
T {as M109} 250 2030 0 0 0.2 0.2 {}
T {as M110} 650 2030 0 0 0.2 0.2 {}
T {as M111} 1050 2030 0 0 0.2 0.2 {}
T {short hop to the next stage} 1450 2330 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1420 270 0 0 {name=l37 lab=k2}
C {lab_pin.sym} 1380 300 0 0 {name=l38 lab=qb1}
C {lab_pin.sym} 1420 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1420 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=M111 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l41 lab=k2}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 600 0 0 {name=M201 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 630 0 0 {name=l57 lab=a2}
C {lab_pin.sym} 2180 600 0 0 {name=l58 lab=qb2}
C {lab_pin.sym} 2220 570 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2220 600 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=M202 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 930 0 0 {name=l61 lab=x2}
C {lab_pin.sym} 180 900 0 0 {name=l62 lab=k2}
C {lab_pin.sym} 220 870 0 0 {name=l63 lab=a2}
C {lab_pin.sym} 220 900 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=M203 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l65 lab=x2}
C {lab_pin.sym} 580 900 0 0 {name=l66 lab=qb2}
C {lab_pin.sym} 620 930 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=M204 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 930 0 0 {name=l69 lab=y2}
C {lab_pin.sym} 980 900 0 0 {name=l70 lab=k2}
C {lab_pin.sym} 1020 870 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1020 900 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=M205 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l73 lab=y2}
C {lab_pin.sym} 1380 900 0 0 {name=l74 lab=x2}
C {lab_pin.sym} 1420 930 0 0 {name=l75 lab=b2}
C {lab_pin.sym} 1420 900 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=M206 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l77 lab=b2}
C {lab_pin.sym} 1780 900 0 0 {name=l78 lab=k2}
C {lab_pin.sym} 1820 930 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1820 900 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 900 0 0 {name=M207 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 930 0 0 {name=l81 lab=qb2}
C {lab_pin.sym} 2180 900 0 0 {name=l82 lab=y2}
C {lab_pin.sym} 2220 870 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2220 900 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=M208 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l85 lab=qb2}
C {lab_pin.sym} 180 1200 0 0 {name=l86 lab=k2}
C {lab_pin.sym} 220 1230 0 0 {name=l87 lab=c2}
C {lab_pin.sym} 220 1200 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=M209 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l89 lab=c2}
C {lab_pin.sym} 580 1200 0 0 {name=l90 lab=y2}
C {lab_pin.sym} 620 1230 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=M210 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l93 lab=k4}
C {lab_pin.sym} 980 1200 0 0 {name=l94 lab=qb2}
C {lab_pin.sym} 1020 1230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=M211 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1230 0 0 {name=l97 lab=k4}
C {lab_pin.sym} 1380 1200 0 0 {name=l98 lab=qb2}
C {lab_pin.sym} 1420 1170 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1420 1200 0 0 {name=l100 lab=vdd}
C {capa.sym} 1800 1200 0 0 {name=cw_x2 value=1f}
C {lab_pin.sym} 1800 1170 0 0 {name=l101 lab=x2}
C {lab_pin.sym} 1800 1230 0 0 {name=l102 lab=vss}
C {capa.sym} 2200 1200 0 0 {name=cw_y2 value=1f}
C {lab_pin.sym} 2200 1170 0 0 {name=l103 lab=y2}
C {lab_pin.sym} 2200 1230 0 0 {name=l104 lab=vss}
C {capa.sym} 200 1500 0 0 {name=cw_a2 value=0.5f}
C {lab_pin.sym} 200 1470 0 0 {name=l105 lab=a2}
C {lab_pin.sym} 200 1530 0 0 {name=l106 lab=vss}
C {capa.sym} 600 1500 0 0 {name=cw_b2 value=0.5f}
C {lab_pin.sym} 600 1470 0 0 {name=l107 lab=b2}
C {lab_pin.sym} 600 1530 0 0 {name=l108 lab=vss}
C {capa.sym} 1000 1500 0 0 {name=cw_c2 value=0.5f}
C {lab_pin.sym} 1000 1470 0 0 {name=l109 lab=c2}
C {lab_pin.sym} 1000 1530 0 0 {name=l110 lab=vss}
C {capa.sym} 1400 1500 0 0 {name=cw_qb2 value=1.5f}
C {lab_pin.sym} 1400 1470 0 0 {name=l111 lab=qb2}
C {lab_pin.sym} 1400 1530 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1500 0 0 {name=M301 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 0 {name=l113 lab=a3}
C {lab_pin.sym} 1780 1500 0 0 {name=l114 lab=qb3}
C {lab_pin.sym} 1820 1470 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1820 1500 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1500 0 0 {name=M302 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1530 0 0 {name=l117 lab=x3}
C {lab_pin.sym} 2180 1500 0 0 {name=l118 lab=k4}
C {lab_pin.sym} 2220 1470 0 0 {name=l119 lab=a3}
C {lab_pin.sym} 2220 1500 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=M303 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l121 lab=x3}
C {lab_pin.sym} 180 1800 0 0 {name=l122 lab=qb3}
C {lab_pin.sym} 220 1830 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 220 1800 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=M304 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1830 0 0 {name=l125 lab=y3}
C {lab_pin.sym} 580 1800 0 0 {name=l126 lab=k4}
C {lab_pin.sym} 620 1770 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 620 1800 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1800 0 0 {name=M305 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 0 {name=l129 lab=y3}
C {lab_pin.sym} 980 1800 0 0 {name=l130 lab=x3}
C {lab_pin.sym} 1020 1830 0 0 {name=l131 lab=b3}
C {lab_pin.sym} 1020 1800 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1800 0 0 {name=M306 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 0 {name=l133 lab=b3}
C {lab_pin.sym} 1380 1800 0 0 {name=l134 lab=k4}
C {lab_pin.sym} 1420 1830 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1420 1800 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1800 0 0 {name=M307 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1830 0 0 {name=l137 lab=qb3}
C {lab_pin.sym} 1780 1800 0 0 {name=l138 lab=y3}
C {lab_pin.sym} 1820 1770 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1820 1800 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1800 0 0 {name=M308 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1770 0 0 {name=l141 lab=qb3}
C {lab_pin.sym} 2180 1800 0 0 {name=l142 lab=k4}
C {lab_pin.sym} 2220 1830 0 0 {name=l143 lab=c3}
C {lab_pin.sym} 2220 1800 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2100 0 0 {name=M309 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2070 0 0 {name=l145 lab=c3}
C {lab_pin.sym} 180 2100 0 0 {name=l146 lab=y3}
C {lab_pin.sym} 220 2130 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 220 2100 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2100 0 0 {name=M310 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2070 0 0 {name=l149 lab=out}
C {lab_pin.sym} 580 2100 0 0 {name=l150 lab=qb3}
C {lab_pin.sym} 620 2130 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 620 2100 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2100 0 0 {name=M311 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2130 0 0 {name=l153 lab=out}
C {lab_pin.sym} 980 2100 0 0 {name=l154 lab=qb3}
C {lab_pin.sym} 1020 2070 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1020 2100 0 0 {name=l156 lab=vdd}
C {capa.sym} 1400 2100 0 0 {name=cw_x3 value=1f}
C {lab_pin.sym} 1400 2070 0 0 {name=l157 lab=x3}
C {lab_pin.sym} 1400 2130 0 0 {name=l158 lab=vss}
C {capa.sym} 1800 2100 0 0 {name=cw_y3 value=1f}
C {lab_pin.sym} 1800 2070 0 0 {name=l159 lab=y3}
C {lab_pin.sym} 1800 2130 0 0 {name=l160 lab=vss}
C {capa.sym} 2200 2100 0 0 {name=cw_a3 value=0.5f}
C {lab_pin.sym} 2200 2070 0 0 {name=l161 lab=a3}
C {lab_pin.sym} 2200 2130 0 0 {name=l162 lab=vss}
C {capa.sym} 200 2400 0 0 {name=cw_b3 value=0.5f}
C {lab_pin.sym} 200 2370 0 0 {name=l163 lab=b3}
C {lab_pin.sym} 200 2430 0 0 {name=l164 lab=vss}
C {capa.sym} 600 2400 0 0 {name=cw_c3 value=0.5f}
C {lab_pin.sym} 600 2370 0 0 {name=l165 lab=c3}
C {lab_pin.sym} 600 2430 0 0 {name=l166 lab=vss}
C {capa.sym} 1000 2400 0 0 {name=cw_qb3 value=1.5f}
C {lab_pin.sym} 1000 2370 0 0 {name=l167 lab=qb3}
C {lab_pin.sym} 1000 2430 0 0 {name=l168 lab=vss}
C {capa.sym} 1400 2400 0 0 {name=cw_k2 value=2f}
C {lab_pin.sym} 1400 2370 0 0 {name=l169 lab=k2}
C {lab_pin.sym} 1400 2430 0 0 {name=l170 lab=vss}
C {capa.sym} 1800 2400 0 0 {name=cw_k4 value=2f}
C {lab_pin.sym} 1800 2370 0 0 {name=l171 lab=k4}
C {lab_pin.sym} 1800 2430 0 0 {name=l172 lab=vss}
