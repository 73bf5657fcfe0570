v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {150 fF, 4x the clock gates} 250 -70 0 0 0.2 0.2 {}
T {as C1} 650 -70 0 0 0.2 0.2 {}
T {10 k, corner 100 MHz with C1} 1050 -70 0 0 0.2 0.2 {}
T {as R1} 1450 -70 0 0 0.2 0.2 {}
T {diode, 50 uA in (25 uA on the second stage)} 1850 -70 0 0 0.2 0.2 {}
T {54 fF bypass on the bias} 2250 -70 0 0 0.2 0.2 {}
T {clock switch and tail, 12x the diode at rest} 250 230 0 0 0.2 0.2 {}
T {as M4} 650 230 0 0 0.2 0.2 {}
T {track pair, follows within half a clock at 8.2 GHz} 1050 230 0 0 0.2 0.2 {}
T {as M6} 1450 230 0 0 0.2 0.2 {}
T {latch pair, hold gain above 1 at half current at ss and 125 C} 1850 230 0 0 0.2 0.2 {}
T {as M8} 2250 230 0 0 0.2 0.2 {}
T {load 500 ohm, 0.65 V swing at 1.3 mA} 250 530 0 0 0.2 0.2 {}
T {1 % longer than R5 so a noiseless run leaves the balanced point} 650 530 0 0 0.2 0.2 {}
T {as M4} 1050 530 0 0 0.2 0.2 {}
T {as M4} 1450 530 0 0 0.2 0.2 {}
T {as M6} 1850 530 0 0 0.2 0.2 {}
T {as M6} 2250 530 0 0 0.2 0.2 {}
T {as M8} 250 830 0 0 0.2 0.2 {}
T {as M8} 650 830 0 0 0.2 0.2 {}
T {as R5} 1050 830 0 0 0.2 0.2 {}
T {as R5} 1450 830 0 0 0.2 0.2 {}
T {crosses to the other latch} 2250 1130 0 0 0.2 0.2 {}
T {crosses to the other latch} 250 1430 0 0 0.2 0.2 {}
T {crosses to the other latch} 650 1430 0 0 0.2 0.2 {}
T {crosses to the other latch} 1050 1430 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ckp}
C {ipin.sym} -400 60 0 0 {name=p2 lab=ckn}
C {opin.sym} -400 120 0 0 {name=p3 lab=ip}
C {opin.sym} -400 180 0 0 {name=p4 lab=in}
C {opin.sym} -400 240 0 0 {name=p5 lab=qp}
C {opin.sym} -400 300 0 0 {name=p6 lab=qn}
C {ipin.sym} -400 360 0 0 {name=p7 lab=iref}
C {iopin.sym} -400 420 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=ckp}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=ckpg}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2 model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l3 lab=ckn}
C {lab_pin.sym} 600 30 0 0 {name=l4 lab=ckng}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R1 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l5 lab=ckpg}
C {lab_pin.sym} 1000 30 0 0 {name=l6 lab=iref}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R2 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l7 lab=ckng}
C {lab_pin.sym} 1400 30 0 0 {name=l8 lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M1 l=0.13u w=0.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 1780 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 1820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=C3 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 2200 30 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l15 lab=sm}
C {lab_pin.sym} 180 300 0 0 {name=l16 lab=ckpg}
C {lab_pin.sym} 220 330 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l19 lab=hm}
C {lab_pin.sym} 580 300 0 0 {name=l20 lab=ckng}
C {lab_pin.sym} 620 330 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M6 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l23 lab=in}
C {lab_pin.sym} 980 300 0 0 {name=l24 lab=qn}
C {lab_pin.sym} 1020 330 0 0 {name=l25 lab=sm}
C {lab_pin.sym} 1020 300 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=M7 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l27 lab=ip}
C {lab_pin.sym} 1380 300 0 0 {name=l28 lab=qp}
C {lab_pin.sym} 1420 330 0 0 {name=l29 lab=sm}
C {lab_pin.sym} 1420 300 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=M8 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l31 lab=in}
C {lab_pin.sym} 1780 300 0 0 {name=l32 lab=ip}
C {lab_pin.sym} 1820 330 0 0 {name=l33 lab=hm}
C {lab_pin.sym} 1820 300 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 300 0 0 {name=M9 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=l35 lab=ip}
C {lab_pin.sym} 2180 300 0 0 {name=l36 lab=in}
C {lab_pin.sym} 2220 330 0 0 {name=l37 lab=hm}
C {lab_pin.sym} 2220 300 0 0 {name=l38 lab=vss}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=R5 w=2e-6 l=3.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 200 630 0 0 {name=l40 lab=ip}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R6 w=2e-6 l=3.727e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 600 630 0 0 {name=l42 lab=in}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M10 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l43 lab=ss}
C {lab_pin.sym} 980 600 0 0 {name=l44 lab=ckng}
C {lab_pin.sym} 1020 630 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M11 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l47 lab=hs}
C {lab_pin.sym} 1380 600 0 0 {name=l48 lab=ckpg}
C {lab_pin.sym} 1420 630 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1420 600 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=M12 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l51 lab=qn}
C {lab_pin.sym} 1780 600 0 0 {name=l52 lab=ip}
C {lab_pin.sym} 1820 630 0 0 {name=l53 lab=ss}
C {lab_pin.sym} 1820 600 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=M13 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l55 lab=qp}
C {lab_pin.sym} 2180 600 0 0 {name=l56 lab=in}
C {lab_pin.sym} 2220 630 0 0 {name=l57 lab=ss}
C {lab_pin.sym} 2220 600 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=M14 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l59 lab=qn}
C {lab_pin.sym} 180 900 0 0 {name=l60 lab=qp}
C {lab_pin.sym} 220 930 0 0 {name=l61 lab=hs}
C {lab_pin.sym} 220 900 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=M15 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l63 lab=qp}
C {lab_pin.sym} 580 900 0 0 {name=l64 lab=qn}
C {lab_pin.sym} 620 930 0 0 {name=l65 lab=hs}
C {lab_pin.sym} 620 900 0 0 {name=l66 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 900 0 0 {name=R7 w=2e-6 l=3.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 870 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1000 930 0 0 {name=l68 lab=qp}
C {sg13g2_pr/rppd.sym} 1400 900 0 0 {name=R8 w=2e-6 l=3.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 870 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1400 930 0 0 {name=l70 lab=qn}
C {capa.sym} 1800 900 0 0 {name=cw_ckpg value=3f}
C {lab_pin.sym} 1800 870 0 0 {name=l71 lab=ckpg}
C {lab_pin.sym} 1800 930 0 0 {name=l72 lab=vss}
C {capa.sym} 2200 900 0 0 {name=cw_ckng value=3f}
C {lab_pin.sym} 2200 870 0 0 {name=l73 lab=ckng}
C {lab_pin.sym} 2200 930 0 0 {name=l74 lab=vss}
C {capa.sym} 200 1200 0 0 {name=cw_iref value=2f}
C {lab_pin.sym} 200 1170 0 0 {name=l75 lab=iref}
C {lab_pin.sym} 200 1230 0 0 {name=l76 lab=vss}
C {capa.sym} 600 1200 0 0 {name=cw_sm value=2f}
C {lab_pin.sym} 600 1170 0 0 {name=l77 lab=sm}
C {lab_pin.sym} 600 1230 0 0 {name=l78 lab=vss}
C {capa.sym} 1000 1200 0 0 {name=cw_hm value=2f}
C {lab_pin.sym} 1000 1170 0 0 {name=l79 lab=hm}
C {lab_pin.sym} 1000 1230 0 0 {name=l80 lab=vss}
C {capa.sym} 1400 1200 0 0 {name=cw_ss value=2f}
C {lab_pin.sym} 1400 1170 0 0 {name=l81 lab=ss}
C {lab_pin.sym} 1400 1230 0 0 {name=l82 lab=vss}
C {capa.sym} 1800 1200 0 0 {name=cw_hs value=2f}
C {lab_pin.sym} 1800 1170 0 0 {name=l83 lab=hs}
C {lab_pin.sym} 1800 1230 0 0 {name=l84 lab=vss}
C {capa.sym} 2200 1200 0 0 {name=cw_ip value=4f}
C {lab_pin.sym} 2200 1170 0 0 {name=l85 lab=ip}
C {lab_pin.sym} 2200 1230 0 0 {name=l86 lab=vss}
C {capa.sym} 200 1500 0 0 {name=cw_in value=4f}
C {lab_pin.sym} 200 1470 0 0 {name=l87 lab=in}
C {lab_pin.sym} 200 1530 0 0 {name=l88 lab=vss}
C {capa.sym} 600 1500 0 0 {name=cw_qp value=4f}
C {lab_pin.sym} 600 1470 0 0 {name=l89 lab=qp}
C {lab_pin.sym} 600 1530 0 0 {name=l90 lab=vss}
C {capa.sym} 1000 1500 0 0 {name=cw_qn value=4f}
C {lab_pin.sym} 1000 1470 0 0 {name=l91 lab=qn}
C {lab_pin.sym} 1000 1530 0 0 {name=l92 lab=vss}
