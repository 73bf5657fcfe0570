v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diode, 50 uA in, L = 0.26 um for matching} 250 -70 0 0 0.2 0.2 {}
T {tail x4, 200 uA} 650 -70 0 0 0.2 0.2 {}
T {pair, swings its output rail to rail at 1.6 GHz} 1050 -70 0 0 0.2 0.2 {}
T {as M3} 1450 -70 0 0 0.2 0.2 {}
T {mirror load, rest level near the inverter threshold} 1850 -70 0 0 0.2 0.2 {}
T {as M5} 2250 -70 0 0 0.2 0.2 {}
T {first inverter, 2x PMOS for equal edges} 250 230 0 0 0.2 0.2 {}
T {as M7} 650 230 0 0 0.2 0.2 {}
T {2x the first, drives the TSPC clock} 1050 230 0 0 0.2 0.2 {}
T {as M9} 1450 230 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 60 0 0 {name=p2 lab=inn}
C {opin.sym} -400 120 0 0 {name=p3 lab=out}
C {ipin.sym} -400 180 0 0 {name=p4 lab=iref}
C {iopin.sym} -400 240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 300 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2 l=0.26u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=mir}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l13 lab=amp}
C {lab_pin.sym} 1380 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 1420 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 1420 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l17 lab=mir}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=mir}
C {lab_pin.sym} 1820 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l21 lab=amp}
C {lab_pin.sym} 2180 0 0 0 {name=l22 lab=mir}
C {lab_pin.sym} 2220 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l25 lab=mid}
C {lab_pin.sym} 180 300 0 0 {name=l26 lab=amp}
C {lab_pin.sym} 220 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l29 lab=mid}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=amp}
C {lab_pin.sym} 620 270 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l33 lab=out}
C {lab_pin.sym} 980 300 0 0 {name=l34 lab=mid}
C {lab_pin.sym} 1020 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=M10 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 330 0 0 {name=l37 lab=out}
C {lab_pin.sym} 1380 300 0 0 {name=l38 lab=mid}
C {lab_pin.sym} 1420 270 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1420 300 0 0 {name=l40 lab=vdd}
C {capa.sym} 1800 300 0 0 {name=cw_iref value=2f}
C {lab_pin.sym} 1800 270 0 0 {name=l41 lab=iref}
C {lab_pin.sym} 1800 330 0 0 {name=l42 lab=vss}
C {capa.sym} 2200 300 0 0 {name=cw_tail value=2f}
C {lab_pin.sym} 2200 270 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 2200 330 0 0 {name=l44 lab=vss}
C {capa.sym} 200 600 0 0 {name=cw_mir value=2f}
C {lab_pin.sym} 200 570 0 0 {name=l45 lab=mir}
C {lab_pin.sym} 200 630 0 0 {name=l46 lab=vss}
C {capa.sym} 600 600 0 0 {name=cw_amp value=2f}
C {lab_pin.sym} 600 570 0 0 {name=l47 lab=amp}
C {lab_pin.sym} 600 630 0 0 {name=l48 lab=vss}
C {capa.sym} 1000 600 0 0 {name=cw_mid value=2f}
C {lab_pin.sym} 1000 570 0 0 {name=l49 lab=mid}
C {lab_pin.sym} 1000 630 0 0 {name=l50 lab=vss}
