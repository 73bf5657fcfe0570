v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 800 -330 0 0 {name=p1 lab=vdd}
C {ipin.sym} 100 -300 0 0 {name=p2 lab=pb}
C {iopin.sym} 1000 -100 0 0 {name=p3 lab=a}
C {iopin.sym} 1000 100 0 0 {name=p4 lab=b}
C {ipin.sym} 100 250 0 0 {name=p5 lab=pa}
C {ipin.sym} 1020 280 0 0 {name=p6 lab=vvar}
C {ipin.sym} 1320 340 0 0 {name=p7 lab=vtune}
C {iopin.sym} 900 380 0 0 {name=p8 lab=tail}
C {ipin.sym} 700 460 0 0 {name=p9 lab=vtail}
C {ipin.sym} 280 490 0 0 {name=p10 lab=vbn}
C {iopin.sym} 800 520 0 0 {name=p11 lab=vss}
T {Coupler from the previous cell} 0 -420 0 0 0.3 0.3 {}
T {Core pair and tail} 560 -420 0 0 0.3 0.3 {}
T {Tuning varactors, one at each end} 1000 -420 0 0 0.3 0.3 {}
N 100 -300 200 -300 {lab=pb}
C {sg13g2_pr/rppd.sym} 200 -270 0 0 {name=RPC w=1e-6 l=2.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {700 Ohm, with the gate about 60 deg of lag from the previous end B} 20 -250 0 0 0.2 0.2 {}
N 200 -240 200 -200 {lab=gpc}
N 200 -200 280 -200 {lab=gpc}
N 280 -200 360 -200 {lab=gpc}
N 280 -200 280 -180 {lab=gpc}
C {capa.sym} 280 -150 0 0 {name=cw_gpc value=2f}
T {2 fF, short local net} 200 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -120 0 0 {name=l1 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -200 0 0 {name=MPC l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.4 of the core PMOS, turns a -90 deg start within 5 ns; a wider coupler adds its own mismatch} 410 -250 0 0 0.2 0.2 {}
N 400 -230 400 -260 {lab=vdd}
C {lab_pin.sym} 400 -260 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 400 -200 0 0 {name=l3 lab=vdd}
N 400 -170 400 -100 {lab=a}
N 100 250 200 250 {lab=pa}
C {sg13g2_pr/cap_cmim.sym} 200 280 0 0 {name=CNC model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
T {216 fF, large beside the gate} 20 290 0 0 0.2 0.2 {}
N 200 310 200 325 {lab=xnc}
N 200 325 200 340 {lab=xnc}
N 200 325 120 325 {lab=xnc}
C {capa.sym} 120 355 0 0 {name=cw_xnc value=3f}
T {3 fF, beside a 12 um MIM} -60 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 385 0 0 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 200 370 0 0 {name=RNC w=1e-6 l=3.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {960 Ohm, the same lag from the previous end A} 20 420 0 0 0.2 0.2 {}
N 200 400 280 400 {lab=gnc}
N 280 400 330 400 {lab=gnc}
N 330 400 360 400 {lab=gnc}
N 280 400 280 430 {lab=gnc}
N 330 400 330 430 {lab=gnc}
C {sg13g2_pr/rppd.sym} 280 460 0 0 {name=RBC w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 kOhm bias from vbn, as RB} 120 540 0 0 0.2 0.2 {}
C {capa.sym} 330 460 0 0 {name=cw_gnc value=2f}
T {2 fF, short local net} 340 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 330 490 0 0 {name=l5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 400 0 0 {name=MNC l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.4 of the core NMOS, pulls end B as MPC drives end A} 420 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 400 0 0 {name=l6 lab=vss}
N 400 370 400 100 {lab=b}
N 400 430 400 440 {lab=tail}
N 400 440 740 440 {lab=tail}
N 740 440 740 380 {lab=tail}
N 740 380 800 380 {lab=tail}
N 400 -100 620 -100 {lab=a}
N 620 -100 800 -100 {lab=a}
N 800 -100 1000 -100 {lab=a}
N 1000 -100 1100 -100 {lab=a}
N 400 100 700 100 {lab=b}
N 700 100 800 100 {lab=b}
N 800 100 1000 100 {lab=b}
N 1000 100 1100 100 {lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -200 0 0 {name=MP l=0.13u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode at DC through the coil, holds a and b at 0.61 V} 830 -250 0 0 0.2 0.2 {}
N 800 -230 800 -330 {lab=vdd}
C {lab_pin.sym} 800 -200 0 0 {name=l7 lab=vdd}
N 800 -170 800 -100 {lab=a}
N 760 -200 700 -200 {lab=b}
N 700 -200 700 100 {lab=b}
C {sg13g2_pr/cap_cmim.sym} 620 0 0 0 {name=CC model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {96 fF, passes 0.6 of the swing of a} 460 -40 0 0 0.2 0.2 {}
N 620 -30 620 -100 {lab=a}
N 620 30 620 300 {lab=gn}
N 620 300 680 300 {lab=gn}
N 680 300 760 300 {lab=gn}
N 620 300 560 300 {lab=gn}
N 560 300 560 330 {lab=gn}
N 680 300 680 330 {lab=gn}
C {sg13g2_pr/rppd.sym} 560 360 0 0 {name=RB w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 kOhm, well above 1/(w CC), settles the gate in 2 ns after a start} 420 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 390 0 0 {name=l8 lab=vbn}
C {capa.sym} 680 360 0 0 {name=cw_gn value=2f}
C {lab_pin.sym} 680 390 0 0 {name=l9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 300 0 0 {name=MN l=0.13u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gm well above the tank loss, b 0.42 V above the tail} 830 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 300 0 0 {name=l10 lab=vss}
N 800 270 800 100 {lab=b}
N 800 330 800 380 {lab=tail}
N 800 380 900 380 {lab=tail}
N 800 380 800 430 {lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 460 0 0 {name=MT l=0.3u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.5 mA for the core pair and the coupler, wide so the tail sits at 0.17 V} 830 440 0 0 0.2 0.2 {}
N 760 460 700 460 {lab=vtail}
C {lab_pin.sym} 800 460 0 0 {name=l11 lab=vss}
N 800 490 800 520 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 -160 0 0 {name=CVA model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
T {940 fF coupling, large beside the varactor so K is kept} 1120 -140 0 0 0.2 0.2 {}
N 1100 -130 1100 -100 {lab=a}
N 1100 -190 1100 -220 {lab=va}
N 1100 -220 1150 -220 {lab=va}
N 1150 -220 1200 -220 {lab=va}
N 1200 -220 1200 -250 {lab=va}
N 1100 -220 1020 -220 {lab=va}
N 1020 -220 1020 -250 {lab=va}
N 1150 -220 1150 -190 {lab=va}
C {capa.sym} 1150 -160 0 0 {name=cw_va value=3f}
C {lab_pin.sym} 1150 -130 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 1020 -250 0 0 {name=RVA w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -280 0 0 {name=l13 lab=vvar}
T {10 kOhm bias from vvar, va settles in 10 ns} 800 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -280 0 0 {name=RGA w=5.2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {38 Ohm, the gate resistance of the kit RF model} 1220 -240 0 0 0.2 0.2 {}
N 1200 -310 1280 -310 {lab=vga}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -310 0 0 {name=MVA l=0.13u w=84u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
T {span of 1.8 band steps over vtune 0.3 to 0.85 V at the swing} 1350 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -280 0 0 {name=l14 lab=vtune}
C {lab_pin.sym} 1320 -310 0 0 {name=l15 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 160 0 0 {name=CVB model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
T {same as CVA so both ends stay alike} 1120 140 0 0 0.2 0.2 {}
N 1100 100 1100 130 {lab=b}
N 1100 190 1100 220 {lab=vb}
N 1100 220 1150 220 {lab=vb}
N 1150 220 1200 220 {lab=vb}
N 1200 220 1200 250 {lab=vb}
N 1100 220 1020 220 {lab=vb}
N 1020 220 1020 250 {lab=vb}
N 1150 220 1150 190 {lab=vb}
C {capa.sym} 1150 160 0 0 {name=cw_vb value=3f}
C {lab_pin.sym} 1150 130 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 1020 250 0 0 {name=RVB w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {same as RVA} 900 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 280 0 0 {name=RGB w=5.2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {same as RGA} 1220 320 0 0 0.2 0.2 {}
N 1200 310 1280 310 {lab=vgb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 310 0 0 {name=MVB l=0.13u w=84u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as MVA} 1350 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 280 0 0 {name=l17 lab=vtune}
C {lab_pin.sym} 1320 -340 0 0 {name=l18 lab=vtune}
C {lab_pin.sym} 1320 310 0 0 {name=l19 lab=vss}
T {3 fF, beside a 25 um MIM} 1170 -190 0 0 0.2 0.2 {}
T {3 fF, beside a 25 um MIM} 1170 170 0 0 0.2 0.2 {}
T {2 fF, short local net} 700 380 0 0 0.2 0.2 {}
