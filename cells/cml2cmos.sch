v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} 620 0 0 0 {name=p2 lab=inn}
C {opin.sym} 1160 -60 0 0 {name=p3 lab=out}
C {ipin.sym} 60 60 0 0 {name=p4 lab=iref}
C {iopin.sym} 60 -220 0 0 {name=p5 lab=vdd}
C {iopin.sym} 60 260 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 1 {name=M1 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=M2 l=0.26u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode, 50 uA in, L = 0.26 um for matching} 0 190 0 0 0.2 0.2 {}
T {tail x4, 200 uA} 340 140 0 0 0.2 0.2 {}
N 60 60 120 60 {}
N 120 60 180 60 {}
N 180 60 180 90 {}
N 180 60 250 60 {}
N 250 60 250 120 {}
N 220 120 250 120 {}
N 250 120 280 120 {}
C {capa.sym} 120 90 0 0 {name=cw_iref value=2f}
C {lab_pin.sym} 180 150 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 320 150 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 180 120 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 320 120 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 120 120 0 0 {name=l5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair, swings its output} 340 -70 0 0 0.2 0.2 {}
T {rail to rail at 1.6 GHz} 340 -50 0 0 0.2 0.2 {}
T {as M3} 740 10 0 0 0.2 0.2 {}
N 400 0 460 0 {}
N 620 0 680 0 {}
N 320 90 320 70 {}
N 320 70 500 70 {}
N 500 70 600 70 {}
N 600 70 720 70 {}
N 500 70 500 30 {}
N 720 70 720 30 {}
C {capa.sym} 600 100 0 0 {name=cw_tail value=2f}
C {lab_pin.sym} 600 130 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -120 0 1 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -120 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load, rest level} 320 -200 0 0 0.2 0.2 {}
T {near the inverter threshold} 320 -180 0 0 0.2 0.2 {}
T {as M5} 740 -200 0 0 0.2 0.2 {}
N 540 -120 610 -120 {}
N 610 -120 680 -120 {}
N 500 -90 500 -60 {}
N 500 -60 500 -30 {}
N 500 -60 580 -60 {}
N 580 -60 610 -60 {}
N 610 -60 610 -120 {}
C {capa.sym} 580 -30 0 0 {name=cw_mir value=2f}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=vss}
N 720 -90 720 -60 {}
N 720 -60 720 -30 {}
C {lab_pin.sym} 500 -150 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 500 -120 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 720 -150 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 720 -120 0 1 {name=l13 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -120 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -120 0 0 {name=M10 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 0 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {first inverter, 2x PMOS for equal edges} 840 50 0 0 0.2 0.2 {}
T {as M7} 920 -200 0 0 0.2 0.2 {}
T {2x the first, drives the TSPC clock} 1000 90 0 0 0.2 0.2 {}
T {as M9} 1100 -200 0 0 0.2 0.2 {}
N 720 -60 780 -60 {}
N 780 -60 840 -60 {}
C {capa.sym} 780 -30 0 0 {name=cw_amp value=2f}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=vss}
N 860 -120 840 -120 {}
N 840 -120 840 -60 {}
N 840 -60 840 0 {}
N 840 0 860 0 {}
N 900 -90 900 -60 {}
N 900 -60 900 -30 {}
N 900 -60 960 -60 {}
N 960 -60 1020 -60 {}
C {capa.sym} 960 -30 0 0 {name=cw_mid value=2f}
C {lab_pin.sym} 960 0 0 0 {name=l15 lab=vss}
N 1040 -120 1020 -120 {}
N 1020 -120 1020 -60 {}
N 1020 -60 1020 0 {}
N 1020 0 1040 0 {}
N 1080 -90 1080 -60 {}
N 1080 -60 1080 -30 {}
N 1080 -60 1160 -60 {}
C {lab_pin.sym} 900 -150 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 900 -120 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1080 -150 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1080 -120 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 900 30 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 900 0 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1080 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1080 0 0 1 {name=l23 lab=vss}
T {cw_ capacitors model the wire loads} 0 300 0 0 0.2 0.2 {}
