v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit diode, long for matching, 10 uA} -60 60 0 0 0.2 0.2 {}
T {four units, so gm of M1 is 1/R1} 340 60 0 0 0.2 0.2 {}
T {sets 10 uA core current} 740 60 0 0 0.2 0.2 {}
T {0.2 V overdrive leaves 0.6 V for outputs} 1140 60 0 0 0.2 0.2 {}
T {matches M3} 1540 60 0 0 0.2 0.2 {}
T {150 fF holds pb to the supply} 1940 60 0 0 0.2 0.2 {}
T {five units of M3, 50 uA} 2340 60 0 0 0.2 0.2 {}
T {five units of M3, 50 uA} 2740 60 0 0 0.2 0.2 {}
T {five half units of M3, 25 uA} -60 360 0 0 0.2 0.2 {}
T {five units of M3, 50 uA} 340 360 0 0 0.2 0.2 {}
T {five units of M3, 50 uA} 740 360 0 0 0.2 0.2 {}
T {five units of M3, 50 uA} 1140 360 0 0 0.2 0.2 {}
T {five units of M3, 50 uA} 1540 360 0 0 0.2 0.2 {}
T {kit inverter for the enable} 1940 360 0 0 0.2 0.2 {}
T {turns every mirror off when en is low} 2340 360 0 0 0.2 0.2 {}
T {discharges nb when en is low} 2740 360 0 0 0.2 0.2 {}
T {weak pull-up, about 2 uA} -60 660 0 0 0.2 0.2 {}
T {clears st once the core runs} 340 660 0 0 0.2 0.2 {}
T {pulls pb down, so the core and the oscillator tails run 20 ns after en} 740 660 0 0 0.2 0.2 {}
T {holds st low when en is low} 1140 660 0 0 0.2 0.2 {}
T {96 kOhm ladder, thresholds follow vdd} 1540 660 0 0 0.2 0.2 {}
T {0.225 V step} 1940 660 0 0 0.2 0.2 {}
T {0.225 V step} 2340 660 0 0 0.2 0.2 {}
T {0.35 V to ground} 2740 660 0 0 0.2 0.2 {}
T {600 fF takes the comparator kick} -60 960 0 0 0.2 0.2 {}
T {600 fF takes the comparator kick} 340 960 0 0 0.2 0.2 {}
T {600 fF takes the comparator kick} 740 960 0 0 0.2 0.2 {}
T {twenty half units of M3, 100 uA, so vbn charges its eight gate networks in 15 ns} -60 1260 0 0 0.2 0.2 {}
T {cell NMOS and coupler at 1/15 width} 340 1260 0 0 0.2 0.2 {}
T {1.3 kOhm, replica source at the 0.17 V tail, leaves end B room at ss and 125 C} 740 1260 0 0 0.2 0.2 {}
T {twelve units of M3, 120 uA, for 0.42 V} 1140 1260 0 0 0.2 0.2 {}
T {four tails at 1/60 width, same L} 1540 1260 0 0 0.2 0.2 {}
T {turns the oscillator tails off} 1940 1260 0 0 0.2 0.2 {}
T {40 kOhm, 5 uA divider} 2340 1260 0 0 0.2 0.2 {}
T {five times R7, 1.0 V at 1.2 V} 2740 1260 0 0 0.2 0.2 {}
T {40 kOhm, 5 uA divider} -60 1560 0 0 0.2 0.2 {}
T {five times R9, 1.0 V at 1.2 V} 340 1560 0 0 0.2 0.2 {}
T {2.4 pF holds vvar while the tank bias moves} 740 1560 0 0 0.2 0.2 {}
T {2.4 pF holds vring while the tank bias moves} 1140 1560 0 0 0.2 0.2 {}
T {150 fF, vbn settles in 15 ns from the 100 uA replica} 1540 1560 0 0 0.2 0.2 {}
T {600 fF takes the tail gate coupling} 1940 1560 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=en}
C {opin.sym} -400 40 0 0 {name=p1 lab=iref_cp}
C {opin.sym} -400 80 0 0 {name=p2 lab=iref_d1}
C {opin.sym} -400 120 0 0 {name=p3 lab=iref_d2}
C {opin.sym} -400 160 0 0 {name=p4 lab=iref_twin}
C {opin.sym} -400 200 0 0 {name=p5 lab=iref_cc}
C {opin.sym} -400 240 0 0 {name=p6 lab=iref_b0}
C {opin.sym} -400 280 0 0 {name=p7 lab=iref_b1}
C {opin.sym} -400 320 0 0 {name=p8 lab=ref_lo}
C {opin.sym} -400 360 0 0 {name=p9 lab=ref_mid}
C {opin.sym} -400 400 0 0 {name=p10 lab=ref_hi}
C {opin.sym} -400 440 0 0 {name=p11 lab=vvar}
C {opin.sym} -400 480 0 0 {name=p12 lab=vring}
C {opin.sym} -400 520 0 0 {name=p13 lab=vbn}
C {opin.sym} -400 560 0 0 {name=p14 lab=vtail}
C {iopin.sym} -400 600 0 0 {name=p15 lab=vdd}
C {iopin.sym} -400 640 0 0 {name=p16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=nb}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=rs}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=rs}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=pb}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=pb}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l15 lab=nb}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=pb}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l19 lab=pb}
C {lab_pin.sym} 2000 30 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M10 l=1u w=8u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l21 lab=iref_cp}
C {lab_pin.sym} 2380 0 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 2420 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M11 l=1u w=8u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l25 lab=iref_d1}
C {lab_pin.sym} 2780 0 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 2820 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2820 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M12 l=1u w=4u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l29 lab=iref_d2}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 20 270 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M13 l=1u w=8u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l33 lab=iref_twin}
C {lab_pin.sym} 380 300 0 0 {name=l34 lab=pb}
C {lab_pin.sym} 420 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M14 l=1u w=8u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l37 lab=iref_cc}
C {lab_pin.sym} 780 300 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 820 270 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 820 300 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M15 l=1u w=8u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l41 lab=iref_b0}
C {lab_pin.sym} 1180 300 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 1220 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M16 l=1u w=8u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l45 lab=iref_b1}
C {lab_pin.sym} 1580 300 0 0 {name=l46 lab=pb}
C {lab_pin.sym} 1620 270 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1620 300 0 0 {name=l48 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 300 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1960 300 0 0 {name=l49 lab=en}
C {lab_pin.sym} 2040 300 0 0 {name=l50 lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 330 0 0 {name=l51 lab=pb}
C {lab_pin.sym} 2380 300 0 0 {name=l52 lab=en}
C {lab_pin.sym} 2420 270 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 2420 300 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l55 lab=nb}
C {lab_pin.sym} 2780 300 0 0 {name=l56 lab=enb}
C {lab_pin.sym} 2820 330 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 2820 300 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M7 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l59 lab=st}
C {lab_pin.sym} -20 600 0 0 {name=l60 lab=enb}
C {lab_pin.sym} 20 570 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l63 lab=st}
C {lab_pin.sym} 380 600 0 0 {name=l64 lab=nb}
C {lab_pin.sym} 420 630 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M9 l=0.7u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l67 lab=pb}
C {lab_pin.sym} 780 600 0 0 {name=l68 lab=st}
C {lab_pin.sym} 820 630 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l71 lab=st}
C {lab_pin.sym} 1180 600 0 0 {name=l72 lab=enb}
C {lab_pin.sym} 1220 630 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l74 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=R2 w=1e-6 l=123e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1600 630 0 0 {name=l76 lab=ref_hi}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=R3 w=1e-6 l=69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l77 lab=ref_hi}
C {lab_pin.sym} 2000 630 0 0 {name=l78 lab=ref_mid}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=R4 w=1e-6 l=69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 570 0 0 {name=l79 lab=ref_mid}
C {lab_pin.sym} 2400 630 0 0 {name=l80 lab=ref_lo}
C {sg13g2_pr/rppd.sym} 2800 600 0 0 {name=R5 w=1e-6 l=107.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 570 0 0 {name=l81 lab=ref_lo}
C {lab_pin.sym} 2800 630 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l83 lab=ref_lo}
C {lab_pin.sym} 0 930 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l85 lab=ref_mid}
C {lab_pin.sym} 400 930 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=C4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l87 lab=ref_hi}
C {lab_pin.sym} 800 930 0 0 {name=l88 lab=vss}
C {capa.sym} 1200 900 0 0 {name=cw_nb value=3f}
C {lab_pin.sym} 1200 870 0 0 {name=l89 lab=nb}
C {lab_pin.sym} 1200 930 0 0 {name=l90 lab=vss}
C {capa.sym} 1600 900 0 0 {name=cw_pb value=3f}
C {lab_pin.sym} 1600 870 0 0 {name=l91 lab=pb}
C {lab_pin.sym} 1600 930 0 0 {name=l92 lab=vss}
C {capa.sym} 2000 900 0 0 {name=cw_rs value=3f}
C {lab_pin.sym} 2000 870 0 0 {name=l93 lab=rs}
C {lab_pin.sym} 2000 930 0 0 {name=l94 lab=vss}
C {capa.sym} 2400 900 0 0 {name=cw_st value=3f}
C {lab_pin.sym} 2400 870 0 0 {name=l95 lab=st}
C {lab_pin.sym} 2400 930 0 0 {name=l96 lab=vss}
C {capa.sym} 2800 900 0 0 {name=cw_enb value=3f}
C {lab_pin.sym} 2800 870 0 0 {name=l97 lab=enb}
C {lab_pin.sym} 2800 930 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M17 l=1u w=4u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l99 lab=vbn}
C {lab_pin.sym} -20 1200 0 0 {name=l100 lab=pb}
C {lab_pin.sym} 20 1170 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M18 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l103 lab=vbn}
C {lab_pin.sym} 380 1200 0 0 {name=l104 lab=vbn}
C {lab_pin.sym} 420 1230 0 0 {name=l105 lab=rep}
C {lab_pin.sym} 420 1200 0 0 {name=l106 lab=vss}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=R6 w=5.8e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l107 lab=rep}
C {lab_pin.sym} 800 1230 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M19 l=1u w=8u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l109 lab=vtail}
C {lab_pin.sym} 1180 1200 0 0 {name=l110 lab=pb}
C {lab_pin.sym} 1220 1170 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1220 1200 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M20 l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l113 lab=vtail}
C {lab_pin.sym} 1580 1200 0 0 {name=l114 lab=vtail}
C {lab_pin.sym} 1620 1230 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l117 lab=vtail}
C {lab_pin.sym} 1980 1200 0 0 {name=l118 lab=enb}
C {lab_pin.sym} 2020 1230 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l120 lab=vss}
C {sg13g2_pr/rppd.sym} 2400 1200 0 0 {name=R7 w=0.5e-6 l=78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1170 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2400 1230 0 0 {name=l122 lab=vvar}
C {sg13g2_pr/rppd.sym} 2800 1200 0 0 {name=R8 w=0.5e-6 l=390e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1170 0 0 {name=l123 lab=vvar}
C {lab_pin.sym} 2800 1230 0 0 {name=l124 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=R9 w=0.5e-6 l=78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 0 1530 0 0 {name=l126 lab=vring}
C {sg13g2_pr/rppd.sym} 400 1500 0 0 {name=R10 w=0.5e-6 l=390e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1470 0 0 {name=l127 lab=vring}
C {lab_pin.sym} 400 1530 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 1500 0 0 {name=C5 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l129 lab=vvar}
C {lab_pin.sym} 800 1530 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=C6 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l131 lab=vring}
C {lab_pin.sym} 1200 1530 0 0 {name=l132 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 1500 0 0 {name=C7 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1470 0 0 {name=l133 lab=vbn}
C {lab_pin.sym} 1600 1530 0 0 {name=l134 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 1500 0 0 {name=C8 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 0 {name=l135 lab=vtail}
C {lab_pin.sym} 2000 1530 0 0 {name=l136 lab=vss}
C {capa.sym} 2400 1500 0 0 {name=cw_rep value=2f}
C {lab_pin.sym} 2400 1470 0 0 {name=l137 lab=rep}
C {lab_pin.sym} 2400 1530 0 0 {name=l138 lab=vss}
