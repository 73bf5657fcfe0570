v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Core pair and quarter tail} 0 -150 0 0 0.3 0.3 {}
T {diode at DC through the coil, 1 mA at 0.6 V source-gate holds a and b at 0.61 V} -60 50 0 0 0.2 0.2 {}
T {gm well above the tank loss at 0.61 V gate-source, b sits 0.42 V above the tail so the cell stays current limited} 340 50 0 0 0.2 0.2 {}
T {quarter of the tail, 1.0 mA at vtail 0.48 V with 0.19 V on the tail} 740 50 0 0 0.2 0.2 {}
T {96 fF, passes 0.6 of the swing of a to the NMOS gate} 1140 50 0 0 0.2 0.2 {}
T {42 kOhm gate bias, well above 1/(w CC)} 1340 50 0 0 0.2 0.2 {}
T {Tuning varactors, one at each end} 0 250 0 0 0.3 0.3 {}
T {940 fF coupling, large beside the varactor so K is kept} -60 450 0 0 0.2 0.2 {}
T {span of 1.8 band steps over vtune 0.3 to 0.85 V at the swing} 140 450 0 0 0.2 0.2 {}
T {42 kOhm bias from vvar} 340 450 0 0 0.2 0.2 {}
T {same as CVA so both ends stay alike} 740 450 0 0 0.2 0.2 {}
T {same as MVA} 940 450 0 0 0.2 0.2 {}
T {same as RVA} 1140 450 0 0 0.2 0.2 {}
T {End balance} 0 650 0 0 0.3 0.3 {}
T {80 fF, with the 30 fF tap and the ring makes end A equal end B} -60 850 0 0 0.2 0.2 {}
T {119 fF, stands for the NMOS gate, the tap and the ring seen at end A} 340 850 0 0 0.2 0.2 {}
T {Wire loads} 0 1050 0 0 0.3 0.3 {}
T {2 fF, short local net} -60 1250 0 0 0.2 0.2 {}
T {3 fF, beside a 25 um MIM} 140 1250 0 0 0.2 0.2 {}
T {3 fF, beside a 25 um MIM} 340 1250 0 0 0.2 0.2 {}
C {iopin.sym} -300 40 0 0 {name=p1 lab=a}
C {iopin.sym} -300 80 0 0 {name=p2 lab=b}
C {iopin.sym} -300 120 0 0 {name=p3 lab=tail}
C {ipin.sym} -300 160 0 0 {name=p4 lab=vtune}
C {ipin.sym} -300 200 0 0 {name=p5 lab=vvar}
C {ipin.sym} -300 240 0 0 {name=p6 lab=vbn}
C {ipin.sym} -300 280 0 0 {name=p7 lab=vtail}
C {iopin.sym} -300 320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 360 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=0.13u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=b}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN l=0.13u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=b}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=gn}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MT l=0.3u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vtail}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CC model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=a}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=gn}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RB w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l15 lab=gn}
C {lab_pin.sym} 1400 30 0 0 {name=l16 lab=vbn}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CVA model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l17 lab=a}
C {lab_pin.sym} 0 430 0 0 {name=l18 lab=va}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 400 0 0 {name=MVA l=0.13u w=84u ng=28 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l19 lab=vtune}
C {lab_pin.sym} 180 400 0 0 {name=l20 lab=va}
C {lab_pin.sym} 220 430 0 0 {name=l21 lab=vtune}
C {lab_pin.sym} 220 400 0 0 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RVA w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 400 370 0 0 {name=l23 lab=va}
C {lab_pin.sym} 400 430 0 0 {name=l24 lab=vvar}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=CVB model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l25 lab=b}
C {lab_pin.sym} 800 430 0 0 {name=l26 lab=vb}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 400 0 0 {name=MVB l=0.13u w=84u ng=28 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l27 lab=vtune}
C {lab_pin.sym} 980 400 0 0 {name=l28 lab=vb}
C {lab_pin.sym} 1020 430 0 0 {name=l29 lab=vtune}
C {lab_pin.sym} 1020 400 0 0 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RVB w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l31 lab=vb}
C {lab_pin.sym} 1200 430 0 0 {name=l32 lab=vvar}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CFA model=cap_cmim w=7.3u l=7.3u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l33 lab=a}
C {lab_pin.sym} 0 830 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=CFB model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l35 lab=b}
C {lab_pin.sym} 400 830 0 0 {name=l36 lab=vss}
C {capa.sym} 0 1200 0 0 {name=cw_gn value=2f}
C {lab_pin.sym} 0 1170 0 0 {name=l37 lab=gn}
C {lab_pin.sym} 0 1230 0 0 {name=l38 lab=vss}
C {capa.sym} 200 1200 0 0 {name=cw_va value=3f}
C {lab_pin.sym} 200 1170 0 0 {name=l39 lab=va}
C {lab_pin.sym} 200 1230 0 0 {name=l40 lab=vss}
C {capa.sym} 400 1200 0 0 {name=cw_vb value=3f}
C {lab_pin.sym} 400 1170 0 0 {name=l41 lab=vb}
C {lab_pin.sym} 400 1230 0 0 {name=l42 lab=vss}
