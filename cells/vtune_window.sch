v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {about 68 kOhm, 10 uA into M1} -60 60 0 0 0.2 0.2 {}
T {long diode, tail reference} 340 60 0 0 0.2 0.2 {}
T {copies M1 into the PMOS diode} 740 60 0 0 0.2 0.2 {}
T {reference for the PMOS tail} 1140 60 0 0 0.2 0.2 {}
T {PMOS pair for the 0.35 V reference} 2340 60 0 0 0.2 0.2 {}
T {matches the vtune device} 2740 60 0 0 0.2 0.2 {}
T {10 uA tail} -60 360 0 0 0.2 0.2 {}
T {diode load, gain about 2} 340 360 0 0 0.2 0.2 {}
T {matches the other load} 740 360 0 0 0.2 0.2 {}
T {40 fF soaks up the latch kick} 1140 360 0 0 0.2 0.2 {}
T {matches the other side} 1540 360 0 0 0.2 0.2 {}
T {latch offset is divided by the preamp gain} -60 660 0 0 0.2 0.2 {}
T {matches input pair} 340 660 0 0 0.2 0.2 {}
T {evaluates while clk is high} 740 660 0 0 0.2 0.2 {}
T {cross-coupled latch} 1140 660 0 0 0.2 0.2 {}
T {matches the other latch device} 1540 660 0 0 0.2 0.2 {}
T {latch load} 1940 660 0 0 0.2 0.2 {}
T {matches the other load} 2340 660 0 0 0.2 0.2 {}
T {precharge} 2740 660 0 0 0.2 0.2 {}
T {precharge} -60 960 0 0 0.2 0.2 {}
T {clears the tail-side node} 340 960 0 0 0.2 0.2 {}
T {clears the tail-side node} 740 960 0 0 0.2 0.2 {}
T {equal loads on om and op, whatever the latch holds} 1140 960 0 0 0.2 0.2 {}
T {matches the other inverter} 1540 960 0 0 0.2 0.2 {}
T {set-reset latch holds the result} 1940 960 0 0 0.2 0.2 {}
T {second half of the latch} 2340 960 0 0 0.2 0.2 {}
T {8 um2 keeps offset near 2 mV sigma} 2740 1260 0 0 0.2 0.2 {}
T {matches the vtune device} -60 1560 0 0 0.2 0.2 {}
T {10 uA tail} 340 1560 0 0 0.2 0.2 {}
T {diode load, output near 0.6 V} 740 1560 0 0 0.2 0.2 {}
T {matches the other load} 1140 1560 0 0 0.2 0.2 {}
T {40 fF soaks up the latch kick} 1540 1560 0 0 0.2 0.2 {}
T {matches the other side} 1940 1560 0 0 0.2 0.2 {}
T {latch offset is divided by the preamp gain} 340 1860 0 0 0.2 0.2 {}
T {matches input pair} 740 1860 0 0 0.2 0.2 {}
T {evaluates while clk is high} 1140 1860 0 0 0.2 0.2 {}
T {cross-coupled latch} 1540 1860 0 0 0.2 0.2 {}
T {matches the other latch device} 1940 1860 0 0 0.2 0.2 {}
T {latch load} 2340 1860 0 0 0.2 0.2 {}
T {matches the other load} 2740 1860 0 0 0.2 0.2 {}
T {precharge} -60 2160 0 0 0.2 0.2 {}
T {precharge} 340 2160 0 0 0.2 0.2 {}
T {clears the tail-side node} 740 2160 0 0 0.2 0.2 {}
T {clears the tail-side node} 1140 2160 0 0 0.2 0.2 {}
T {equal loads on om and op, whatever the latch holds} 1540 2160 0 0 0.2 0.2 {}
T {matches the other inverter} 1940 2160 0 0 0.2 0.2 {}
T {set-reset latch holds the result} 2340 2160 0 0 0.2 0.2 {}
T {second half of the latch} 2740 2160 0 0 0.2 0.2 {}
T {8 um2 keeps offset near 2 mV sigma} -60 2760 0 0 0.2 0.2 {}
T {matches the vtune device} 340 2760 0 0 0.2 0.2 {}
T {10 uA tail} 740 2760 0 0 0.2 0.2 {}
T {diode load, output near 0.6 V} 1140 2760 0 0 0.2 0.2 {}
T {matches the other load} 1540 2760 0 0 0.2 0.2 {}
T {40 fF soaks up the latch kick} 1940 2760 0 0 0.2 0.2 {}
T {matches the other side} 2340 2760 0 0 0.2 0.2 {}
T {latch offset is divided by the preamp gain} 740 3060 0 0 0.2 0.2 {}
T {matches input pair} 1140 3060 0 0 0.2 0.2 {}
T {evaluates while clk is high} 1540 3060 0 0 0.2 0.2 {}
T {cross-coupled latch} 1940 3060 0 0 0.2 0.2 {}
T {matches the other latch device} 2340 3060 0 0 0.2 0.2 {}
T {latch load} 2740 3060 0 0 0.2 0.2 {}
T {matches the other load} -60 3360 0 0 0.2 0.2 {}
T {precharge} 340 3360 0 0 0.2 0.2 {}
T {precharge} 740 3360 0 0 0.2 0.2 {}
T {clears the tail-side node} 1140 3360 0 0 0.2 0.2 {}
T {clears the tail-side node} 1540 3360 0 0 0.2 0.2 {}
T {equal loads on om and op, whatever the latch holds} 1940 3360 0 0 0.2 0.2 {}
T {matches the other inverter} 2340 3360 0 0 0.2 0.2 {}
T {set-reset latch holds the result} 2740 3360 0 0 0.2 0.2 {}
T {second half of the latch} -60 3660 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=vtune}
C {ipin.sym} -400 40 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 80 0 0 {name=p2 lab=ref_lo}
C {ipin.sym} -400 120 0 0 {name=p3 lab=ref_mid}
C {ipin.sym} -400 160 0 0 {name=p4 lab=ref_hi}
C {opin.sym} -400 200 0 0 {name=p5 lab=vt_lo}
C {opin.sym} -400 240 0 0 {name=p6 lab=vt_mid}
C {opin.sym} -400 280 0 0 {name=p7 lab=vt_hi}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p9 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=130e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l3 lab=nbias}
C {lab_pin.sym} 380 0 0 0 {name=l4 lab=nbias}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l7 lab=pbias}
C {lab_pin.sym} 780 0 0 0 {name=l8 lab=nbias}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=pbias}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=pbias}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=vdd}
C {capa.sym} 1600 0 0 0 {name=cw_nbias value=5f}
C {lab_pin.sym} 1600 -30 0 0 {name=l15 lab=nbias}
C {lab_pin.sym} 1600 30 0 0 {name=l16 lab=vss}
C {capa.sym} 2000 0 0 0 {name=cw_pbias value=3f}
C {lab_pin.sym} 2000 -30 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} 2000 30 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=Mlop1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l19 lab=lo_pl}
C {lab_pin.sym} 2380 0 0 0 {name=l20 lab=vtune}
C {lab_pin.sym} 2420 -30 0 0 {name=l21 lab=lo_ptail}
C {lab_pin.sym} 2420 0 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=Mlop2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l23 lab=lo_pr}
C {lab_pin.sym} 2780 0 0 0 {name=l24 lab=ref_lo}
C {lab_pin.sym} 2820 -30 0 0 {name=l25 lab=lo_ptail}
C {lab_pin.sym} 2820 0 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Mlop3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=lo_ptail}
C {lab_pin.sym} -20 300 0 0 {name=l28 lab=pbias}
C {lab_pin.sym} 20 270 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=Mlop4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l31 lab=lo_pl}
C {lab_pin.sym} 380 300 0 0 {name=l32 lab=lo_pl}
C {lab_pin.sym} 420 330 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=Mlop5 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l35 lab=lo_pr}
C {lab_pin.sym} 780 300 0 0 {name=l36 lab=lo_pr}
C {lab_pin.sym} 820 330 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=Clo1 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l39 lab=lo_pl}
C {lab_pin.sym} 1200 330 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=Clo2 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l41 lab=lo_pr}
C {lab_pin.sym} 1600 330 0 0 {name=l42 lab=vss}
C {capa.sym} 2000 300 0 0 {name=cw_lo_ptail value=2f}
C {lab_pin.sym} 2000 270 0 0 {name=l43 lab=lo_ptail}
C {lab_pin.sym} 2000 330 0 0 {name=l44 lab=vss}
C {capa.sym} 2400 300 0 0 {name=cw_lo_pl value=2f}
C {lab_pin.sym} 2400 270 0 0 {name=l45 lab=lo_pl}
C {lab_pin.sym} 2400 330 0 0 {name=l46 lab=vss}
C {capa.sym} 2800 300 0 0 {name=cw_lo_pr value=2f}
C {lab_pin.sym} 2800 270 0 0 {name=l47 lab=lo_pr}
C {lab_pin.sym} 2800 330 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mlo1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=lo_x1}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=lo_pl}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=lo_tail}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Mlo2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=lo_x2}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=lo_pr}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=lo_tail}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=Mlo3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l57 lab=lo_tail}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 820 630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=Mlo4 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l61 lab=lo_om}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=lo_op}
C {lab_pin.sym} 1220 630 0 0 {name=l63 lab=lo_x1}
C {lab_pin.sym} 1220 600 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=Mlo5 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l65 lab=lo_op}
C {lab_pin.sym} 1580 600 0 0 {name=l66 lab=lo_om}
C {lab_pin.sym} 1620 630 0 0 {name=l67 lab=lo_x2}
C {lab_pin.sym} 1620 600 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=Mlo6 l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l69 lab=lo_om}
C {lab_pin.sym} 1980 600 0 0 {name=l70 lab=lo_op}
C {lab_pin.sym} 2020 570 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 2020 600 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=Mlo7 l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 630 0 0 {name=l73 lab=lo_op}
C {lab_pin.sym} 2380 600 0 0 {name=l74 lab=lo_om}
C {lab_pin.sym} 2420 570 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2420 600 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=Mlo8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 630 0 0 {name=l77 lab=lo_om}
C {lab_pin.sym} 2780 600 0 0 {name=l78 lab=clk}
C {lab_pin.sym} 2820 570 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 2820 600 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=Mlo9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l81 lab=lo_op}
C {lab_pin.sym} -20 900 0 0 {name=l82 lab=clk}
C {lab_pin.sym} 20 870 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=Mlo10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l85 lab=lo_x1}
C {lab_pin.sym} 380 900 0 0 {name=l86 lab=clk}
C {lab_pin.sym} 420 870 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 420 900 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=Mlo11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l89 lab=lo_x2}
C {lab_pin.sym} 780 900 0 0 {name=l90 lab=clk}
C {lab_pin.sym} 820 870 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 820 900 0 0 {name=l92 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 900 0 0 {name=xlo1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 900 0 0 {name=l93 lab=lo_om}
C {lab_pin.sym} 1240 900 0 0 {name=l94 lab=lo_omb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 900 0 0 {name=xlo2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 900 0 0 {name=l95 lab=lo_op}
C {lab_pin.sym} 1640 900 0 0 {name=l96 lab=lo_opb}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2000 900 0 0 {name=xlo3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1940 880 0 0 {name=l97 lab=lo_opb}
C {lab_pin.sym} 1940 920 0 0 {name=l98 lab=lo_qb}
C {lab_pin.sym} 2060 900 0 0 {name=l99 lab=vt_lo}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2400 900 0 0 {name=xlo4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2340 880 0 0 {name=l100 lab=lo_omb}
C {lab_pin.sym} 2340 920 0 0 {name=l101 lab=vt_lo}
C {lab_pin.sym} 2460 900 0 0 {name=l102 lab=lo_qb}
C {capa.sym} 2800 900 0 0 {name=cw_lo_tail value=2f}
C {lab_pin.sym} 2800 870 0 0 {name=l103 lab=lo_tail}
C {lab_pin.sym} 2800 930 0 0 {name=l104 lab=vss}
C {capa.sym} 0 1200 0 0 {name=cw_lo_x1 value=2f}
C {lab_pin.sym} 0 1170 0 0 {name=l105 lab=lo_x1}
C {lab_pin.sym} 0 1230 0 0 {name=l106 lab=vss}
C {capa.sym} 400 1200 0 0 {name=cw_lo_x2 value=2f}
C {lab_pin.sym} 400 1170 0 0 {name=l107 lab=lo_x2}
C {lab_pin.sym} 400 1230 0 0 {name=l108 lab=vss}
C {capa.sym} 800 1200 0 0 {name=cw_lo_om value=2f}
C {lab_pin.sym} 800 1170 0 0 {name=l109 lab=lo_om}
C {lab_pin.sym} 800 1230 0 0 {name=l110 lab=vss}
C {capa.sym} 1200 1200 0 0 {name=cw_lo_op value=2f}
C {lab_pin.sym} 1200 1170 0 0 {name=l111 lab=lo_op}
C {lab_pin.sym} 1200 1230 0 0 {name=l112 lab=vss}
C {capa.sym} 1600 1200 0 0 {name=cw_lo_omb value=2f}
C {lab_pin.sym} 1600 1170 0 0 {name=l113 lab=lo_omb}
C {lab_pin.sym} 1600 1230 0 0 {name=l114 lab=vss}
C {capa.sym} 2000 1200 0 0 {name=cw_lo_opb value=2f}
C {lab_pin.sym} 2000 1170 0 0 {name=l115 lab=lo_opb}
C {lab_pin.sym} 2000 1230 0 0 {name=l116 lab=vss}
C {capa.sym} 2400 1200 0 0 {name=cw_lo_qb value=2f}
C {lab_pin.sym} 2400 1170 0 0 {name=l117 lab=lo_qb}
C {lab_pin.sym} 2400 1230 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=Mmidp1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=l119 lab=mid_pl}
C {lab_pin.sym} 2780 1200 0 0 {name=l120 lab=vtune}
C {lab_pin.sym} 2820 1230 0 0 {name=l121 lab=mid_ptail}
C {lab_pin.sym} 2820 1200 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=Mmidp2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l123 lab=mid_pr}
C {lab_pin.sym} -20 1500 0 0 {name=l124 lab=ref_mid}
C {lab_pin.sym} 20 1530 0 0 {name=l125 lab=mid_ptail}
C {lab_pin.sym} 20 1500 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=Mmidp3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l127 lab=mid_ptail}
C {lab_pin.sym} 380 1500 0 0 {name=l128 lab=nbias}
C {lab_pin.sym} 420 1530 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 420 1500 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=Mmidp4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=l131 lab=mid_pl}
C {lab_pin.sym} 780 1500 0 0 {name=l132 lab=mid_pl}
C {lab_pin.sym} 820 1470 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 820 1500 0 0 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=Mmidp5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l135 lab=mid_pr}
C {lab_pin.sym} 1180 1500 0 0 {name=l136 lab=mid_pr}
C {lab_pin.sym} 1220 1470 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1220 1500 0 0 {name=l138 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1600 1500 0 0 {name=Cmid1 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1470 0 0 {name=l139 lab=mid_pl}
C {lab_pin.sym} 1600 1530 0 0 {name=l140 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 1500 0 0 {name=Cmid2 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 0 {name=l141 lab=mid_pr}
C {lab_pin.sym} 2000 1530 0 0 {name=l142 lab=vss}
C {capa.sym} 2400 1500 0 0 {name=cw_mid_ptail value=2f}
C {lab_pin.sym} 2400 1470 0 0 {name=l143 lab=mid_ptail}
C {lab_pin.sym} 2400 1530 0 0 {name=l144 lab=vss}
C {capa.sym} 2800 1500 0 0 {name=cw_mid_pl value=2f}
C {lab_pin.sym} 2800 1470 0 0 {name=l145 lab=mid_pl}
C {lab_pin.sym} 2800 1530 0 0 {name=l146 lab=vss}
C {capa.sym} 0 1800 0 0 {name=cw_mid_pr value=2f}
C {lab_pin.sym} 0 1770 0 0 {name=l147 lab=mid_pr}
C {lab_pin.sym} 0 1830 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=Mmid1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l149 lab=mid_x1}
C {lab_pin.sym} 380 1800 0 0 {name=l150 lab=mid_pr}
C {lab_pin.sym} 420 1830 0 0 {name=l151 lab=mid_tail}
C {lab_pin.sym} 420 1800 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=Mmid2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l153 lab=mid_x2}
C {lab_pin.sym} 780 1800 0 0 {name=l154 lab=mid_pl}
C {lab_pin.sym} 820 1830 0 0 {name=l155 lab=mid_tail}
C {lab_pin.sym} 820 1800 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=Mmid3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l157 lab=mid_tail}
C {lab_pin.sym} 1180 1800 0 0 {name=l158 lab=clk}
C {lab_pin.sym} 1220 1830 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1220 1800 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=Mmid4 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l161 lab=mid_om}
C {lab_pin.sym} 1580 1800 0 0 {name=l162 lab=mid_op}
C {lab_pin.sym} 1620 1830 0 0 {name=l163 lab=mid_x1}
C {lab_pin.sym} 1620 1800 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=Mmid5 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l165 lab=mid_op}
C {lab_pin.sym} 1980 1800 0 0 {name=l166 lab=mid_om}
C {lab_pin.sym} 2020 1830 0 0 {name=l167 lab=mid_x2}
C {lab_pin.sym} 2020 1800 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1800 0 0 {name=Mmid6 l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1830 0 0 {name=l169 lab=mid_om}
C {lab_pin.sym} 2380 1800 0 0 {name=l170 lab=mid_op}
C {lab_pin.sym} 2420 1770 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 2420 1800 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1800 0 0 {name=Mmid7 l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1830 0 0 {name=l173 lab=mid_op}
C {lab_pin.sym} 2780 1800 0 0 {name=l174 lab=mid_om}
C {lab_pin.sym} 2820 1770 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 2820 1800 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=Mmid8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l177 lab=mid_om}
C {lab_pin.sym} -20 2100 0 0 {name=l178 lab=clk}
C {lab_pin.sym} 20 2070 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 20 2100 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2100 0 0 {name=Mmid9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2130 0 0 {name=l181 lab=mid_op}
C {lab_pin.sym} 380 2100 0 0 {name=l182 lab=clk}
C {lab_pin.sym} 420 2070 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 420 2100 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=Mmid10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2130 0 0 {name=l185 lab=mid_x1}
C {lab_pin.sym} 780 2100 0 0 {name=l186 lab=clk}
C {lab_pin.sym} 820 2070 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 820 2100 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2100 0 0 {name=Mmid11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 0 {name=l189 lab=mid_x2}
C {lab_pin.sym} 1180 2100 0 0 {name=l190 lab=clk}
C {lab_pin.sym} 1220 2070 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 1220 2100 0 0 {name=l192 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 2100 0 0 {name=xmid1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 2100 0 0 {name=l193 lab=mid_om}
C {lab_pin.sym} 1640 2100 0 0 {name=l194 lab=mid_omb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 2100 0 0 {name=xmid2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1960 2100 0 0 {name=l195 lab=mid_op}
C {lab_pin.sym} 2040 2100 0 0 {name=l196 lab=mid_opb}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2400 2100 0 0 {name=xmid3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2340 2080 0 0 {name=l197 lab=mid_opb}
C {lab_pin.sym} 2340 2120 0 0 {name=l198 lab=mid_qb}
C {lab_pin.sym} 2460 2100 0 0 {name=l199 lab=vt_mid}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2800 2100 0 0 {name=xmid4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2740 2080 0 0 {name=l200 lab=mid_omb}
C {lab_pin.sym} 2740 2120 0 0 {name=l201 lab=vt_mid}
C {lab_pin.sym} 2860 2100 0 0 {name=l202 lab=mid_qb}
C {capa.sym} 0 2400 0 0 {name=cw_mid_tail value=2f}
C {lab_pin.sym} 0 2370 0 0 {name=l203 lab=mid_tail}
C {lab_pin.sym} 0 2430 0 0 {name=l204 lab=vss}
C {capa.sym} 400 2400 0 0 {name=cw_mid_x1 value=2f}
C {lab_pin.sym} 400 2370 0 0 {name=l205 lab=mid_x1}
C {lab_pin.sym} 400 2430 0 0 {name=l206 lab=vss}
C {capa.sym} 800 2400 0 0 {name=cw_mid_x2 value=2f}
C {lab_pin.sym} 800 2370 0 0 {name=l207 lab=mid_x2}
C {lab_pin.sym} 800 2430 0 0 {name=l208 lab=vss}
C {capa.sym} 1200 2400 0 0 {name=cw_mid_om value=2f}
C {lab_pin.sym} 1200 2370 0 0 {name=l209 lab=mid_om}
C {lab_pin.sym} 1200 2430 0 0 {name=l210 lab=vss}
C {capa.sym} 1600 2400 0 0 {name=cw_mid_op value=2f}
C {lab_pin.sym} 1600 2370 0 0 {name=l211 lab=mid_op}
C {lab_pin.sym} 1600 2430 0 0 {name=l212 lab=vss}
C {capa.sym} 2000 2400 0 0 {name=cw_mid_omb value=2f}
C {lab_pin.sym} 2000 2370 0 0 {name=l213 lab=mid_omb}
C {lab_pin.sym} 2000 2430 0 0 {name=l214 lab=vss}
C {capa.sym} 2400 2400 0 0 {name=cw_mid_opb value=2f}
C {lab_pin.sym} 2400 2370 0 0 {name=l215 lab=mid_opb}
C {lab_pin.sym} 2400 2430 0 0 {name=l216 lab=vss}
C {capa.sym} 2800 2400 0 0 {name=cw_mid_qb value=2f}
C {lab_pin.sym} 2800 2370 0 0 {name=l217 lab=mid_qb}
C {lab_pin.sym} 2800 2430 0 0 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=Mhip1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l219 lab=hi_pl}
C {lab_pin.sym} -20 2700 0 0 {name=l220 lab=vtune}
C {lab_pin.sym} 20 2730 0 0 {name=l221 lab=hi_ptail}
C {lab_pin.sym} 20 2700 0 0 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2700 0 0 {name=Mhip2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2670 0 0 {name=l223 lab=hi_pr}
C {lab_pin.sym} 380 2700 0 0 {name=l224 lab=ref_hi}
C {lab_pin.sym} 420 2730 0 0 {name=l225 lab=hi_ptail}
C {lab_pin.sym} 420 2700 0 0 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2700 0 0 {name=Mhip3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2670 0 0 {name=l227 lab=hi_ptail}
C {lab_pin.sym} 780 2700 0 0 {name=l228 lab=nbias}
C {lab_pin.sym} 820 2730 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 820 2700 0 0 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2700 0 0 {name=Mhip4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2730 0 0 {name=l231 lab=hi_pl}
C {lab_pin.sym} 1180 2700 0 0 {name=l232 lab=hi_pl}
C {lab_pin.sym} 1220 2670 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 1220 2700 0 0 {name=l234 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2700 0 0 {name=Mhip5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2730 0 0 {name=l235 lab=hi_pr}
C {lab_pin.sym} 1580 2700 0 0 {name=l236 lab=hi_pr}
C {lab_pin.sym} 1620 2670 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 1620 2700 0 0 {name=l238 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2000 2700 0 0 {name=Chi1 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2670 0 0 {name=l239 lab=hi_pl}
C {lab_pin.sym} 2000 2730 0 0 {name=l240 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 2700 0 0 {name=Chi2 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 2670 0 0 {name=l241 lab=hi_pr}
C {lab_pin.sym} 2400 2730 0 0 {name=l242 lab=vss}
C {capa.sym} 2800 2700 0 0 {name=cw_hi_ptail value=2f}
C {lab_pin.sym} 2800 2670 0 0 {name=l243 lab=hi_ptail}
C {lab_pin.sym} 2800 2730 0 0 {name=l244 lab=vss}
C {capa.sym} 0 3000 0 0 {name=cw_hi_pl value=2f}
C {lab_pin.sym} 0 2970 0 0 {name=l245 lab=hi_pl}
C {lab_pin.sym} 0 3030 0 0 {name=l246 lab=vss}
C {capa.sym} 400 3000 0 0 {name=cw_hi_pr value=2f}
C {lab_pin.sym} 400 2970 0 0 {name=l247 lab=hi_pr}
C {lab_pin.sym} 400 3030 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3000 0 0 {name=Mhi1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2970 0 0 {name=l249 lab=hi_x1}
C {lab_pin.sym} 780 3000 0 0 {name=l250 lab=hi_pr}
C {lab_pin.sym} 820 3030 0 0 {name=l251 lab=hi_tail}
C {lab_pin.sym} 820 3000 0 0 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3000 0 0 {name=Mhi2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 0 {name=l253 lab=hi_x2}
C {lab_pin.sym} 1180 3000 0 0 {name=l254 lab=hi_pl}
C {lab_pin.sym} 1220 3030 0 0 {name=l255 lab=hi_tail}
C {lab_pin.sym} 1220 3000 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3000 0 0 {name=Mhi3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2970 0 0 {name=l257 lab=hi_tail}
C {lab_pin.sym} 1580 3000 0 0 {name=l258 lab=clk}
C {lab_pin.sym} 1620 3030 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 1620 3000 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3000 0 0 {name=Mhi4 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2970 0 0 {name=l261 lab=hi_om}
C {lab_pin.sym} 1980 3000 0 0 {name=l262 lab=hi_op}
C {lab_pin.sym} 2020 3030 0 0 {name=l263 lab=hi_x1}
C {lab_pin.sym} 2020 3000 0 0 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3000 0 0 {name=Mhi5 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2970 0 0 {name=l265 lab=hi_op}
C {lab_pin.sym} 2380 3000 0 0 {name=l266 lab=hi_om}
C {lab_pin.sym} 2420 3030 0 0 {name=l267 lab=hi_x2}
C {lab_pin.sym} 2420 3000 0 0 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3000 0 0 {name=Mhi6 l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 3030 0 0 {name=l269 lab=hi_om}
C {lab_pin.sym} 2780 3000 0 0 {name=l270 lab=hi_op}
C {lab_pin.sym} 2820 2970 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 2820 3000 0 0 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3300 0 0 {name=Mhi7 l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3330 0 0 {name=l273 lab=hi_op}
C {lab_pin.sym} -20 3300 0 0 {name=l274 lab=hi_om}
C {lab_pin.sym} 20 3270 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 20 3300 0 0 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3300 0 0 {name=Mhi8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3330 0 0 {name=l277 lab=hi_om}
C {lab_pin.sym} 380 3300 0 0 {name=l278 lab=clk}
C {lab_pin.sym} 420 3270 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 420 3300 0 0 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3300 0 0 {name=Mhi9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3330 0 0 {name=l281 lab=hi_op}
C {lab_pin.sym} 780 3300 0 0 {name=l282 lab=clk}
C {lab_pin.sym} 820 3270 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 820 3300 0 0 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3300 0 0 {name=Mhi10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3330 0 0 {name=l285 lab=hi_x1}
C {lab_pin.sym} 1180 3300 0 0 {name=l286 lab=clk}
C {lab_pin.sym} 1220 3270 0 0 {name=l287 lab=vdd}
C {lab_pin.sym} 1220 3300 0 0 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3300 0 0 {name=Mhi11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3330 0 0 {name=l289 lab=hi_x2}
C {lab_pin.sym} 1580 3300 0 0 {name=l290 lab=clk}
C {lab_pin.sym} 1620 3270 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 1620 3300 0 0 {name=l292 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 3300 0 0 {name=xhi1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1960 3300 0 0 {name=l293 lab=hi_om}
C {lab_pin.sym} 2040 3300 0 0 {name=l294 lab=hi_omb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 3300 0 0 {name=xhi2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2360 3300 0 0 {name=l295 lab=hi_op}
C {lab_pin.sym} 2440 3300 0 0 {name=l296 lab=hi_opb}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2800 3300 0 0 {name=xhi3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2740 3280 0 0 {name=l297 lab=hi_opb}
C {lab_pin.sym} 2740 3320 0 0 {name=l298 lab=hi_qb}
C {lab_pin.sym} 2860 3300 0 0 {name=l299 lab=vt_hi}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 3600 0 0 {name=xhi4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 3580 0 0 {name=l300 lab=hi_omb}
C {lab_pin.sym} -60 3620 0 0 {name=l301 lab=vt_hi}
C {lab_pin.sym} 60 3600 0 0 {name=l302 lab=hi_qb}
C {capa.sym} 400 3600 0 0 {name=cw_hi_tail value=2f}
C {lab_pin.sym} 400 3570 0 0 {name=l303 lab=hi_tail}
C {lab_pin.sym} 400 3630 0 0 {name=l304 lab=vss}
C {capa.sym} 800 3600 0 0 {name=cw_hi_x1 value=2f}
C {lab_pin.sym} 800 3570 0 0 {name=l305 lab=hi_x1}
C {lab_pin.sym} 800 3630 0 0 {name=l306 lab=vss}
C {capa.sym} 1200 3600 0 0 {name=cw_hi_x2 value=2f}
C {lab_pin.sym} 1200 3570 0 0 {name=l307 lab=hi_x2}
C {lab_pin.sym} 1200 3630 0 0 {name=l308 lab=vss}
C {capa.sym} 1600 3600 0 0 {name=cw_hi_om value=2f}
C {lab_pin.sym} 1600 3570 0 0 {name=l309 lab=hi_om}
C {lab_pin.sym} 1600 3630 0 0 {name=l310 lab=vss}
C {capa.sym} 2000 3600 0 0 {name=cw_hi_op value=2f}
C {lab_pin.sym} 2000 3570 0 0 {name=l311 lab=hi_op}
C {lab_pin.sym} 2000 3630 0 0 {name=l312 lab=vss}
C {capa.sym} 2400 3600 0 0 {name=cw_hi_omb value=2f}
C {lab_pin.sym} 2400 3570 0 0 {name=l313 lab=hi_omb}
C {lab_pin.sym} 2400 3630 0 0 {name=l314 lab=vss}
C {capa.sym} 2800 3600 0 0 {name=cw_hi_opb value=2f}
C {lab_pin.sym} 2800 3570 0 0 {name=l315 lab=hi_opb}
C {lab_pin.sym} 2800 3630 0 0 {name=l316 lab=vss}
C {capa.sym} 0 3900 0 0 {name=cw_hi_qb value=2f}
C {lab_pin.sym} 0 3870 0 0 {name=l317 lab=hi_qb}
C {lab_pin.sym} 0 3930 0 0 {name=l318 lab=vss}
