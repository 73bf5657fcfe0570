v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Core pair and quarter tail} 0 -150 0 0 0.3 0.3 {}
T {diode at DC through the coil, 1 mA at 0.6 V source-gate holds a and b at 0.61 V} -60 50 0 0 0.2 0.2 {}
T {gm well above the tank loss at 0.61 V gate-source, b sits 0.42 V above the tail so the cell stays current limited} 340 50 0 0 0.2 0.2 {}
T {1.5 mA at vtail 0.48 V, shared by the core pair and the coupler} 740 50 0 0 0.2 0.2 {}
T {96 fF, passes 0.6 of the swing of a to the NMOS gate} 1140 50 0 0 0.2 0.2 {}
T {42 kOhm gate bias, well above 1/(w CC)} 1340 50 0 0 0.2 0.2 {}
T {Tuning varactors, one at each end} 0 250 0 0 0.3 0.3 {}
T {940 fF coupling, large beside the varactor so K is kept} -60 450 0 0 0.2 0.2 {}
T {span of 1.8 band steps over vtune 0.3 to 0.85 V at the swing} 140 450 0 0 0.2 0.2 {}
T {42 kOhm bias from vvar} 340 450 0 0 0.2 0.2 {}
T {same as CVA so both ends stay alike} 740 450 0 0 0.2 0.2 {}
T {same as MVA} 940 450 0 0 0.2 0.2 {}
T {same as RVA} 1140 450 0 0 0.2 0.2 {}
T {Wire loads} 0 1050 0 0 0.3 0.3 {}
T {2 fF, short local net} -60 1250 0 0 0.2 0.2 {}
T {3 fF, beside a 25 um MIM} 140 1250 0 0 0.2 0.2 {}
T {3 fF, beside a 25 um MIM} 340 1250 0 0 0.2 0.2 {}
T {38 Ohm, the gate resistance that the kit's RF model adds} 540 450 0 0 0.2 0.2 {}
T {same as RGA} 1340 450 0 0 0.2 0.2 {}
T {Coupler from the previous cell} 0 650 0 0 0.3 0.3 {}
T {half the core PMOS, m about 1 into end A} -60 850 0 0 0.2 0.2 {}
T {700 Ohm, with the gate about 60 deg of lag from the previous end B} 140 850 0 0 0.2 0.2 {}
T {half the core NMOS, out of end B} 340 850 0 0 0.2 0.2 {}
T {216 fF, large beside the gate} 540 850 0 0 0.2 0.2 {}
T {960 Ohm, the same lag from the previous end A} 740 850 0 0 0.2 0.2 {}
T {42 kOhm bias from vbn, as RB} 940 850 0 0 0.2 0.2 {}
T {2 fF, short local net} 540 1250 0 0 0.2 0.2 {}
T {3 fF, beside a 12 um MIM} 740 1250 0 0 0.2 0.2 {}
T {2 fF, short local net} 940 1250 0 0 0.2 0.2 {}
C {iopin.sym} -300 40 0 0 {name=p1 lab=a}
C {iopin.sym} -300 80 0 0 {name=p2 lab=b}
C {ipin.sym} -300 120 0 0 {name=p3 lab=pa}
C {ipin.sym} -300 160 0 0 {name=p4 lab=pb}
C {iopin.sym} -300 200 0 0 {name=p5 lab=tail}
C {ipin.sym} -300 240 0 0 {name=p6 lab=vtune}
C {ipin.sym} -300 280 0 0 {name=p7 lab=vvar}
C {ipin.sym} -300 320 0 0 {name=p8 lab=vbn}
C {ipin.sym} -300 360 0 0 {name=p9 lab=vtail}
C {iopin.sym} -300 400 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 440 0 0 {name=p11 lab=vss}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MT l=0.3u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MVA l=0.13u w=84u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l19 lab=vtune}
C {lab_pin.sym} 180 400 0 0 {name=l20 lab=vga}
C {lab_pin.sym} 220 430 0 0 {name=l21 lab=vtune}
C {lab_pin.sym} 220 400 0 0 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RVA w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 400 370 0 0 {name=l23 lab=va}
C {lab_pin.sym} 400 430 0 0 {name=l24 lab=vvar}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=CVB model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l25 lab=b}
C {lab_pin.sym} 800 430 0 0 {name=l26 lab=vb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MVB l=0.13u w=84u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l27 lab=vtune}
C {lab_pin.sym} 980 400 0 0 {name=l28 lab=vgb}
C {lab_pin.sym} 1020 430 0 0 {name=l29 lab=vtune}
C {lab_pin.sym} 1020 400 0 0 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RVB w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l31 lab=vb}
C {lab_pin.sym} 1200 430 0 0 {name=l32 lab=vvar}
C {capa.sym} 0 1200 0 0 {name=cw_gn value=2f}
C {lab_pin.sym} 0 1170 0 0 {name=l37 lab=gn}
C {lab_pin.sym} 0 1230 0 0 {name=l38 lab=vss}
C {capa.sym} 200 1200 0 0 {name=cw_va value=3f}
C {lab_pin.sym} 200 1170 0 0 {name=l39 lab=va}
C {lab_pin.sym} 200 1230 0 0 {name=l40 lab=vss}
C {capa.sym} 400 1200 0 0 {name=cw_vb value=3f}
C {lab_pin.sym} 400 1170 0 0 {name=l41 lab=vb}
C {lab_pin.sym} 400 1230 0 0 {name=l42 lab=vss}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RGA w=5.2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l43 lab=va}
C {lab_pin.sym} 600 430 0 0 {name=l44 lab=vga}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RGB w=5.2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l45 lab=vb}
C {lab_pin.sym} 1400 430 0 0 {name=l46 lab=vgb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPC l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l48 lab=gpc}
C {lab_pin.sym} 20 830 0 0 {name=l49 lab=a}
C {lab_pin.sym} 20 800 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=RPC w=1e-6 l=2.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 0 {name=l51 lab=pb}
C {lab_pin.sym} 200 830 0 0 {name=l52 lab=gpc}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MNC l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l53 lab=b}
C {lab_pin.sym} 380 800 0 0 {name=l54 lab=gnc}
C {lab_pin.sym} 420 830 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 420 800 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=CNC model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l57 lab=pa}
C {lab_pin.sym} 600 830 0 0 {name=l58 lab=xnc}
C {sg13g2_pr/rppd.sym} 800 800 0 0 {name=RNC w=1e-6 l=3.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 770 0 0 {name=l59 lab=xnc}
C {lab_pin.sym} 800 830 0 0 {name=l60 lab=gnc}
C {sg13g2_pr/rppd.sym} 1000 800 0 0 {name=RBC w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1000 770 0 0 {name=l61 lab=gnc}
C {lab_pin.sym} 1000 830 0 0 {name=l62 lab=vbn}
C {capa.sym} 600 1200 0 0 {name=cw_gpc value=2f}
C {lab_pin.sym} 600 1170 0 0 {name=l63 lab=gpc}
C {lab_pin.sym} 600 1230 0 0 {name=l64 lab=vss}
C {capa.sym} 800 1200 0 0 {name=cw_xnc value=3f}
C {lab_pin.sym} 800 1170 0 0 {name=l65 lab=xnc}
C {lab_pin.sym} 800 1230 0 0 {name=l66 lab=vss}
C {capa.sym} 1000 1200 0 0 {name=cw_gnc value=2f}
C {lab_pin.sym} 1000 1170 0 0 {name=l67 lab=gnc}
C {lab_pin.sym} 1000 1230 0 0 {name=l68 lab=vss}
