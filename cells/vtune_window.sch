v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -700 0 0 {name=p0 lab=vtune}
C {ipin.sym} -200 -660 0 0 {name=p1 lab=clk}
C {ipin.sym} 320 0 0 0 {name=p2 lab=ref_lo}
C {ipin.sym} 320 760 0 0 {name=p3 lab=ref_mid}
C {ipin.sym} 320 1520 0 0 {name=p4 lab=ref_hi}
C {opin.sym} 1720 -180 0 0 {name=p5 lab=vt_lo}
C {opin.sym} 1720 700 0 0 {name=p6 lab=vt_mid}
C {opin.sym} 1720 1460 0 0 {name=p7 lab=vt_hi}
C {iopin.sym} -200 -620 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 -580 0 0 {name=p9 lab=vss}
C {sg13g2_pr/rppd.sym} 220 -570 0 0 {name=R1 w=0.5e-6 l=130e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -480 0 1 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -480 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -600 0 0 {name=l1 lab=vdd}
N 220 -540 220 -525 {}
N 220 -525 220 -510 {}
N 260 -480 320 -480 {}
N 320 -480 380 -480 {}
N 320 -480 320 -525 {}
N 320 -525 220 -525 {}
N 220 -525 140 -525 {}
N 140 -525 140 -510 {}
C {capa.sym} 140 -480 0 0 {name=cw_nbias value=5f}
C {lab_pin.sym} 140 -450 0 0 {name=l2 lab=vss}
N 320 -480 320 -440 {}
C {lab_pin.sym} 320 -440 0 1 {name=l3 lab=nbias}
N 380 -600 360 -600 {}
N 360 -600 360 -540 {}
N 360 -540 420 -540 {}
N 420 -570 420 -540 {}
N 420 -540 420 -510 {}
N 420 -540 460 -540 {}
N 460 -540 500 -540 {}
C {capa.sym} 460 -510 0 0 {name=cw_pbias value=3f}
C {lab_pin.sym} 460 -480 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 500 -540 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 220 -450 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 220 -480 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 -450 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 420 -480 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 420 -630 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 -600 0 1 {name=l11 lab=vdd}
T {about 68 kOhm,} 60 -640 0 0 0.15 0.15 {}
T {10 uA into M1} 60 -624 0 0 0.15 0.15 {}
T {long diode,} 60 -430 0 0 0.15 0.15 {}
T {tail reference} 60 -414 0 0 0.15 0.15 {}
T {copies M1 into} 440 -470 0 0 0.15 0.15 {}
T {the PMOS diode} 440 -454 0 0 0.15 0.15 {}
T {reference for} 440 -650 0 0 0.15 0.15 {}
T {the PMOS tail} 440 -634 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mlop1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mlop2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l12 lab=vtune}
N 320 0 380 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=Mlop4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=Mlop5 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=Mlop3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -120 0 0 {name=l13 lab=pbias}
N 220 -30 220 -60 {}
N 220 -60 320 -60 {}
N 320 -60 420 -60 {}
N 420 -60 480 -60 {}
N 420 -60 420 -30 {}
N 320 -60 320 -90 {}
C {capa.sym} 480 -30 0 0 {name=cw_lo_ptail value=2f}
C {lab_pin.sym} 480 0 0 0 {name=l14 lab=vss}
N 220 30 220 60 {}
N 220 60 220 90 {}
N 420 30 420 60 {}
N 420 60 420 90 {}
N 180 120 160 120 {}
N 160 120 160 60 {}
N 160 60 220 60 {}
N 380 120 360 120 {}
N 360 120 360 60 {}
N 360 60 420 60 {}
C {lab_pin.sym} 220 0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 220 150 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 220 120 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 420 150 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 420 120 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 320 -150 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 320 -120 0 1 {name=l22 lab=vdd}
N 160 60 100 60 {}
N 100 60 100 240 {}
N 100 240 100 320 {}
N 100 320 1080 320 {}
N 1080 320 1080 120 {}
N 1080 120 1060 120 {}
C {sg13g2_pr/cap_cmim.sym} 40 270 0 0 {name=Clo1 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {capa.sym} -20 270 0 0 {name=cw_lo_pl value=2f}
N 100 240 40 240 {}
N 40 240 -20 240 {}
C {lab_pin.sym} 40 300 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l24 lab=vss}
N 420 60 500 60 {}
N 500 60 560 60 {}
N 560 60 560 120 {}
N 560 120 640 120 {}
N 640 120 780 120 {}
C {sg13g2_pr/cap_cmim.sym} 500 90 0 0 {name=Clo2 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {capa.sym} 640 150 0 0 {name=cw_lo_pr value=2f}
C {lab_pin.sym} 500 120 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 640 180 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=Mlo2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 1 {name=Mlo5 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -120 0 1 {name=Mlo7 l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -120 0 0 {name=Mlo9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 30 0 0 {name=Mlo11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 120 0 1 {name=Mlo1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=Mlo4 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -120 0 0 {name=Mlo6 l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -120 0 1 {name=Mlo8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 30 0 1 {name=Mlo10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 240 0 0 {name=Mlo3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -120 0 0 {name=l27 lab=clk}
C {lab_pin.sym} 720 -150 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 720 -120 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 680 30 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 720 0 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 720 30 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 820 -150 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 820 -120 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 120 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1160 -120 0 1 {name=l37 lab=clk}
C {lab_pin.sym} 1120 -150 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1120 -120 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1160 30 0 1 {name=l40 lab=clk}
C {lab_pin.sym} 1120 0 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1120 30 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1020 -150 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1020 -120 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1020 120 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 880 240 0 0 {name=l47 lab=clk}
C {lab_pin.sym} 920 270 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 920 240 0 1 {name=l49 lab=vss}
N 820 150 820 180 {}
N 820 180 920 180 {}
N 920 180 980 180 {}
N 980 180 1020 180 {}
N 1020 180 1020 150 {}
N 920 180 920 210 {}
C {capa.sym} 980 210 0 0 {name=cw_lo_tail value=2f}
C {lab_pin.sym} 980 240 0 0 {name=l50 lab=vss}
N 820 30 820 60 {}
N 820 60 820 90 {}
N 720 60 820 60 {}
N 820 60 880 60 {}
C {capa.sym} 880 90 0 0 {name=cw_lo_x2 value=2f}
C {lab_pin.sym} 880 120 0 0 {name=l51 lab=vss}
N 1020 30 1020 60 {}
N 1020 60 1020 90 {}
N 1120 60 1020 60 {}
N 1020 60 960 60 {}
C {capa.sym} 960 90 0 0 {name=cw_lo_x1 value=2f}
C {lab_pin.sym} 960 120 0 0 {name=l52 lab=vss}
N 820 -90 820 -60 {}
N 820 -60 820 -30 {}
N 720 -90 720 -60 {}
N 720 -60 820 -60 {}
N 820 -60 960 -60 {}
N 1020 -90 1020 -40 {}
N 1020 -40 1020 -30 {}
N 1120 -90 1120 -40 {}
N 1120 -40 1020 -40 {}
N 1020 -40 880 -40 {}
N 860 -120 880 -120 {}
N 880 -120 880 -40 {}
N 880 -40 880 0 {}
N 880 0 860 0 {}
N 980 -120 960 -120 {}
N 960 -120 960 -60 {}
N 960 -60 960 0 {}
N 960 0 980 0 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1320 -200 0 0 {name=xlo2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1320 -40 0 0 {name=xlo1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1520 -180 0 0 {name=xlo3 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1520 -60 0 0 {name=xlo4 VDD=vdd VSS=vss prefix=sg13g2_}
N 960 -120 960 -200 {}
N 960 -200 1200 -200 {}
N 1200 -200 1280 -200 {}
C {capa.sym} 1200 -170 0 0 {name=cw_lo_op value=2f}
C {lab_pin.sym} 1200 -140 0 0 {name=l53 lab=vss}
N 1120 -40 1200 -40 {}
N 1200 -40 1280 -40 {}
C {capa.sym} 1200 -10 0 0 {name=cw_lo_om value=2f}
C {lab_pin.sym} 1200 20 0 0 {name=l54 lab=vss}
N 1360 -200 1410 -200 {}
N 1410 -200 1460 -200 {}
C {capa.sym} 1410 -170 0 0 {name=cw_lo_opb value=2f}
C {lab_pin.sym} 1410 -140 0 0 {name=l55 lab=vss}
N 1360 -40 1380 -40 {}
N 1380 -40 1400 -40 {}
N 1400 -40 1400 -80 {}
N 1400 -80 1460 -80 {}
C {capa.sym} 1380 -10 0 0 {name=cw_lo_omb value=2f}
C {lab_pin.sym} 1380 20 0 0 {name=l56 lab=vss}
N 1580 -180 1620 -180 {}
N 1620 -180 1620 -120 {}
N 1620 -120 1430 -120 {}
N 1430 -120 1430 -40 {}
N 1430 -40 1460 -40 {}
N 1580 -60 1660 -60 {}
N 1660 -60 1660 -140 {}
N 1660 -140 1440 -140 {}
N 1440 -140 1440 -160 {}
N 1440 -160 1460 -160 {}
N 1620 -180 1720 -180 {}
N 1660 -60 1720 -60 {}
C {capa.sym} 1720 -30 0 0 {name=cw_lo_qb value=2f}
C {lab_pin.sym} 1720 0 0 0 {name=l57 lab=vss}
T {PMOS pair for the} -190 -10 0 0 0.15 0.15 {}
T {0.35 V reference} -190 6 0 0 0.15 0.15 {}
T {diode load,} -190 110 0 0 0.15 0.15 {}
T {gain about 2} -190 126 0 0 0.15 0.15 {}
T {matches the} 440 10 0 0 0.15 0.15 {}
T {vtune device} 440 26 0 0 0.15 0.15 {}
T {10 uA tail} 340 -112 0 0 0.15 0.15 {}
T {matches the} 440 135 0 0 0.15 0.15 {}
T {other load} 440 151 0 0 0.15 0.15 {}
T {40 fF soaks up} -190 230 0 0 0.15 0.15 {}
T {the latch kick} -190 246 0 0 0.15 0.15 {}
T {matches the} 570 70 0 0 0.15 0.15 {}
T {other side} 570 86 0 0 0.15 0.15 {}
T {matches input pair} 660 200 0 0 0.15 0.15 {}
T {latch offset is divided} 1090 140 0 0 0.15 0.15 {}
T {by the preamp gain} 1090 156 0 0 0.15 0.15 {}
T {evaluates while} 940 276 0 0 0.15 0.15 {}
T {clk is high} 940 292 0 0 0.15 0.15 {}
T {precharge} 590 -130 0 0 0.15 0.15 {}
T {precharge} 1165 -105 0 0 0.15 0.15 {}
T {clears the} 575 10 0 0 0.15 0.15 {}
T {tail-side node} 575 26 0 0 0.15 0.15 {}
T {clears the} 1165 40 0 0 0.15 0.15 {}
T {tail-side node} 1165 56 0 0 0.15 0.15 {}
T {matches the} 760 -200 0 0 0.15 0.15 {}
T {other load} 760 -184 0 0 0.15 0.15 {}
T {latch load} 980 -230 0 0 0.15 0.15 {}
T {matches the other} 735 -32 0 0 0.15 0.15 {}
T {latch device} 735 -16 0 0 0.15 0.15 {}
T {cross-coupled} 1045 -35 0 0 0.15 0.15 {}
T {latch} 1045 -19 0 0 0.15 0.15 {}
T {matches the} 1230 -260 0 0 0.15 0.15 {}
T {other inverter} 1230 -244 0 0 0.15 0.15 {}
T {equal loads on om and op,} 1290 40 0 0 0.15 0.15 {}
T {whatever the latch holds} 1290 56 0 0 0.15 0.15 {}
T {set-reset latch} 1480 -260 0 0 0.15 0.15 {}
T {holds the result} 1480 -244 0 0 0.15 0.15 {}
T {second half of the latch} 1470 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 760 0 0 {name=Mmidp1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 760 0 0 {name=Mmidp2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 760 0 0 {name=l58 lab=vtune}
N 320 760 380 760 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 640 0 0 {name=Mmidp4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 640 0 0 {name=Mmidp5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 880 0 0 {name=Mmidp3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 880 0 0 {name=l59 lab=nbias}
N 220 790 220 820 {}
N 220 820 320 820 {}
N 320 820 420 820 {}
N 420 820 480 820 {}
N 420 820 420 790 {}
N 320 820 320 850 {}
C {capa.sym} 480 850 0 0 {name=cw_mid_ptail value=2f}
C {lab_pin.sym} 480 880 0 0 {name=l60 lab=vss}
N 220 730 220 700 {}
N 220 700 220 670 {}
N 420 730 420 700 {}
N 420 700 420 670 {}
N 180 640 160 640 {}
N 160 640 160 700 {}
N 160 700 220 700 {}
N 380 640 360 640 {}
N 360 640 360 700 {}
N 360 700 420 700 {}
C {lab_pin.sym} 220 760 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 420 760 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 220 610 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 220 640 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 420 610 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 420 640 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 320 910 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 320 880 0 1 {name=l68 lab=vss}
N 160 700 100 700 {}
N 100 700 100 1000 {}
N 100 1000 100 1080 {}
N 100 1080 1080 1080 {}
N 1080 1080 1080 880 {}
N 1080 880 1060 880 {}
C {sg13g2_pr/cap_cmim.sym} 40 1030 0 0 {name=Cmid1 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {capa.sym} -20 1030 0 0 {name=cw_mid_pl value=2f}
N 100 1000 40 1000 {}
N 40 1000 -20 1000 {}
C {lab_pin.sym} 40 1060 0 0 {name=l69 lab=vss}
C {lab_pin.sym} -20 1060 0 0 {name=l70 lab=vss}
N 420 700 500 700 {}
N 500 700 560 700 {}
N 560 700 560 880 {}
N 560 880 640 880 {}
N 640 880 780 880 {}
C {sg13g2_pr/cap_cmim.sym} 500 730 0 0 {name=Cmid2 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {capa.sym} 640 910 0 0 {name=cw_mid_pr value=2f}
C {lab_pin.sym} 500 760 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 640 940 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 880 0 0 {name=Mmid1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 760 0 1 {name=Mmid4 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 640 0 1 {name=Mmid6 l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 640 0 0 {name=Mmid8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 790 0 0 {name=Mmid10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 880 0 1 {name=Mmid2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 760 0 0 {name=Mmid5 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 640 0 0 {name=Mmid7 l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 640 0 1 {name=Mmid9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 790 0 1 {name=Mmid11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=Mmid3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 640 0 0 {name=l73 lab=clk}
C {lab_pin.sym} 720 610 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 720 640 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 680 790 0 0 {name=l76 lab=clk}
C {lab_pin.sym} 720 760 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 720 790 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 820 610 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 820 640 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 820 760 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 820 880 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1160 640 0 1 {name=l83 lab=clk}
C {lab_pin.sym} 1120 610 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 1120 640 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1160 790 0 1 {name=l86 lab=clk}
C {lab_pin.sym} 1120 760 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1120 790 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 1020 610 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1020 640 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1020 760 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1020 880 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 880 1000 0 0 {name=l93 lab=clk}
C {lab_pin.sym} 920 1030 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 920 1000 0 1 {name=l95 lab=vss}
N 820 910 820 940 {}
N 820 940 920 940 {}
N 920 940 980 940 {}
N 980 940 1020 940 {}
N 1020 940 1020 910 {}
N 920 940 920 970 {}
C {capa.sym} 980 970 0 0 {name=cw_mid_tail value=2f}
C {lab_pin.sym} 980 1000 0 0 {name=l96 lab=vss}
N 820 790 820 820 {}
N 820 820 820 850 {}
N 720 820 820 820 {}
N 820 820 880 820 {}
C {capa.sym} 880 850 0 0 {name=cw_mid_x1 value=2f}
C {lab_pin.sym} 880 880 0 0 {name=l97 lab=vss}
N 1020 790 1020 820 {}
N 1020 820 1020 850 {}
N 1120 820 1020 820 {}
N 1020 820 960 820 {}
C {capa.sym} 960 850 0 0 {name=cw_mid_x2 value=2f}
C {lab_pin.sym} 960 880 0 0 {name=l98 lab=vss}
N 820 670 820 700 {}
N 820 700 820 730 {}
N 720 670 720 700 {}
N 720 700 820 700 {}
N 820 700 960 700 {}
N 1020 670 1020 720 {}
N 1020 720 1020 730 {}
N 1120 670 1120 720 {}
N 1120 720 1020 720 {}
N 1020 720 880 720 {}
N 860 640 880 640 {}
N 880 640 880 720 {}
N 880 720 880 760 {}
N 880 760 860 760 {}
N 980 640 960 640 {}
N 960 640 960 700 {}
N 960 700 960 760 {}
N 960 760 980 760 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1320 560 0 0 {name=xmid1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1320 720 0 0 {name=xmid2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1520 580 0 0 {name=xmid4 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1520 700 0 0 {name=xmid3 VDD=vdd VSS=vss prefix=sg13g2_}
N 960 640 960 560 {}
N 960 560 1200 560 {}
N 1200 560 1280 560 {}
C {capa.sym} 1200 590 0 0 {name=cw_mid_om value=2f}
C {lab_pin.sym} 1200 620 0 0 {name=l99 lab=vss}
N 1120 720 1200 720 {}
N 1200 720 1280 720 {}
C {capa.sym} 1200 750 0 0 {name=cw_mid_op value=2f}
C {lab_pin.sym} 1200 780 0 0 {name=l100 lab=vss}
N 1360 560 1410 560 {}
N 1410 560 1460 560 {}
C {capa.sym} 1410 590 0 0 {name=cw_mid_omb value=2f}
C {lab_pin.sym} 1410 620 0 0 {name=l101 lab=vss}
N 1360 720 1380 720 {}
N 1380 720 1400 720 {}
N 1400 720 1400 680 {}
N 1400 680 1460 680 {}
C {capa.sym} 1380 750 0 0 {name=cw_mid_opb value=2f}
C {lab_pin.sym} 1380 780 0 0 {name=l102 lab=vss}
N 1580 580 1620 580 {}
N 1620 580 1620 640 {}
N 1620 640 1430 640 {}
N 1430 640 1430 720 {}
N 1430 720 1460 720 {}
N 1580 700 1660 700 {}
N 1660 700 1660 620 {}
N 1660 620 1440 620 {}
N 1440 620 1440 600 {}
N 1440 600 1460 600 {}
N 1620 580 1720 580 {}
N 1660 700 1720 700 {}
C {capa.sym} 1720 610 0 0 {name=cw_mid_qb value=2f}
C {lab_pin.sym} 1720 640 0 0 {name=l103 lab=vss}
T {8 um2 keeps offset} -190 750 0 0 0.15 0.15 {}
T {near 2 mV sigma} -190 766 0 0 0.15 0.15 {}
T {diode load,} -190 630 0 0 0.15 0.15 {}
T {output near 0.6 V} -190 646 0 0 0.15 0.15 {}
T {matches the} 440 770 0 0 0.15 0.15 {}
T {vtune device} 440 786 0 0 0.15 0.15 {}
T {10 uA tail} 340 892 0 0 0.15 0.15 {}
T {matches the} 440 630 0 0 0.15 0.15 {}
T {other load} 440 646 0 0 0.15 0.15 {}
T {40 fF soaks up} -190 990 0 0 0.15 0.15 {}
T {the latch kick} -190 1006 0 0 0.15 0.15 {}
T {matches the} 570 730 0 0 0.15 0.15 {}
T {other side} 570 746 0 0 0.15 0.15 {}
T {latch offset is divided} 660 960 0 0 0.15 0.15 {}
T {by the preamp gain} 660 976 0 0 0.15 0.15 {}
T {matches input pair} 1090 900 0 0 0.15 0.15 {}
T {evaluates while} 940 1036 0 0 0.15 0.15 {}
T {clk is high} 940 1052 0 0 0.15 0.15 {}
T {precharge} 590 630 0 0 0.15 0.15 {}
T {precharge} 1165 655 0 0 0.15 0.15 {}
T {clears the} 575 770 0 0 0.15 0.15 {}
T {tail-side node} 575 786 0 0 0.15 0.15 {}
T {clears the} 1165 800 0 0 0.15 0.15 {}
T {tail-side node} 1165 816 0 0 0.15 0.15 {}
T {latch load} 760 560 0 0 0.15 0.15 {}
T {matches the other load} 980 530 0 0 0.15 0.15 {}
T {cross-coupled} 735 728 0 0 0.15 0.15 {}
T {latch} 735 744 0 0 0.15 0.15 {}
T {matches the other} 1045 725 0 0 0.15 0.15 {}
T {latch device} 1045 741 0 0 0.15 0.15 {}
T {equal loads on om and op,} 1230 500 0 0 0.15 0.15 {}
T {whatever the latch holds} 1230 516 0 0 0.15 0.15 {}
T {matches the} 1290 800 0 0 0.15 0.15 {}
T {other inverter} 1290 816 0 0 0.15 0.15 {}
T {second half of the latch} 1480 500 0 0 0.15 0.15 {}
T {set-reset latch} 1470 740 0 0 0.15 0.15 {}
T {holds the result} 1470 756 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1520 0 0 {name=Mhip1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1520 0 0 {name=Mhip2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1520 0 0 {name=l104 lab=vtune}
N 320 1520 380 1520 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=Mhip4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=Mhip5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1640 0 0 {name=Mhip3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1640 0 0 {name=l105 lab=nbias}
N 220 1550 220 1580 {}
N 220 1580 320 1580 {}
N 320 1580 420 1580 {}
N 420 1580 480 1580 {}
N 420 1580 420 1550 {}
N 320 1580 320 1610 {}
C {capa.sym} 480 1610 0 0 {name=cw_hi_ptail value=2f}
C {lab_pin.sym} 480 1640 0 0 {name=l106 lab=vss}
N 220 1490 220 1460 {}
N 220 1460 220 1430 {}
N 420 1490 420 1460 {}
N 420 1460 420 1430 {}
N 180 1400 160 1400 {}
N 160 1400 160 1460 {}
N 160 1460 220 1460 {}
N 380 1400 360 1400 {}
N 360 1400 360 1460 {}
N 360 1460 420 1460 {}
C {lab_pin.sym} 220 1520 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 420 1520 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 220 1370 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 220 1400 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 420 1370 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 420 1400 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 320 1670 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 320 1640 0 1 {name=l114 lab=vss}
N 160 1460 100 1460 {}
N 100 1460 100 1760 {}
N 100 1760 100 1840 {}
N 100 1840 1080 1840 {}
N 1080 1840 1080 1640 {}
N 1080 1640 1060 1640 {}
C {sg13g2_pr/cap_cmim.sym} 40 1790 0 0 {name=Chi1 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {capa.sym} -20 1790 0 0 {name=cw_hi_pl value=2f}
N 100 1760 40 1760 {}
N 40 1760 -20 1760 {}
C {lab_pin.sym} 40 1820 0 0 {name=l115 lab=vss}
C {lab_pin.sym} -20 1820 0 0 {name=l116 lab=vss}
N 420 1460 500 1460 {}
N 500 1460 560 1460 {}
N 560 1460 560 1640 {}
N 560 1640 640 1640 {}
N 640 1640 780 1640 {}
C {sg13g2_pr/cap_cmim.sym} 500 1490 0 0 {name=Chi2 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {capa.sym} 640 1670 0 0 {name=cw_hi_pr value=2f}
C {lab_pin.sym} 500 1520 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 640 1700 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1640 0 0 {name=Mhi1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1520 0 1 {name=Mhi4 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1400 0 1 {name=Mhi6 l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1400 0 0 {name=Mhi8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1550 0 0 {name=Mhi10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1640 0 1 {name=Mhi2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1520 0 0 {name=Mhi5 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=Mhi7 l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1400 0 1 {name=Mhi9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1550 0 1 {name=Mhi11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1760 0 0 {name=Mhi3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1400 0 0 {name=l119 lab=clk}
C {lab_pin.sym} 720 1370 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 720 1400 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 680 1550 0 0 {name=l122 lab=clk}
C {lab_pin.sym} 720 1520 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 720 1550 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 820 1370 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 820 1400 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 820 1520 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 820 1640 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 1160 1400 0 1 {name=l129 lab=clk}
C {lab_pin.sym} 1120 1370 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 1120 1400 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1160 1550 0 1 {name=l132 lab=clk}
C {lab_pin.sym} 1120 1520 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1120 1550 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 1020 1370 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1020 1400 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 1020 1520 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1020 1640 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 880 1760 0 0 {name=l139 lab=clk}
C {lab_pin.sym} 920 1790 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 920 1760 0 1 {name=l141 lab=vss}
N 820 1670 820 1700 {}
N 820 1700 920 1700 {}
N 920 1700 980 1700 {}
N 980 1700 1020 1700 {}
N 1020 1700 1020 1670 {}
N 920 1700 920 1730 {}
C {capa.sym} 980 1730 0 0 {name=cw_hi_tail value=2f}
C {lab_pin.sym} 980 1760 0 0 {name=l142 lab=vss}
N 820 1550 820 1580 {}
N 820 1580 820 1610 {}
N 720 1580 820 1580 {}
N 820 1580 880 1580 {}
C {capa.sym} 880 1610 0 0 {name=cw_hi_x1 value=2f}
C {lab_pin.sym} 880 1640 0 0 {name=l143 lab=vss}
N 1020 1550 1020 1580 {}
N 1020 1580 1020 1610 {}
N 1120 1580 1020 1580 {}
N 1020 1580 960 1580 {}
C {capa.sym} 960 1610 0 0 {name=cw_hi_x2 value=2f}
C {lab_pin.sym} 960 1640 0 0 {name=l144 lab=vss}
N 820 1430 820 1460 {}
N 820 1460 820 1490 {}
N 720 1430 720 1460 {}
N 720 1460 820 1460 {}
N 820 1460 960 1460 {}
N 1020 1430 1020 1480 {}
N 1020 1480 1020 1490 {}
N 1120 1430 1120 1480 {}
N 1120 1480 1020 1480 {}
N 1020 1480 880 1480 {}
N 860 1400 880 1400 {}
N 880 1400 880 1480 {}
N 880 1480 880 1520 {}
N 880 1520 860 1520 {}
N 980 1400 960 1400 {}
N 960 1400 960 1460 {}
N 960 1460 960 1520 {}
N 960 1520 980 1520 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1320 1320 0 0 {name=xhi1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1320 1480 0 0 {name=xhi2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1520 1340 0 0 {name=xhi4 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1520 1460 0 0 {name=xhi3 VDD=vdd VSS=vss prefix=sg13g2_}
N 960 1400 960 1320 {}
N 960 1320 1200 1320 {}
N 1200 1320 1280 1320 {}
C {capa.sym} 1200 1350 0 0 {name=cw_hi_om value=2f}
C {lab_pin.sym} 1200 1380 0 0 {name=l145 lab=vss}
N 1120 1480 1200 1480 {}
N 1200 1480 1280 1480 {}
C {capa.sym} 1200 1510 0 0 {name=cw_hi_op value=2f}
C {lab_pin.sym} 1200 1540 0 0 {name=l146 lab=vss}
N 1360 1320 1410 1320 {}
N 1410 1320 1460 1320 {}
C {capa.sym} 1410 1350 0 0 {name=cw_hi_omb value=2f}
C {lab_pin.sym} 1410 1380 0 0 {name=l147 lab=vss}
N 1360 1480 1380 1480 {}
N 1380 1480 1400 1480 {}
N 1400 1480 1400 1440 {}
N 1400 1440 1460 1440 {}
C {capa.sym} 1380 1510 0 0 {name=cw_hi_opb value=2f}
C {lab_pin.sym} 1380 1540 0 0 {name=l148 lab=vss}
N 1580 1340 1620 1340 {}
N 1620 1340 1620 1400 {}
N 1620 1400 1430 1400 {}
N 1430 1400 1430 1480 {}
N 1430 1480 1460 1480 {}
N 1580 1460 1660 1460 {}
N 1660 1460 1660 1380 {}
N 1660 1380 1440 1380 {}
N 1440 1380 1440 1360 {}
N 1440 1360 1460 1360 {}
N 1620 1340 1720 1340 {}
N 1660 1460 1720 1460 {}
C {capa.sym} 1720 1370 0 0 {name=cw_hi_qb value=2f}
C {lab_pin.sym} 1720 1400 0 0 {name=l149 lab=vss}
T {8 um2 keeps offset} -190 1510 0 0 0.15 0.15 {}
T {near 2 mV sigma} -190 1526 0 0 0.15 0.15 {}
T {diode load,} -190 1390 0 0 0.15 0.15 {}
T {output near 0.6 V} -190 1406 0 0 0.15 0.15 {}
T {matches the} 440 1530 0 0 0.15 0.15 {}
T {vtune device} 440 1546 0 0 0.15 0.15 {}
T {10 uA tail} 340 1652 0 0 0.15 0.15 {}
T {matches the} 440 1390 0 0 0.15 0.15 {}
T {other load} 440 1406 0 0 0.15 0.15 {}
T {40 fF soaks up} -190 1750 0 0 0.15 0.15 {}
T {the latch kick} -190 1766 0 0 0.15 0.15 {}
T {matches the} 570 1490 0 0 0.15 0.15 {}
T {other side} 570 1506 0 0 0.15 0.15 {}
T {latch offset is divided} 660 1720 0 0 0.15 0.15 {}
T {by the preamp gain} 660 1736 0 0 0.15 0.15 {}
T {matches input pair} 1090 1660 0 0 0.15 0.15 {}
T {evaluates while} 940 1796 0 0 0.15 0.15 {}
T {clk is high} 940 1812 0 0 0.15 0.15 {}
T {precharge} 590 1390 0 0 0.15 0.15 {}
T {precharge} 1165 1415 0 0 0.15 0.15 {}
T {clears the} 575 1530 0 0 0.15 0.15 {}
T {tail-side node} 575 1546 0 0 0.15 0.15 {}
T {clears the} 1165 1560 0 0 0.15 0.15 {}
T {tail-side node} 1165 1576 0 0 0.15 0.15 {}
T {latch load} 760 1320 0 0 0.15 0.15 {}
T {matches the other load} 980 1290 0 0 0.15 0.15 {}
T {cross-coupled} 735 1488 0 0 0.15 0.15 {}
T {latch} 735 1504 0 0 0.15 0.15 {}
T {matches the other} 1045 1485 0 0 0.15 0.15 {}
T {latch device} 1045 1501 0 0 0.15 0.15 {}
T {equal loads on om and op,} 1230 1260 0 0 0.15 0.15 {}
T {whatever the latch holds} 1230 1276 0 0 0.15 0.15 {}
T {matches the} 1290 1560 0 0 0.15 0.15 {}
T {other inverter} 1290 1576 0 0 0.15 0.15 {}
T {second half of the latch} 1480 1260 0 0 0.15 0.15 {}
T {set-reset latch} 1470 1500 0 0 0.15 0.15 {}
T {holds the result} 1470 1516 0 0 0.15 0.15 {}
T {cw_ capacitors model the wire loads} -200 1940 0 0 0.2 0.2 {}
