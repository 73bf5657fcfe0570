v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Band bit drivers (a unit is on when its bit is 0)} 0 -150 0 0 0.3 0.3 {}
T {switch gates, high when the bit is 0} -60 50 0 0 0.2 0.2 {}
T {switch source and drain bias, high when off so the junctions stay reversed} -60 250 0 0 0.2 0.2 {}
T {20 fF, runs past all four banks} 1240 50 0 0 0.2 0.2 {}
T {20 fF, runs past all four banks} 1240 250 0 0 0.2 0.2 {}
T {switch gates, high when the bit is 0} 240 50 0 0 0.2 0.2 {}
T {switch source and drain bias, high when off so the junctions stay reversed} 240 250 0 0 0.2 0.2 {}
T {20 fF, runs past all four banks} 1540 50 0 0 0.2 0.2 {}
T {20 fF, runs past all four banks} 1540 250 0 0 0.2 0.2 {}
T {switch gates, high when the bit is 0} 540 50 0 0 0.2 0.2 {}
T {switch source and drain bias, high when off so the junctions stay reversed} 540 250 0 0 0.2 0.2 {}
T {20 fF, runs past all four banks} 1840 50 0 0 0.2 0.2 {}
T {20 fF, runs past all four banks} 1840 250 0 0 0.2 0.2 {}
T {switch gates, high when the bit is 0} 840 50 0 0 0.2 0.2 {}
T {switch source and drain bias, high when off so the junctions stay reversed} 840 250 0 0 0.2 0.2 {}
T {20 fF, runs past all four banks} 2140 50 0 0 0.2 0.2 {}
T {20 fF, runs past all four banks} 2140 250 0 0 0.2 0.2 {}
T {Bank of cell 0} 0 450 0 0 0.3 0.3 {}
T {4.08 um MIMs, 7.4 fF step across the coil} -60 650 0 0 0.2 0.2 {}
T {scaled with the MIM, Q above 40 when on} 140 650 0 0 0.2 0.2 {}
T {same as CA} 340 650 0 0 0.2 0.2 {}
T {104 kOhm, keeps the off switch reverse biased} 540 650 0 0 0.2 0.2 {}
T {same as RN} 740 650 0 0 0.2 0.2 {}
T {1 fF, inside the unit} 940 650 0 0 0.2 0.2 {}
T {1 fF, inside the unit} 1140 650 0 0 0.2 0.2 {}
T {sized for twice the LSB step, not twice the LSB} 1340 650 0 0 0.2 0.2 {}
T {scaled with the MIM, Q above 40 when on} 1540 650 0 0 0.2 0.2 {}
T {same as CA} 1740 650 0 0 0.2 0.2 {}
T {four LSB steps} 2740 650 0 0 0.2 0.2 {}
T {scaled with the MIM, Q above 40 when on} 2940 650 0 0 0.2 0.2 {}
T {same as CA} 3140 650 0 0 0.2 0.2 {}
T {eight LSB steps} 4140 650 0 0 0.2 0.2 {}
T {scaled with the MIM, Q above 40 when on} 4340 650 0 0 0.2 0.2 {}
T {same as CA} 4540 650 0 0 0.2 0.2 {}
T {Bank of cell 1} 0 1150 0 0 0.3 0.3 {}
T {Bank of cell 2} 0 1850 0 0 0.3 0.3 {}
T {Bank of cell 3} 0 2550 0 0 0.3 0.3 {}
T {Coupling ring, gate side toward the next tank} 0 3250 0 0 0.3 0.3 {}
T {150 fF coupling} -60 3450 0 0 0.2 0.2 {}
T {about 30 fF, couples 5 percent of the tank} 140 3450 0 0 0.2 0.2 {}
T {27 Ohm, the gate resistance that the kit's RF model adds} 740 3450 0 0 0.2 0.2 {}
T {Common-mode damper, quiet unless the four tanks move together} 0 3850 0 0 0.3 0.3 {}
T {68 fF, end A load in the wanted modes} -60 4050 0 0 0.2 0.2 {}
T {107 fF, end B load, 39 fF above end A for the taps and the ring on end A} 140 4050 0 0 0.2 0.2 {}
T {91 Ohm, most loss at 6.4 GHz with four 68 fF units} 1540 4050 0 0 0.2 0.2 {}
T {58 Ohm, the same for end B} 1740 4050 0 0 0.2 0.2 {}
T {3 fF, joins four cells} 1940 4050 0 0 0.2 0.2 {}

T {42 kOhm bias from vring} 340 3450 0 0 0.2 0.2 {}
T {2 fF, short local net} 540 3450 0 0 0.2 0.2 {}
C {iopin.sym} -300 40 0 0 {name=p1 lab=a0}
C {iopin.sym} -300 80 0 0 {name=p2 lab=b0}
C {iopin.sym} -300 120 0 0 {name=p3 lab=a1}
C {iopin.sym} -300 160 0 0 {name=p4 lab=b1}
C {iopin.sym} -300 200 0 0 {name=p5 lab=a2}
C {iopin.sym} -300 240 0 0 {name=p6 lab=b2}
C {iopin.sym} -300 280 0 0 {name=p7 lab=a3}
C {iopin.sym} -300 320 0 0 {name=p8 lab=b3}
C {ipin.sym} -300 360 0 0 {name=p9 lab=band0}
C {ipin.sym} -300 400 0 0 {name=p10 lab=band1}
C {ipin.sym} -300 440 0 0 {name=p11 lab=band2}
C {ipin.sym} -300 480 0 0 {name=p12 lab=band3}
C {ipin.sym} -300 520 0 0 {name=p13 lab=vring}
C {iopin.sym} -300 560 0 0 {name=p14 lab=vdd}
C {iopin.sym} -300 600 0 0 {name=p15 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=xinv0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=band0}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=on0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 200 0 0 {name=xbuf0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 200 0 0 {name=l3 lab=on0}
C {lab_pin.sym} 40 200 0 0 {name=l4 lab=off0}
C {capa.sym} 1300 0 0 0 {name=cw_on0 value=20f}
C {lab_pin.sym} 1300 -30 0 0 {name=l5 lab=on0}
C {lab_pin.sym} 1300 30 0 0 {name=l6 lab=vss}
C {capa.sym} 1300 200 0 0 {name=cw_off0 value=20f}
C {lab_pin.sym} 1300 170 0 0 {name=l7 lab=off0}
C {lab_pin.sym} 1300 230 0 0 {name=l8 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 0 0 0 {name=xinv1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 0 0 0 {name=l9 lab=band1}
C {lab_pin.sym} 340 0 0 0 {name=l10 lab=on1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 200 0 0 {name=xbuf1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 200 0 0 {name=l11 lab=on1}
C {lab_pin.sym} 340 200 0 0 {name=l12 lab=off1}
C {capa.sym} 1600 0 0 0 {name=cw_on1 value=20f}
C {lab_pin.sym} 1600 -30 0 0 {name=l13 lab=on1}
C {lab_pin.sym} 1600 30 0 0 {name=l14 lab=vss}
C {capa.sym} 1600 200 0 0 {name=cw_off1 value=20f}
C {lab_pin.sym} 1600 170 0 0 {name=l15 lab=off1}
C {lab_pin.sym} 1600 230 0 0 {name=l16 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 0 0 0 {name=xinv2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 0 0 0 {name=l17 lab=band2}
C {lab_pin.sym} 640 0 0 0 {name=l18 lab=on2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 200 0 0 {name=xbuf2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 200 0 0 {name=l19 lab=on2}
C {lab_pin.sym} 640 200 0 0 {name=l20 lab=off2}
C {capa.sym} 1900 0 0 0 {name=cw_on2 value=20f}
C {lab_pin.sym} 1900 -30 0 0 {name=l21 lab=on2}
C {lab_pin.sym} 1900 30 0 0 {name=l22 lab=vss}
C {capa.sym} 1900 200 0 0 {name=cw_off2 value=20f}
C {lab_pin.sym} 1900 170 0 0 {name=l23 lab=off2}
C {lab_pin.sym} 1900 230 0 0 {name=l24 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 0 0 0 {name=xinv3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 0 0 0 {name=l25 lab=band3}
C {lab_pin.sym} 940 0 0 0 {name=l26 lab=on3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 200 0 0 {name=xbuf3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 200 0 0 {name=l27 lab=on3}
C {lab_pin.sym} 940 200 0 0 {name=l28 lab=off3}
C {capa.sym} 2200 0 0 0 {name=cw_on3 value=20f}
C {lab_pin.sym} 2200 -30 0 0 {name=l29 lab=on3}
C {lab_pin.sym} 2200 30 0 0 {name=l30 lab=vss}
C {capa.sym} 2200 200 0 0 {name=cw_off3 value=20f}
C {lab_pin.sym} 2200 170 0 0 {name=l31 lab=off3}
C {lab_pin.sym} 2200 230 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CA00 model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l33 lab=a0}
C {lab_pin.sym} 0 630 0 0 {name=l34 lab=n00}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MS00 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l35 lab=n00}
C {lab_pin.sym} 180 600 0 0 {name=l36 lab=on0}
C {lab_pin.sym} 220 630 0 0 {name=l37 lab=p00}
C {lab_pin.sym} 220 600 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CB00 model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l39 lab=p00}
C {lab_pin.sym} 400 630 0 0 {name=l40 lab=b0}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RN00 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l41 lab=n00}
C {lab_pin.sym} 600 630 0 0 {name=l42 lab=off0}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=RP00 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l43 lab=p00}
C {lab_pin.sym} 800 630 0 0 {name=l44 lab=off0}
C {capa.sym} 1000 600 0 0 {name=cw_n00 value=1f}
C {lab_pin.sym} 1000 570 0 0 {name=l45 lab=n00}
C {lab_pin.sym} 1000 630 0 0 {name=l46 lab=vss}
C {capa.sym} 1200 600 0 0 {name=cw_p00 value=1f}
C {lab_pin.sym} 1200 570 0 0 {name=l47 lab=p00}
C {lab_pin.sym} 1200 630 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 600 0 0 {name=CA01 model=cap_cmim w=5.45u l=5.45u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l49 lab=a0}
C {lab_pin.sym} 1400 630 0 0 {name=l50 lab=n01}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MS01 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l51 lab=n01}
C {lab_pin.sym} 1580 600 0 0 {name=l52 lab=on1}
C {lab_pin.sym} 1620 630 0 0 {name=l53 lab=p01}
C {lab_pin.sym} 1620 600 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=CB01 model=cap_cmim w=5.45u l=5.45u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l55 lab=p01}
C {lab_pin.sym} 1800 630 0 0 {name=l56 lab=b0}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=RN01 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l57 lab=n01}
C {lab_pin.sym} 2000 630 0 0 {name=l58 lab=off1}
C {sg13g2_pr/rppd.sym} 2200 600 0 0 {name=RP01 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 2200 570 0 0 {name=l59 lab=p01}
C {lab_pin.sym} 2200 630 0 0 {name=l60 lab=off1}
C {capa.sym} 2400 600 0 0 {name=cw_n01 value=1f}
C {lab_pin.sym} 2400 570 0 0 {name=l61 lab=n01}
C {lab_pin.sym} 2400 630 0 0 {name=l62 lab=vss}
C {capa.sym} 2600 600 0 0 {name=cw_p01 value=1f}
C {lab_pin.sym} 2600 570 0 0 {name=l63 lab=p01}
C {lab_pin.sym} 2600 630 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2800 600 0 0 {name=CA02 model=cap_cmim w=7.47u l=7.47u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 570 0 0 {name=l65 lab=a0}
C {lab_pin.sym} 2800 630 0 0 {name=l66 lab=n02}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 600 0 0 {name=MS02 l=0.13u w=56u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 0 {name=l67 lab=n02}
C {lab_pin.sym} 2980 600 0 0 {name=l68 lab=on2}
C {lab_pin.sym} 3020 630 0 0 {name=l69 lab=p02}
C {lab_pin.sym} 3020 600 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3200 600 0 0 {name=CB02 model=cap_cmim w=7.47u l=7.47u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 570 0 0 {name=l71 lab=p02}
C {lab_pin.sym} 3200 630 0 0 {name=l72 lab=b0}
C {sg13g2_pr/rppd.sym} 3400 600 0 0 {name=RN02 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 3400 570 0 0 {name=l73 lab=n02}
C {lab_pin.sym} 3400 630 0 0 {name=l74 lab=off2}
C {sg13g2_pr/rppd.sym} 3600 600 0 0 {name=RP02 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 3600 570 0 0 {name=l75 lab=p02}
C {lab_pin.sym} 3600 630 0 0 {name=l76 lab=off2}
C {capa.sym} 3800 600 0 0 {name=cw_n02 value=1f}
C {lab_pin.sym} 3800 570 0 0 {name=l77 lab=n02}
C {lab_pin.sym} 3800 630 0 0 {name=l78 lab=vss}
C {capa.sym} 4000 600 0 0 {name=cw_p02 value=1f}
C {lab_pin.sym} 4000 570 0 0 {name=l79 lab=p02}
C {lab_pin.sym} 4000 630 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4200 600 0 0 {name=CA03 model=cap_cmim w=10.39u l=10.39u m=1 spiceprefix=X}
C {lab_pin.sym} 4200 570 0 0 {name=l81 lab=a0}
C {lab_pin.sym} 4200 630 0 0 {name=l82 lab=n03}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 600 0 0 {name=MS03 l=0.13u w=108u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 570 0 0 {name=l83 lab=n03}
C {lab_pin.sym} 4380 600 0 0 {name=l84 lab=on3}
C {lab_pin.sym} 4420 630 0 0 {name=l85 lab=p03}
C {lab_pin.sym} 4420 600 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4600 600 0 0 {name=CB03 model=cap_cmim w=10.39u l=10.39u m=1 spiceprefix=X}
C {lab_pin.sym} 4600 570 0 0 {name=l87 lab=p03}
C {lab_pin.sym} 4600 630 0 0 {name=l88 lab=b0}
C {sg13g2_pr/rppd.sym} 4800 600 0 0 {name=RN03 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 4800 570 0 0 {name=l89 lab=n03}
C {lab_pin.sym} 4800 630 0 0 {name=l90 lab=off3}
C {sg13g2_pr/rppd.sym} 5000 600 0 0 {name=RP03 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 5000 570 0 0 {name=l91 lab=p03}
C {lab_pin.sym} 5000 630 0 0 {name=l92 lab=off3}
C {capa.sym} 5200 600 0 0 {name=cw_n03 value=1f}
C {lab_pin.sym} 5200 570 0 0 {name=l93 lab=n03}
C {lab_pin.sym} 5200 630 0 0 {name=l94 lab=vss}
C {capa.sym} 5400 600 0 0 {name=cw_p03 value=1f}
C {lab_pin.sym} 5400 570 0 0 {name=l95 lab=p03}
C {lab_pin.sym} 5400 630 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CA10 model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l97 lab=a1}
C {lab_pin.sym} 0 1330 0 0 {name=l98 lab=n10}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=MS10 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l99 lab=n10}
C {lab_pin.sym} 180 1300 0 0 {name=l100 lab=on0}
C {lab_pin.sym} 220 1330 0 0 {name=l101 lab=p10}
C {lab_pin.sym} 220 1300 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 1300 0 0 {name=CB10 model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1270 0 0 {name=l103 lab=p10}
C {lab_pin.sym} 400 1330 0 0 {name=l104 lab=b1}
C {sg13g2_pr/rppd.sym} 600 1300 0 0 {name=RN10 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 600 1270 0 0 {name=l105 lab=n10}
C {lab_pin.sym} 600 1330 0 0 {name=l106 lab=off0}
C {sg13g2_pr/rppd.sym} 800 1300 0 0 {name=RP10 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 800 1270 0 0 {name=l107 lab=p10}
C {lab_pin.sym} 800 1330 0 0 {name=l108 lab=off0}
C {capa.sym} 1000 1300 0 0 {name=cw_n10 value=1f}
C {lab_pin.sym} 1000 1270 0 0 {name=l109 lab=n10}
C {lab_pin.sym} 1000 1330 0 0 {name=l110 lab=vss}
C {capa.sym} 1200 1300 0 0 {name=cw_p10 value=1f}
C {lab_pin.sym} 1200 1270 0 0 {name=l111 lab=p10}
C {lab_pin.sym} 1200 1330 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 1300 0 0 {name=CA11 model=cap_cmim w=5.45u l=5.45u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1270 0 0 {name=l113 lab=a1}
C {lab_pin.sym} 1400 1330 0 0 {name=l114 lab=n11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=MS11 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l115 lab=n11}
C {lab_pin.sym} 1580 1300 0 0 {name=l116 lab=on1}
C {lab_pin.sym} 1620 1330 0 0 {name=l117 lab=p11}
C {lab_pin.sym} 1620 1300 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1300 0 0 {name=CB11 model=cap_cmim w=5.45u l=5.45u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1270 0 0 {name=l119 lab=p11}
C {lab_pin.sym} 1800 1330 0 0 {name=l120 lab=b1}
C {sg13g2_pr/rppd.sym} 2000 1300 0 0 {name=RN11 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 2000 1270 0 0 {name=l121 lab=n11}
C {lab_pin.sym} 2000 1330 0 0 {name=l122 lab=off1}
C {sg13g2_pr/rppd.sym} 2200 1300 0 0 {name=RP11 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 2200 1270 0 0 {name=l123 lab=p11}
C {lab_pin.sym} 2200 1330 0 0 {name=l124 lab=off1}
C {capa.sym} 2400 1300 0 0 {name=cw_n11 value=1f}
C {lab_pin.sym} 2400 1270 0 0 {name=l125 lab=n11}
C {lab_pin.sym} 2400 1330 0 0 {name=l126 lab=vss}
C {capa.sym} 2600 1300 0 0 {name=cw_p11 value=1f}
C {lab_pin.sym} 2600 1270 0 0 {name=l127 lab=p11}
C {lab_pin.sym} 2600 1330 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2800 1300 0 0 {name=CA12 model=cap_cmim w=7.47u l=7.47u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1270 0 0 {name=l129 lab=a1}
C {lab_pin.sym} 2800 1330 0 0 {name=l130 lab=n12}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1300 0 0 {name=MS12 l=0.13u w=56u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1270 0 0 {name=l131 lab=n12}
C {lab_pin.sym} 2980 1300 0 0 {name=l132 lab=on2}
C {lab_pin.sym} 3020 1330 0 0 {name=l133 lab=p12}
C {lab_pin.sym} 3020 1300 0 0 {name=l134 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3200 1300 0 0 {name=CB12 model=cap_cmim w=7.47u l=7.47u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 1270 0 0 {name=l135 lab=p12}
C {lab_pin.sym} 3200 1330 0 0 {name=l136 lab=b1}
C {sg13g2_pr/rppd.sym} 3400 1300 0 0 {name=RN12 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 3400 1270 0 0 {name=l137 lab=n12}
C {lab_pin.sym} 3400 1330 0 0 {name=l138 lab=off2}
C {sg13g2_pr/rppd.sym} 3600 1300 0 0 {name=RP12 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 3600 1270 0 0 {name=l139 lab=p12}
C {lab_pin.sym} 3600 1330 0 0 {name=l140 lab=off2}
C {capa.sym} 3800 1300 0 0 {name=cw_n12 value=1f}
C {lab_pin.sym} 3800 1270 0 0 {name=l141 lab=n12}
C {lab_pin.sym} 3800 1330 0 0 {name=l142 lab=vss}
C {capa.sym} 4000 1300 0 0 {name=cw_p12 value=1f}
C {lab_pin.sym} 4000 1270 0 0 {name=l143 lab=p12}
C {lab_pin.sym} 4000 1330 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4200 1300 0 0 {name=CA13 model=cap_cmim w=10.39u l=10.39u m=1 spiceprefix=X}
C {lab_pin.sym} 4200 1270 0 0 {name=l145 lab=a1}
C {lab_pin.sym} 4200 1330 0 0 {name=l146 lab=n13}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1300 0 0 {name=MS13 l=0.13u w=108u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 1270 0 0 {name=l147 lab=n13}
C {lab_pin.sym} 4380 1300 0 0 {name=l148 lab=on3}
C {lab_pin.sym} 4420 1330 0 0 {name=l149 lab=p13}
C {lab_pin.sym} 4420 1300 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4600 1300 0 0 {name=CB13 model=cap_cmim w=10.39u l=10.39u m=1 spiceprefix=X}
C {lab_pin.sym} 4600 1270 0 0 {name=l151 lab=p13}
C {lab_pin.sym} 4600 1330 0 0 {name=l152 lab=b1}
C {sg13g2_pr/rppd.sym} 4800 1300 0 0 {name=RN13 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 4800 1270 0 0 {name=l153 lab=n13}
C {lab_pin.sym} 4800 1330 0 0 {name=l154 lab=off3}
C {sg13g2_pr/rppd.sym} 5000 1300 0 0 {name=RP13 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 5000 1270 0 0 {name=l155 lab=p13}
C {lab_pin.sym} 5000 1330 0 0 {name=l156 lab=off3}
C {capa.sym} 5200 1300 0 0 {name=cw_n13 value=1f}
C {lab_pin.sym} 5200 1270 0 0 {name=l157 lab=n13}
C {lab_pin.sym} 5200 1330 0 0 {name=l158 lab=vss}
C {capa.sym} 5400 1300 0 0 {name=cw_p13 value=1f}
C {lab_pin.sym} 5400 1270 0 0 {name=l159 lab=p13}
C {lab_pin.sym} 5400 1330 0 0 {name=l160 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=CA20 model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l161 lab=a2}
C {lab_pin.sym} 0 2030 0 0 {name=l162 lab=n20}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=MS20 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 0 {name=l163 lab=n20}
C {lab_pin.sym} 180 2000 0 0 {name=l164 lab=on0}
C {lab_pin.sym} 220 2030 0 0 {name=l165 lab=p20}
C {lab_pin.sym} 220 2000 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 2000 0 0 {name=CB20 model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1970 0 0 {name=l167 lab=p20}
C {lab_pin.sym} 400 2030 0 0 {name=l168 lab=b2}
C {sg13g2_pr/rppd.sym} 600 2000 0 0 {name=RN20 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 600 1970 0 0 {name=l169 lab=n20}
C {lab_pin.sym} 600 2030 0 0 {name=l170 lab=off0}
C {sg13g2_pr/rppd.sym} 800 2000 0 0 {name=RP20 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 800 1970 0 0 {name=l171 lab=p20}
C {lab_pin.sym} 800 2030 0 0 {name=l172 lab=off0}
C {capa.sym} 1000 2000 0 0 {name=cw_n20 value=1f}
C {lab_pin.sym} 1000 1970 0 0 {name=l173 lab=n20}
C {lab_pin.sym} 1000 2030 0 0 {name=l174 lab=vss}
C {capa.sym} 1200 2000 0 0 {name=cw_p20 value=1f}
C {lab_pin.sym} 1200 1970 0 0 {name=l175 lab=p20}
C {lab_pin.sym} 1200 2030 0 0 {name=l176 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 2000 0 0 {name=CA21 model=cap_cmim w=5.45u l=5.45u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1970 0 0 {name=l177 lab=a2}
C {lab_pin.sym} 1400 2030 0 0 {name=l178 lab=n21}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2000 0 0 {name=MS21 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 0 {name=l179 lab=n21}
C {lab_pin.sym} 1580 2000 0 0 {name=l180 lab=on1}
C {lab_pin.sym} 1620 2030 0 0 {name=l181 lab=p21}
C {lab_pin.sym} 1620 2000 0 0 {name=l182 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 2000 0 0 {name=CB21 model=cap_cmim w=5.45u l=5.45u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1970 0 0 {name=l183 lab=p21}
C {lab_pin.sym} 1800 2030 0 0 {name=l184 lab=b2}
C {sg13g2_pr/rppd.sym} 2000 2000 0 0 {name=RN21 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 2000 1970 0 0 {name=l185 lab=n21}
C {lab_pin.sym} 2000 2030 0 0 {name=l186 lab=off1}
C {sg13g2_pr/rppd.sym} 2200 2000 0 0 {name=RP21 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 2200 1970 0 0 {name=l187 lab=p21}
C {lab_pin.sym} 2200 2030 0 0 {name=l188 lab=off1}
C {capa.sym} 2400 2000 0 0 {name=cw_n21 value=1f}
C {lab_pin.sym} 2400 1970 0 0 {name=l189 lab=n21}
C {lab_pin.sym} 2400 2030 0 0 {name=l190 lab=vss}
C {capa.sym} 2600 2000 0 0 {name=cw_p21 value=1f}
C {lab_pin.sym} 2600 1970 0 0 {name=l191 lab=p21}
C {lab_pin.sym} 2600 2030 0 0 {name=l192 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2800 2000 0 0 {name=CA22 model=cap_cmim w=7.47u l=7.47u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1970 0 0 {name=l193 lab=a2}
C {lab_pin.sym} 2800 2030 0 0 {name=l194 lab=n22}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2000 0 0 {name=MS22 l=0.13u w=56u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1970 0 0 {name=l195 lab=n22}
C {lab_pin.sym} 2980 2000 0 0 {name=l196 lab=on2}
C {lab_pin.sym} 3020 2030 0 0 {name=l197 lab=p22}
C {lab_pin.sym} 3020 2000 0 0 {name=l198 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3200 2000 0 0 {name=CB22 model=cap_cmim w=7.47u l=7.47u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 1970 0 0 {name=l199 lab=p22}
C {lab_pin.sym} 3200 2030 0 0 {name=l200 lab=b2}
C {sg13g2_pr/rppd.sym} 3400 2000 0 0 {name=RN22 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 3400 1970 0 0 {name=l201 lab=n22}
C {lab_pin.sym} 3400 2030 0 0 {name=l202 lab=off2}
C {sg13g2_pr/rppd.sym} 3600 2000 0 0 {name=RP22 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 3600 1970 0 0 {name=l203 lab=p22}
C {lab_pin.sym} 3600 2030 0 0 {name=l204 lab=off2}
C {capa.sym} 3800 2000 0 0 {name=cw_n22 value=1f}
C {lab_pin.sym} 3800 1970 0 0 {name=l205 lab=n22}
C {lab_pin.sym} 3800 2030 0 0 {name=l206 lab=vss}
C {capa.sym} 4000 2000 0 0 {name=cw_p22 value=1f}
C {lab_pin.sym} 4000 1970 0 0 {name=l207 lab=p22}
C {lab_pin.sym} 4000 2030 0 0 {name=l208 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4200 2000 0 0 {name=CA23 model=cap_cmim w=10.39u l=10.39u m=1 spiceprefix=X}
C {lab_pin.sym} 4200 1970 0 0 {name=l209 lab=a2}
C {lab_pin.sym} 4200 2030 0 0 {name=l210 lab=n23}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 2000 0 0 {name=MS23 l=0.13u w=108u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 1970 0 0 {name=l211 lab=n23}
C {lab_pin.sym} 4380 2000 0 0 {name=l212 lab=on3}
C {lab_pin.sym} 4420 2030 0 0 {name=l213 lab=p23}
C {lab_pin.sym} 4420 2000 0 0 {name=l214 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4600 2000 0 0 {name=CB23 model=cap_cmim w=10.39u l=10.39u m=1 spiceprefix=X}
C {lab_pin.sym} 4600 1970 0 0 {name=l215 lab=p23}
C {lab_pin.sym} 4600 2030 0 0 {name=l216 lab=b2}
C {sg13g2_pr/rppd.sym} 4800 2000 0 0 {name=RN23 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 4800 1970 0 0 {name=l217 lab=n23}
C {lab_pin.sym} 4800 2030 0 0 {name=l218 lab=off3}
C {sg13g2_pr/rppd.sym} 5000 2000 0 0 {name=RP23 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 5000 1970 0 0 {name=l219 lab=p23}
C {lab_pin.sym} 5000 2030 0 0 {name=l220 lab=off3}
C {capa.sym} 5200 2000 0 0 {name=cw_n23 value=1f}
C {lab_pin.sym} 5200 1970 0 0 {name=l221 lab=n23}
C {lab_pin.sym} 5200 2030 0 0 {name=l222 lab=vss}
C {capa.sym} 5400 2000 0 0 {name=cw_p23 value=1f}
C {lab_pin.sym} 5400 1970 0 0 {name=l223 lab=p23}
C {lab_pin.sym} 5400 2030 0 0 {name=l224 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 2700 0 0 {name=CA30 model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2670 0 0 {name=l225 lab=a3}
C {lab_pin.sym} 0 2730 0 0 {name=l226 lab=n30}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2700 0 0 {name=MS30 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2670 0 0 {name=l227 lab=n30}
C {lab_pin.sym} 180 2700 0 0 {name=l228 lab=on0}
C {lab_pin.sym} 220 2730 0 0 {name=l229 lab=p30}
C {lab_pin.sym} 220 2700 0 0 {name=l230 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 2700 0 0 {name=CB30 model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
C {lab_pin.sym} 400 2670 0 0 {name=l231 lab=p30}
C {lab_pin.sym} 400 2730 0 0 {name=l232 lab=b3}
C {sg13g2_pr/rppd.sym} 600 2700 0 0 {name=RN30 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 600 2670 0 0 {name=l233 lab=n30}
C {lab_pin.sym} 600 2730 0 0 {name=l234 lab=off0}
C {sg13g2_pr/rppd.sym} 800 2700 0 0 {name=RP30 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 800 2670 0 0 {name=l235 lab=p30}
C {lab_pin.sym} 800 2730 0 0 {name=l236 lab=off0}
C {capa.sym} 1000 2700 0 0 {name=cw_n30 value=1f}
C {lab_pin.sym} 1000 2670 0 0 {name=l237 lab=n30}
C {lab_pin.sym} 1000 2730 0 0 {name=l238 lab=vss}
C {capa.sym} 1200 2700 0 0 {name=cw_p30 value=1f}
C {lab_pin.sym} 1200 2670 0 0 {name=l239 lab=p30}
C {lab_pin.sym} 1200 2730 0 0 {name=l240 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 2700 0 0 {name=CA31 model=cap_cmim w=5.45u l=5.45u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2670 0 0 {name=l241 lab=a3}
C {lab_pin.sym} 1400 2730 0 0 {name=l242 lab=n31}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2700 0 0 {name=MS31 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2670 0 0 {name=l243 lab=n31}
C {lab_pin.sym} 1580 2700 0 0 {name=l244 lab=on1}
C {lab_pin.sym} 1620 2730 0 0 {name=l245 lab=p31}
C {lab_pin.sym} 1620 2700 0 0 {name=l246 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 2700 0 0 {name=CB31 model=cap_cmim w=5.45u l=5.45u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 2670 0 0 {name=l247 lab=p31}
C {lab_pin.sym} 1800 2730 0 0 {name=l248 lab=b3}
C {sg13g2_pr/rppd.sym} 2000 2700 0 0 {name=RN31 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 2000 2670 0 0 {name=l249 lab=n31}
C {lab_pin.sym} 2000 2730 0 0 {name=l250 lab=off1}
C {sg13g2_pr/rppd.sym} 2200 2700 0 0 {name=RP31 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 2200 2670 0 0 {name=l251 lab=p31}
C {lab_pin.sym} 2200 2730 0 0 {name=l252 lab=off1}
C {capa.sym} 2400 2700 0 0 {name=cw_n31 value=1f}
C {lab_pin.sym} 2400 2670 0 0 {name=l253 lab=n31}
C {lab_pin.sym} 2400 2730 0 0 {name=l254 lab=vss}
C {capa.sym} 2600 2700 0 0 {name=cw_p31 value=1f}
C {lab_pin.sym} 2600 2670 0 0 {name=l255 lab=p31}
C {lab_pin.sym} 2600 2730 0 0 {name=l256 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2800 2700 0 0 {name=CA32 model=cap_cmim w=7.47u l=7.47u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 2670 0 0 {name=l257 lab=a3}
C {lab_pin.sym} 2800 2730 0 0 {name=l258 lab=n32}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2700 0 0 {name=MS32 l=0.13u w=56u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2670 0 0 {name=l259 lab=n32}
C {lab_pin.sym} 2980 2700 0 0 {name=l260 lab=on2}
C {lab_pin.sym} 3020 2730 0 0 {name=l261 lab=p32}
C {lab_pin.sym} 3020 2700 0 0 {name=l262 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3200 2700 0 0 {name=CB32 model=cap_cmim w=7.47u l=7.47u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 2670 0 0 {name=l263 lab=p32}
C {lab_pin.sym} 3200 2730 0 0 {name=l264 lab=b3}
C {sg13g2_pr/rppd.sym} 3400 2700 0 0 {name=RN32 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 3400 2670 0 0 {name=l265 lab=n32}
C {lab_pin.sym} 3400 2730 0 0 {name=l266 lab=off2}
C {sg13g2_pr/rppd.sym} 3600 2700 0 0 {name=RP32 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 3600 2670 0 0 {name=l267 lab=p32}
C {lab_pin.sym} 3600 2730 0 0 {name=l268 lab=off2}
C {capa.sym} 3800 2700 0 0 {name=cw_n32 value=1f}
C {lab_pin.sym} 3800 2670 0 0 {name=l269 lab=n32}
C {lab_pin.sym} 3800 2730 0 0 {name=l270 lab=vss}
C {capa.sym} 4000 2700 0 0 {name=cw_p32 value=1f}
C {lab_pin.sym} 4000 2670 0 0 {name=l271 lab=p32}
C {lab_pin.sym} 4000 2730 0 0 {name=l272 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4200 2700 0 0 {name=CA33 model=cap_cmim w=10.39u l=10.39u m=1 spiceprefix=X}
C {lab_pin.sym} 4200 2670 0 0 {name=l273 lab=a3}
C {lab_pin.sym} 4200 2730 0 0 {name=l274 lab=n33}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 2700 0 0 {name=MS33 l=0.13u w=108u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 2670 0 0 {name=l275 lab=n33}
C {lab_pin.sym} 4380 2700 0 0 {name=l276 lab=on3}
C {lab_pin.sym} 4420 2730 0 0 {name=l277 lab=p33}
C {lab_pin.sym} 4420 2700 0 0 {name=l278 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4600 2700 0 0 {name=CB33 model=cap_cmim w=10.39u l=10.39u m=1 spiceprefix=X}
C {lab_pin.sym} 4600 2670 0 0 {name=l279 lab=p33}
C {lab_pin.sym} 4600 2730 0 0 {name=l280 lab=b3}
C {sg13g2_pr/rppd.sym} 4800 2700 0 0 {name=RN33 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 4800 2670 0 0 {name=l281 lab=n33}
C {lab_pin.sym} 4800 2730 0 0 {name=l282 lab=off3}
C {sg13g2_pr/rppd.sym} 5000 2700 0 0 {name=RP33 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 5000 2670 0 0 {name=l283 lab=p33}
C {lab_pin.sym} 5000 2730 0 0 {name=l284 lab=off3}
C {capa.sym} 5200 2700 0 0 {name=cw_n33 value=1f}
C {lab_pin.sym} 5200 2670 0 0 {name=l285 lab=n33}
C {lab_pin.sym} 5200 2730 0 0 {name=l286 lab=vss}
C {capa.sym} 5400 2700 0 0 {name=cw_p33 value=1f}
C {lab_pin.sym} 5400 2670 0 0 {name=l287 lab=p33}
C {lab_pin.sym} 5400 2730 0 0 {name=l288 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 3400 0 0 {name=CR0 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3370 0 0 {name=l289 lab=a1}
C {lab_pin.sym} 0 3430 0 0 {name=l290 lab=g0}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3400 0 0 {name=MR0 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3370 0 0 {name=l291 lab=a0}
C {lab_pin.sym} 180 3400 0 0 {name=l292 lab=g0r}
C {lab_pin.sym} 220 3430 0 0 {name=l293 lab=a0}
C {lab_pin.sym} 220 3400 0 0 {name=l294 lab=vss}
C {sg13g2_pr/rppd.sym} 400 3400 0 0 {name=RR0 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 400 3370 0 0 {name=l295 lab=g0}
C {lab_pin.sym} 400 3430 0 0 {name=l296 lab=vring}
C {capa.sym} 600 3400 0 0 {name=cw_g0 value=2f}
C {lab_pin.sym} 600 3370 0 0 {name=l297 lab=g0}
C {lab_pin.sym} 600 3430 0 0 {name=l298 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 3400 0 0 {name=CR1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 3370 0 0 {name=l299 lab=a2}
C {lab_pin.sym} 1000 3430 0 0 {name=l300 lab=g1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3400 0 0 {name=MR1 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3370 0 0 {name=l301 lab=a1}
C {lab_pin.sym} 1180 3400 0 0 {name=l302 lab=g1r}
C {lab_pin.sym} 1220 3430 0 0 {name=l303 lab=a1}
C {lab_pin.sym} 1220 3400 0 0 {name=l304 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 3400 0 0 {name=RR1 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1400 3370 0 0 {name=l305 lab=g1}
C {lab_pin.sym} 1400 3430 0 0 {name=l306 lab=vring}
C {capa.sym} 1600 3400 0 0 {name=cw_g1 value=2f}
C {lab_pin.sym} 1600 3370 0 0 {name=l307 lab=g1}
C {lab_pin.sym} 1600 3430 0 0 {name=l308 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 3400 0 0 {name=CR2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 3370 0 0 {name=l309 lab=a3}
C {lab_pin.sym} 2000 3430 0 0 {name=l310 lab=g2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 3400 0 0 {name=MR2 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 3370 0 0 {name=l311 lab=a2}
C {lab_pin.sym} 2180 3400 0 0 {name=l312 lab=g2r}
C {lab_pin.sym} 2220 3430 0 0 {name=l313 lab=a2}
C {lab_pin.sym} 2220 3400 0 0 {name=l314 lab=vss}
C {sg13g2_pr/rppd.sym} 2400 3400 0 0 {name=RR2 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 2400 3370 0 0 {name=l315 lab=g2}
C {lab_pin.sym} 2400 3430 0 0 {name=l316 lab=vring}
C {capa.sym} 2600 3400 0 0 {name=cw_g2 value=2f}
C {lab_pin.sym} 2600 3370 0 0 {name=l317 lab=g2}
C {lab_pin.sym} 2600 3430 0 0 {name=l318 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3000 3400 0 0 {name=CR3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 3370 0 0 {name=l319 lab=a0}
C {lab_pin.sym} 3000 3430 0 0 {name=l320 lab=g3}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 3400 0 0 {name=MR3 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 3370 0 0 {name=l321 lab=a3}
C {lab_pin.sym} 3180 3400 0 0 {name=l322 lab=g3r}
C {lab_pin.sym} 3220 3430 0 0 {name=l323 lab=a3}
C {lab_pin.sym} 3220 3400 0 0 {name=l324 lab=vss}
C {sg13g2_pr/rppd.sym} 3400 3400 0 0 {name=RR3 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 3400 3370 0 0 {name=l325 lab=g3}
C {lab_pin.sym} 3400 3430 0 0 {name=l326 lab=vring}
C {capa.sym} 3600 3400 0 0 {name=cw_g3 value=2f}
C {lab_pin.sym} 3600 3370 0 0 {name=l327 lab=g3}
C {lab_pin.sym} 3600 3430 0 0 {name=l328 lab=vss}
C {sg13g2_pr/rppd.sym} 800 3400 0 0 {name=RG0 w=7.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 3370 0 0 {name=lg0a lab=g0}
C {lab_pin.sym} 800 3430 0 0 {name=lg0b lab=g0r}
C {sg13g2_pr/rppd.sym} 1800 3400 0 0 {name=RG1 w=7.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 3370 0 0 {name=lg1a lab=g1}
C {lab_pin.sym} 1800 3430 0 0 {name=lg1b lab=g1r}
C {sg13g2_pr/rppd.sym} 2800 3400 0 0 {name=RG2 w=7.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 3370 0 0 {name=lg2a lab=g2}
C {lab_pin.sym} 2800 3430 0 0 {name=lg2b lab=g2r}
C {sg13g2_pr/rppd.sym} 3800 3400 0 0 {name=RG3 w=7.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 3370 0 0 {name=lg3a lab=g3}
C {lab_pin.sym} 3800 3430 0 0 {name=lg3b lab=g3r}
C {sg13g2_pr/cap_cmim.sym} 0 4000 0 0 {name=CDA0 model=cap_cmim w=6.73u l=6.73u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3970 0 0 {name=lda0a lab=a0}
C {lab_pin.sym} 0 4030 0 0 {name=lda0b lab=ma}
C {sg13g2_pr/cap_cmim.sym} 200 4000 0 0 {name=CDB0 model=cap_cmim w=8.45u l=8.45u m=1 spiceprefix=X}
C {lab_pin.sym} 200 3970 0 0 {name=ldb0a lab=b0}
C {lab_pin.sym} 200 4030 0 0 {name=ldb0b lab=mb}
C {sg13g2_pr/cap_cmim.sym} 400 4000 0 0 {name=CDA1 model=cap_cmim w=6.73u l=6.73u m=1 spiceprefix=X}
C {lab_pin.sym} 400 3970 0 0 {name=lda1a lab=a1}
C {lab_pin.sym} 400 4030 0 0 {name=lda1b lab=ma}
C {sg13g2_pr/cap_cmim.sym} 600 4000 0 0 {name=CDB1 model=cap_cmim w=8.45u l=8.45u m=1 spiceprefix=X}
C {lab_pin.sym} 600 3970 0 0 {name=ldb1a lab=b1}
C {lab_pin.sym} 600 4030 0 0 {name=ldb1b lab=mb}
C {sg13g2_pr/cap_cmim.sym} 800 4000 0 0 {name=CDA2 model=cap_cmim w=6.73u l=6.73u m=1 spiceprefix=X}
C {lab_pin.sym} 800 3970 0 0 {name=lda2a lab=a2}
C {lab_pin.sym} 800 4030 0 0 {name=lda2b lab=ma}
C {sg13g2_pr/cap_cmim.sym} 1000 4000 0 0 {name=CDB2 model=cap_cmim w=8.45u l=8.45u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 3970 0 0 {name=ldb2a lab=b2}
C {lab_pin.sym} 1000 4030 0 0 {name=ldb2b lab=mb}
C {sg13g2_pr/cap_cmim.sym} 1200 4000 0 0 {name=CDA3 model=cap_cmim w=6.73u l=6.73u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 3970 0 0 {name=lda3a lab=a3}
C {lab_pin.sym} 1200 4030 0 0 {name=lda3b lab=ma}
C {sg13g2_pr/cap_cmim.sym} 1400 4000 0 0 {name=CDB3 model=cap_cmim w=8.45u l=8.45u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 3970 0 0 {name=ldb3a lab=b3}
C {lab_pin.sym} 1400 4030 0 0 {name=ldb3b lab=mb}
C {sg13g2_pr/rppd.sym} 1600 4000 0 0 {name=RDA w=4e-6 l=1.13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 3970 0 0 {name=lrda lab=ma}
C {lab_pin.sym} 1600 4030 0 0 {name=lrdb lab=vss}
C {sg13g2_pr/rppd.sym} 1800 4000 0 0 {name=RDB w=4e-6 l=0.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 3970 0 0 {name=lrdc lab=mb}
C {lab_pin.sym} 1800 4030 0 0 {name=lrdd lab=vss}
C {capa.sym} 2000 4000 0 0 {name=cw_ma value=3f}
C {lab_pin.sym} 2000 3970 0 0 {name=lcwa lab=ma}
C {lab_pin.sym} 2000 4030 0 0 {name=lcwb lab=vss}
C {capa.sym} 2200 4000 0 0 {name=cw_mb value=3f}
C {lab_pin.sym} 2200 3970 0 0 {name=lcwc lab=mb}
C {lab_pin.sym} 2200 4030 0 0 {name=lcwd lab=vss}
