v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Peak detector} -20 -720 0 0 0.3 0.3 {}
C {ipin.sym} 0 -600 0 0 {name=p1 lab=tank0}
C {sg13g2_pr/cap_cmim.sym} 100 -570 0 0 {name=CC0 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 100 -490 0 0 {name=RG0 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -460 0 0 {name=l1 lab=gb}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -520 0 0 {name=MF0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -550 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 320 -520 0 1 {name=l3 lab=vss}
C {ipin.sym} 0 -400 0 0 {name=p2 lab=tank1}
C {sg13g2_pr/cap_cmim.sym} 100 -370 0 0 {name=CC1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 100 -290 0 0 {name=RG1 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -260 0 0 {name=l4 lab=gb}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -320 0 0 {name=MF1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -350 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 -320 0 1 {name=l6 lab=vss}
C {ipin.sym} 0 -200 0 0 {name=p3 lab=tank2}
C {sg13g2_pr/cap_cmim.sym} 100 -170 0 0 {name=CC2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 100 -90 0 0 {name=RG2 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -60 0 0 {name=l7 lab=gb}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -120 0 0 {name=MF2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -150 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 320 -120 0 1 {name=l9 lab=vss}
C {ipin.sym} 0 0 0 0 {name=p4 lab=tank3}
C {sg13g2_pr/cap_cmim.sym} 100 30 0 0 {name=CC3 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 100 110 0 0 {name=RG3 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 140 0 0 {name=l10 lab=gb}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 80 0 0 {name=MF3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 50 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 80 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 260 0 0 {name=MSP l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 260 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 600 260 0 1 {name=l14 lab=vss}
C {sg13g2_pr/rppd.sym} 600 320 0 0 {name=RSP w=1e-6 l=8.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 350 0 0 {name=l15 lab=vss}
C {capa.sym} 640 210 0 0 {name=cw_pk value=5f}
C {lab_pin.sym} 640 240 0 0 {name=l16 lab=vss}
T {Error amplifier} 880 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1010 60 0 0 {name=MTL l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1030 30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 990 60 0 0 {name=l18 lab=vp}
C {lab_pin.sym} 1030 60 0 1 {name=l19 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 180 0 0 {name=MPA l=0.2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 180 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 180 0 0 {name=MPB l=0.2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 180 0 1 {name=l21 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 290 0 0 {name=MNA l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 320 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 940 290 0 1 {name=l23 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 290 0 0 {name=MND l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 320 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1120 290 0 1 {name=l25 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 290 0 0 {name=MST l=0.3u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 320 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1320 290 0 1 {name=l27 lab=vss}
T {Bias and swing reference} -20 420 0 0 0.3 0.3 {}
C {ipin.sym} -100 630 0 0 {name=p5 lab=vbn}
C {iopin.sym} 1400 230 0 0 {name=p6 lab=vtail}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 520 0 0 {name=MBP l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 490 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 140 520 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 60 570 0 0 {name=l30 lab=vp}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 630 0 0 {name=MBN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 630 0 1 {name=l31 lab=vss}
C {sg13g2_pr/rppd.sym} 140 690 0 0 {name=RSB w=1e-6 l=50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 720 0 0 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 300 560 0 0 {name=RT w=0.5e-6 l=152.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 530 0 0 {name=l33 lab=vdd}
C {sg13g2_pr/rppd.sym} 300 660 0 0 {name=RM w=0.5e-6 l=60.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 760 0 0 {name=RB w=0.5e-6 l=17.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 790 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 510 0 0 {name=MSH l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 480 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 440 510 0 0 {name=l36 lab=vp}
C {lab_pin.sym} 480 510 0 1 {name=l37 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 610 0 0 {name=MFH l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 640 0 1 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 590 0 0 {name=CREF model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 620 0 0 {name=l39 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 810 0 0 {name=MSL l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 780 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 440 810 0 0 {name=l41 lab=vp}
C {lab_pin.sym} 480 810 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 910 0 0 {name=MFL l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 940 0 1 {name=l43 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 890 0 0 {name=CGB model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 920 0 0 {name=l44 lab=vss}
C {capa.sym} 640 890 0 0 {name=cw_gb value=3f}
C {lab_pin.sym} 640 920 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 680 860 0 1 {name=l46 lab=gb}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 560 0 0 {name=MFR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 530 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 720 560 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 660 0 0 {name=MSR l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 660 0 0 {name=l49 lab=vbn}
C {lab_pin.sym} 720 660 0 1 {name=l50 lab=vss}
C {sg13g2_pr/rppd.sym} 720 720 0 0 {name=RSR w=1e-6 l=8.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 750 0 0 {name=l51 lab=vss}
C {capa.sym} 800 640 0 0 {name=cw_thr value=3f}
C {lab_pin.sym} 800 670 0 0 {name=l52 lab=vss}
C {iopin.sym} -100 760 0 0 {name=p7 lab=vdd}
C {iopin.sym} -100 800 0 0 {name=p8 lab=vss}
C {lab_pin.sym} -60 760 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} -60 800 0 1 {name=l54 lab=vss}
T {73 fF, passes 0.93 of the tank swing} -330 -570 0 0 0.2 0.2 {}
T {10 kOhm to gb, the gate follows} -330 -490 0 0 0.2 0.2 {}
T {a move of the tank level within 1 ns} -330 -475 0 0 0.2 0.2 {}
T {small follower, conducts only near its tank's crest} 620 -540 0 0 0.2 0.2 {}
T {same as CC0} -330 -370 0 0 0.2 0.2 {}
T {same as RG0} -330 -290 0 0 0.2 0.2 {}
T {same as MF0} 620 -340 0 0 0.2 0.2 {}
T {same as CC0} -330 -170 0 0 0.2 0.2 {}
T {same as RG0} -330 -90 0 0 0.2 0.2 {}
T {same as MF0} 620 -140 0 0 0.2 0.2 {}
T {same as CC0} -330 30 0 0 0.2 0.2 {}
T {same as RG0} -330 110 0 0 0.2 0.2 {}
T {same as MF0} 620 60 0 0 0.2 0.2 {}
T {60 uA, so pk follows a falling swing,} 700 245 0 0 0.2 0.2 {}
T {vbn replica at 0.6 width} 700 260 0 0 0.2 0.2 {}
T {2.2 kOhm, R6 of the bias cell over 0.6} 700 330 0 0 0.2 0.2 {}
T {5 fF, pk passes four followers} 660 190 0 0 0.2 0.2 {}
T {40 uA tail, four units of MBP} 1150 40 0 0 0.2 0.2 {}
T {wide pair near weak inversion} 700 120 0 0 0.2 0.2 {}
T {for a steep transfer} 700 135 0 0 0.2 0.2 {}
T {same as MPA} 1150 160 0 0 0.2 0.2 {}
T {diode load, holds MPA's drain level with MPB's} 760 300 0 0 0.2 0.2 {}
T {mirror input for MST} 1150 330 0 0 0.2 0.2 {}
T {seven times MND, takes up to 280 uA from vtail} 1350 320 0 0 0.2 0.2 {}
T {10 uA diode for the sources on vp} 180 480 0 0 0.2 0.2 {}
T {0.1 of M18 in the bias cell, same current density} -200 680 0 0 0.2 0.2 {}
T {13 kOhm, ten times R6} 170 760 0 0 0.2 0.2 {}
T {117 kOhm ladder, 10 uA from vdd} 320 460 0 0 0.2 0.2 {}
T {the step from thi to tlo is 0.26 of vdd, the swing reference} 150 815 0 0 0.2 0.2 {}
T {tlo at 0.075 of vdd} 150 850 0 0 0.2 0.2 {}
T {10 uA, one unit of MBP} 520 460 0 0 0.2 0.2 {}
T {own well, Vsg matched to MFL} 520 665 0 0 0.2 0.2 {}
T {96 fF} 560 530 0 0 0.2 0.2 {}
T {same as MSH} 520 770 0 0 0.2 0.2 {}
T {same as MFH, so ref - gb is the ladder step} 520 960 0 0 0.2 0.2 {}
T {216 fF takes the kick of the four gate resistors} 700 900 0 0 0.2 0.2 {}
T {replica of one peak follower on ref} 760 500 0 0 0.2 0.2 {}
T {same 60 uA as MSP} 760 680 0 0 0.2 0.2 {}
T {same as RSP} 760 760 0 0 0.2 0.2 {}
T {3 fF, long net} 820 640 0 0 0.2 0.2 {}
T {3 fF} 660 940 0 0 0.2 0.2 {}
N 0 -600 100 -600 {lab=tank0}
N 100 -540 100 -520 {lab=g0}
N 100 -520 280 -520 {lab=g0}
N 320 -490 320 -470 {lab=pk}
N 320 -470 600 -470 {lab=pk}
N 320 -290 320 -270 {lab=pk}
N 320 -270 600 -270 {lab=pk}
N 320 -90 320 -70 {lab=pk}
N 320 -70 600 -70 {lab=pk}
N 320 110 320 130 {lab=pk}
N 320 130 600 130 {lab=pk}
N 600 -470 600 -270 {lab=pk}
N 600 -270 600 -70 {lab=pk}
N 600 -70 600 130 {lab=pk}
N 600 130 600 180 {lab=pk}
N 600 180 600 230 {lab=pk}
N 600 180 640 180 {lab=pk}
N 640 180 900 180 {lab=pk}
N 0 -400 100 -400 {lab=tank1}
N 100 -340 100 -320 {lab=g1}
N 100 -320 280 -320 {lab=g1}
N 0 -200 100 -200 {lab=tank2}
N 100 -140 100 -120 {lab=g2}
N 100 -120 280 -120 {lab=g2}
N 0 0 100 0 {lab=tank3}
N 100 60 100 80 {lab=g3}
N 100 80 280 80 {lab=g3}
N 1030 90 1030 120 {lab=ts}
N 940 120 940 150 {lab=ts}
N 940 120 1030 120 {lab=ts}
N 1030 120 1120 120 {lab=ts}
N 1120 120 1120 150 {lab=ts}
N 940 210 940 240 {lab=na}
N 940 240 940 260 {lab=na}
N 900 240 900 290 {lab=na}
N 900 240 940 240 {lab=na}
N 1120 210 1120 240 {lab=nd}
N 1120 240 1120 260 {lab=nd}
N 1080 240 1080 290 {lab=nd}
N 1080 240 1120 240 {lab=nd}
N 1120 240 1200 240 {lab=nd}
N 1200 240 1200 290 {lab=nd}
N 1200 290 1280 290 {lab=nd}
N 1320 230 1320 260 {lab=vtail}
N 1320 230 1400 230 {lab=vtail}
N -100 630 100 630 {lab=vbn}
N 140 550 140 570 {lab=vp}
N 140 570 140 600 {lab=vp}
N 100 520 100 570 {lab=vp}
N 100 570 140 570 {lab=vp}
N 60 570 100 570 {lab=vp}
N 300 590 300 610 {lab=thi}
N 300 610 300 630 {lab=thi}
N 300 610 440 610 {lab=thi}
N 300 690 300 710 {lab=tlo}
N 300 710 300 730 {lab=tlo}
N 300 710 400 710 {lab=tlo}
N 400 710 400 910 {lab=tlo}
N 400 910 440 910 {lab=tlo}
N 480 540 480 560 {lab=ref}
N 480 560 480 580 {lab=ref}
N 480 610 510 610 {lab=ref}
N 510 560 510 610 {lab=ref}
N 480 560 510 560 {lab=ref}
N 510 560 600 560 {lab=ref}
N 600 560 680 560 {lab=ref}
N 480 840 480 860 {lab=gb}
N 480 860 480 880 {lab=gb}
N 480 910 510 910 {lab=gb}
N 510 860 510 910 {lab=gb}
N 480 860 510 860 {lab=gb}
N 510 860 600 860 {lab=gb}
N 600 860 640 860 {lab=gb}
N 640 860 680 860 {lab=gb}
N 720 590 720 610 {lab=thr}
N 720 610 720 630 {lab=thr}
N 720 610 800 610 {lab=thr}
N 800 610 1060 610 {lab=thr}
N 1060 180 1060 610 {lab=thr}
N 1060 180 1080 180 {lab=thr}
N -100 760 -60 760 {lab=vdd}
N -100 800 -60 800 {lab=vss}
