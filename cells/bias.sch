v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Enable} -200 -300 0 0 0.3 0.3 {}
T {Bias core} 100 -300 0 0 0.3 0.3 {}
T {Start-up} 1000 -300 0 0 0.3 0.3 {}
T {Mirror outputs} 1520 -300 0 0 0.3 0.3 {}
T {Oscillator tail bias} 0 700 0 0 0.3 0.3 {}
T {Varactor and ring bias} 1200 700 0 0 0.3 0.3 {}
T {Comparator references} 2300 700 0 0 0.3 0.3 {}
T {unit diode, long for matching, 10 uA} 290 105 0 0 0.2 0.2 {}
T {four units, so gm of M1 is 1/R1} 420 85 0 1 0.2 0.2 {}
T {sets 10 uA core current} 60 210 0 0 0.2 0.2 {}
T {0.2 V overdrive leaves 0.6 V for outputs} 470 -135 0 1 0.2 0.2 {}
T {matches M3} 440 -115 0 0 0.2 0.2 {}
T {150 fF holds pb to the supply} 1830 0 0 1 0.2 0.2 {}
T {five units of M3, 50 uA} 1845 -135 0 0 0.2 0.2 {}
T {five half units of M3, 25 uA} 2045 -165 0 0 0.2 0.2 {}
T {five units of M3, 50 uA} 2285 -135 0 0 0.2 0.2 {}
T {five units of M3, 50 uA} 2505 -135 0 0 0.2 0.2 {}
T {five units of M3, 50 uA} 2725 -135 0 0 0.2 0.2 {}
T {five units of M3, 50 uA} 2945 -135 0 0 0.2 0.2 {}
T {kit inverter for the enable} -125 5 0 1 0.2 0.2 {}
T {turns every mirror off when en is low} -345 -145 0 0 0.2 0.2 {}
T {discharges nb when en is low} 785 115 0 0 0.2 0.2 {}
T {weak pull-up, about 2 uA} 880 -105 0 0 0.2 0.2 {}
T {clears st once the core runs} 865 130 0 0 0.2 0.2 {}
T {pulls pb 40 to 100 mV below its running value, so the tails run 15 ns after the supply at ss} 1480 100 0 0 0.2 0.2 {}
T {holds st low when en is low} 1055 60 0 0 0.2 0.2 {}
T {96 kOhm ladder, thresholds follow vdd} 2160 870 0 0 0.2 0.2 {}
T {0.225 V step} 2305 990 0 0 0.2 0.2 {}
T {0.225 V step} 2305 1110 0 0 0.2 0.2 {}
T {0.35 V to ground} 2280 1230 0 0 0.2 0.2 {}
T {600 fF takes the comparator kick} 2595 1190 0 1 0.2 0.2 {}
T {600 fF takes the comparator kick} 2595 1070 0 1 0.2 0.2 {}
T {600 fF takes the comparator kick} 2595 950 0 1 0.2 0.2 {}
T {twenty half units of M3, 100 uA, so vbn charges its eight gate networks in 15 ns} 140 890 0 1 0.2 0.2 {}
T {cell NMOS and coupler at 1/15 width} 205 1105 0 0 0.2 0.2 {}
T {1.3 kOhm, replica source at the 0.17 V tail, leaves end B room at ss and 125 C} 55 1210 0 1 0.2 0.2 {}
T {thirty-six units of M3, 360 uA, three times the running current, and amp_detector takes the excess from vtail} 280 885 0 0 0.2 0.2 {}
T {four tails at 1/60 width, same L} 320 1120 0 0 0.2 0.2 {}
T {turns the oscillator tails off, wide so it holds vtail under 50 mV against M19} 975 1115 0 1 0.2 0.2 {}
T {kit gate, the tails run only with both enables} 1000 1200 0 0 0.2 0.2 {}
T {40 kOhm, 5 uA divider} 1770 870 0 1 0.2 0.2 {}
T {five times R9, 1.0 V at 1.2 V} 1605 1090 0 0 0.2 0.2 {}
T {2.4 pF holds vring while the tank bias moves} 1945 1010 0 0 0.2 0.2 {}
T {150 fF, vbn settles in 15 ns from the 100 uA replica} 105 1020 0 1 0.2 0.2 {}
T {150 fF takes the tail gate coupling and leaves vtail fast enough for the amplitude loop} 965 1020 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=en}
C {ipin.sym} -400 680 0 0 {name=p17 lab=en_osc}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 100 0 1 {name=M2 l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 220 220 0 0 {name=R1 w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -120 0 1 {name=M3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -120 0 0 {name=M4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1600 10 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -120 0 0 {name=M11 l=1u w=8u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -120 0 0 {name=M12 l=1u w=4u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 -120 0 0 {name=M13 l=1u w=8u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -120 0 0 {name=M14 l=1u w=8u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 -120 0 0 {name=M15 l=1u w=8u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -120 0 0 {name=M16 l=1u w=8u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -100 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -120 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 100 0 1 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -120 0 0 {name=M7 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 100 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 100 0 0 {name=M9 l=0.7u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1180 -90 0 0 {name=C9 model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1180 -120 0 0 {name=l43 lab=en}
T {20 fF, lifts st on the enable edge, the supply ramp included} 1200 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 100 0 0 {name=M0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2400 880 0 0 {name=R2 w=1e-6 l=123e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 1000 0 0 {name=R3 w=1e-6 l=69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 1120 0 0 {name=R4 w=1e-6 l=69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 1240 0 0 {name=R5 w=1e-6 l=107.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2600 1210 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2600 1090 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2600 970 0 0 {name=C4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {capa.sym} 600 0 0 0 {name=cw_nb value=3f}
C {capa.sym} 120 -30 0 0 {name=cw_pb value=3f}
C {capa.sym} 300 190 0 0 {name=cw_rs value=3f}
C {capa.sym} 1140 0 0 0 {name=cw_st value=3f}
C {capa.sym} -20 30 0 0 {name=cw_enb value=3f}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 1 {name=M17 l=1u w=4u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 1 {name=M18 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 180 1220 0 0 {name=R6 w=5.8e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=M19 l=1u w=8u ng=1 m=36 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1100 0 0 {name=M20 l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 1 {name=M21 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1800 880 0 0 {name=R9 w=0.5e-6 l=78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 1100 0 0 {name=R10 w=0.5e-6 l=390e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1880 1020 0 0 {name=C6 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 120 1030 0 0 {name=C7 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 1030 0 0 {name=C8 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {capa.sym} 340 1190 0 0 {name=cw_rep value=2f}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1060 1260 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1000 1240 0 0 {name=l39 lab=en}
C {lab_pin.sym} 1000 1280 0 0 {name=l40 lab=en_osc}
C {lab_pin.sym} 1120 1260 0 1 {name=l41 lab=tails_off}
C {capa.sym} 1160 1290 0 0 {name=cw_toff value=3f}
C {lab_pin.sym} 1160 1320 0 0 {name=l42 lab=vss}
C {lab_pin.sym} -200 -120 0 0 {name=l1 lab=en}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=enb}
C {lab_pin.sym} -20 60 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 270 -60 0 0 {name=l5 lab=pb}
C {lab_wire.sym} 480 40 0 0 {name=l6 lab=nb}
C {lab_wire.sym} 260 160 0 0 {name=l7 lab=rs}
C {lab_pin.sym} 600 30 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 840 100 0 1 {name=l9 lab=enb}
C {lab_pin.sym} 960 -120 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 1160 100 0 0 {name=l11 lab=enb}
C {lab_wire.sym} 1100 -30 0 0 {name=l12 lab=st}
C {lab_pin.sym} 1140 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1480 -20 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 1600 40 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 2000 -50 0 1 {name=l17 lab=iref_d1}
C {lab_pin.sym} 2220 -50 0 1 {name=l18 lab=iref_d2}
C {lab_pin.sym} 2440 -50 0 1 {name=l19 lab=iref_twin}
C {lab_pin.sym} 2660 -50 0 1 {name=l20 lab=iref_cc}
C {lab_pin.sym} 2880 -50 0 1 {name=l21 lab=iref_b0}
C {lab_pin.sym} 3100 -50 0 1 {name=l22 lab=iref_b1}
C {lab_pin.sym} -200 -220 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -200 340 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 320 960 0 1 {name=l25 lab=pb}
C {lab_wire.sym} 260 1160 0 0 {name=l26 lab=rep}
C {lab_pin.sym} 20 1000 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 120 1060 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 860 1100 0 1 {name=l29 lab=tails_off}
C {lab_pin.sym} 960 1000 0 1 {name=l30 lab=vtail}
C {lab_pin.sym} 900 1060 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1960 990 0 1 {name=l33 lab=vring}
C {lab_pin.sym} 2300 940 0 0 {name=l34 lab=ref_hi}
C {lab_pin.sym} 2300 1060 0 0 {name=l35 lab=ref_mid}
C {lab_pin.sym} 2300 1180 0 0 {name=l36 lab=ref_lo}
C {lab_pin.sym} 0 780 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 0 1360 0 0 {name=l38 lab=vss}
N -200 -120 -160 -120 {}
N -160 -120 -140 -120 {}
N -160 -120 -160 0 {}
N -160 0 -140 0 {}
N -60 0 -20 0 {}
N -20 0 20 0 {}
N -100 -150 -100 -120 {}
N -100 -220 -100 -150 {}
N -100 -90 -100 -60 {}
N -100 -60 120 -60 {}
N 120 -60 220 -60 {}
N 220 -150 220 -120 {}
N 520 -150 520 -120 {}
N 220 -220 220 -150 {}
N 520 -220 520 -150 {}
N 260 -120 320 -120 {}
N 320 -120 480 -120 {}
N 320 -120 320 -60 {}
N 220 -60 270 -60 {}
N 270 -60 320 -60 {}
N 220 -90 220 -60 {}
N 220 -60 220 70 {}
N 520 100 520 130 {}
N 520 -90 520 -30 {}
N 520 -30 520 40 {}
N 520 40 520 70 {}
N 260 100 440 100 {}
N 440 100 480 100 {}
N 440 40 440 100 {}
N 440 40 480 40 {}
N 480 40 520 40 {}
N 40 100 220 100 {}
N 40 100 40 340 {}
N 220 130 220 160 {}
N 220 160 220 190 {}
N 220 250 220 340 {}
N 220 160 260 160 {}
N 260 160 300 160 {}
N 300 220 300 340 {}
N 520 130 520 340 {}
N 520 -30 600 -30 {}
N 760 100 760 130 {}
N 520 40 760 40 {}
N 760 40 760 70 {}
N 760 130 760 340 {}
N 800 100 840 100 {}
N 1040 -150 1040 -120 {}
N 1040 -220 1040 -150 {}
N 960 -120 1000 -120 {}
N 1040 100 1040 130 {}
N 760 40 940 40 {}
N 940 40 940 100 {}
N 940 100 1000 100 {}
N 1040 -90 1040 -30 {}
N 1040 -30 1040 40 {}
N 1040 40 1040 70 {}
N 1040 130 1040 340 {}
N 1240 100 1240 130 {}
N 1040 40 1240 40 {}
N 1240 40 1240 70 {}
N 1160 100 1200 100 {}
N 1240 130 1240 340 {}
N 1040 -30 1100 -30 {}
N 1100 -30 1140 -30 {}
N 1140 -30 1340 -30 {}
N 1340 -30 1340 100 {}
N 1440 100 1440 130 {}
N 1340 100 1400 100 {}
N 1440 130 1440 340 {}
N 1440 40 1440 70 {}
N 1440 40 1520 40 {}
N 1520 -20 1520 40 {}
N 1480 -20 1520 -20 {}
N 2000 -150 2000 -120 {}
N 2000 -220 2000 -150 {}
N 1940 -120 1960 -120 {}
N 1940 -120 1940 -20 {}
N 2000 -90 2000 -50 {}
N 2220 -150 2220 -120 {}
N 2220 -220 2220 -150 {}
N 2160 -120 2180 -120 {}
N 2160 -120 2160 -20 {}
N 2220 -90 2220 -50 {}
N 2440 -150 2440 -120 {}
N 2440 -220 2440 -150 {}
N 2380 -120 2400 -120 {}
N 2380 -120 2380 -20 {}
N 2440 -90 2440 -50 {}
N 2660 -150 2660 -120 {}
N 2660 -220 2660 -150 {}
N 2600 -120 2620 -120 {}
N 2600 -120 2600 -20 {}
N 2660 -90 2660 -50 {}
N 2880 -150 2880 -120 {}
N 2880 -220 2880 -150 {}
N 2820 -120 2840 -120 {}
N 2820 -120 2820 -20 {}
N 2880 -90 2880 -50 {}
N 3100 -150 3100 -120 {}
N 3100 -220 3100 -150 {}
N 3040 -120 3060 -120 {}
N 3040 -120 3040 -20 {}
N 3100 -90 3100 -50 {}
N 1520 -20 1600 -20 {}
N 1600 -20 1720 -20 {}
N 1720 -20 1940 -20 {}
N 1940 -20 2160 -20 {}
N 2160 -20 2380 -20 {}
N 2380 -20 2600 -20 {}
N 2600 -20 2820 -20 {}
N 2820 -20 3040 -20 {}
N -200 -220 -100 -220 {}
N -100 -220 220 -220 {}
N 220 -220 520 -220 {}
N 520 -220 1040 -220 {}
N 1040 -220 1780 -220 {}
N 1780 -220 2000 -220 {}
N 2000 -220 2220 -220 {}
N 2220 -220 2440 -220 {}
N 2440 -220 2660 -220 {}
N 2660 -220 2880 -220 {}
N 2880 -220 3100 -220 {}
N 3100 -220 3300 -220 {}
N -200 340 40 340 {}
N 40 340 220 340 {}
N 220 340 300 340 {}
N 300 340 520 340 {}
N 520 340 760 340 {}
N 760 340 1040 340 {}
N 1040 340 1240 340 {}
N 1240 340 1440 340 {}
N 1440 340 3300 340 {}
N 180 870 180 900 {}
N 520 870 520 900 {}
N 180 780 180 870 {}
N 520 780 520 870 {}
N 220 900 320 900 {}
N 320 900 480 900 {}
N 320 900 320 960 {}
N 180 930 180 1000 {}
N 180 1000 180 1070 {}
N 220 1100 260 1100 {}
N 260 1000 260 1100 {}
N 180 1000 260 1000 {}
N 60 1100 180 1100 {}
N 60 1100 60 1360 {}
N 180 1130 180 1160 {}
N 180 1160 180 1190 {}
N 180 1250 180 1360 {}
N 180 1160 260 1160 {}
N 260 1160 340 1160 {}
N 340 1220 340 1360 {}
N 120 1000 180 1000 {}
N 20 1000 120 1000 {}
N 520 1100 520 1130 {}
N 520 930 520 1000 {}
N 520 1000 520 1070 {}
N 440 1100 480 1100 {}
N 440 1000 440 1100 {}
N 440 1000 520 1000 {}
N 520 1130 520 1360 {}
N 780 1100 780 1130 {}
N 520 1000 780 1000 {}
N 780 1000 780 1070 {}
N 780 1130 780 1360 {}
N 820 1100 860 1100 {}
N 780 1000 900 1000 {}
N 900 1000 960 1000 {}
N 1800 780 1800 850 {}
N 1800 910 1800 990 {}
N 1800 990 1800 1070 {}
N 1800 1130 1800 1360 {}
N 1800 990 1880 990 {}
N 1880 990 1960 990 {}
N 1880 1050 1880 1360 {}
N 2400 780 2400 850 {}
N 2400 1270 2400 1360 {}
N 2400 910 2400 940 {}
N 2400 940 2400 970 {}
N 2300 940 2400 940 {}
N 2400 940 2600 940 {}
N 2600 1000 2660 1000 {}
N 2400 1030 2400 1060 {}
N 2400 1060 2400 1090 {}
N 2300 1060 2400 1060 {}
N 2400 1060 2600 1060 {}
N 2600 1120 2660 1120 {}
N 2400 1150 2400 1180 {}
N 2400 1180 2400 1210 {}
N 2300 1180 2400 1180 {}
N 2400 1180 2600 1180 {}
N 2600 1240 2660 1240 {}
N 2660 1000 2660 1120 {}
N 2660 1120 2660 1240 {}
N 2660 1240 2660 1360 {}
N 0 780 180 780 {}
N 180 780 520 780 {}
N 520 780 1300 780 {}
N 1300 780 1800 780 {}
N 1800 780 2400 780 {}
N 2400 780 2740 780 {}
N 0 1360 60 1360 {}
N 60 1360 180 1360 {}
N 180 1360 340 1360 {}
N 340 1360 520 1360 {}
N 520 1360 780 1360 {}
N 780 1360 1300 1360 {}
N 1300 1360 1380 1360 {}
N 1380 1360 1800 1360 {}
N 1800 1360 1880 1360 {}
N 1880 1360 2400 1360 {}
N 2400 1360 2660 1360 {}
N 2660 1360 2740 1360 {}
N 1120 1260 1160 1260 {}
N 1180 -60 1180 -30 {}
T {Varactor bias regulator} 1200 1420 0 0 0.3 0.3 {}
T {one unit of M3, 10 uA into the reference} 1120 1535 0 0 0.2 0.2 {}
T {two diodes near weak inversion: 0.60 V, about 4 % lower at ff and -40 C and level at ss and 125 C, as the varactors' flattest bias} 1000 1665 0 0 0.2 0.2 {}
T {matches Md2, 10 uA tail} 1480 2060 0 0 0.2 0.2 {}
T {long pair for a low offset} 1590 1900 0 0 0.2 0.2 {}
T {mirror load} 1620 1600 0 0 0.2 0.2 {}
T {pass device, wide enough to carry the bleed with 70 mV of headroom at 1.14 V} 1980 1500 0 0 0.2 0.2 {}
T {0.94 pF Miller capacitor splits the two poles} 1700 1800 0 0 0.2 0.2 {}
T {10 kOhm moves the right-half-plane zero out} 1700 1910 0 0 0.2 0.2 {}
T {1.76 times the reference: 1.05 V at typical, 135 kOhm, 8 uA} 2040 1975 0 0 0.2 0.2 {}
T {10 pF takes the charge that the varactor gates return while the ring starts} 2070 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 1500 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1280 2140 0 0 {name=l51 lab=vss}
N 1280 1500 1320 1500 {}
N 1320 1500 1580 1500 {}
N 1580 1500 1720 1500 {}
N 1720 1500 1960 1500 {}
N 1280 2140 1320 2140 {}
N 1320 2140 1650 2140 {}
N 1650 2140 1960 2140 {}
N 1960 2140 2040 2140 {}
N 2040 2140 2120 2140 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1560 0 0 {name=M22 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1560 0 0 {name=l52 lab=pb}
C {lab_pin.sym} 1320 1560 0 1 {name=l53 lab=vdd}
N 1320 1530 1320 1500 {}
N 1320 1590 1320 1600 {}
N 1320 1600 1320 1620 {}
N 1320 1620 1320 1650 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1680 0 0 {name=M23 l=1.3u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1680 0 1 {name=l54 lab=vss}
N 1280 1680 1280 1620 {}
N 1280 1620 1320 1620 {}
N 1320 1710 1320 1740 {}
N 1320 1740 1320 1760 {}
N 1320 1760 1320 1770 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1800 0 0 {name=M24 l=1.3u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1800 0 1 {name=l55 lab=vss}
N 1280 1800 1280 1740 {}
N 1280 1740 1320 1740 {}
N 1320 1830 1320 2140 {}
C {lab_wire.sym} 1400 1600 0 0 {name=l56 lab=vref}
N 1320 1600 1800 1600 {}
N 1800 1600 1800 1880 {}
N 1800 1880 1760 1880 {}
C {lab_wire.sym} 1400 1760 0 0 {name=l57 lab=vm}
N 1320 1760 1460 1760 {}
N 1460 1760 1460 2040 {}
N 1460 2040 1610 2040 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1630 2040 0 0 {name=M25 l=1.3u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1650 2040 0 1 {name=l58 lab=vss}
N 1650 2070 1650 2140 {}
N 1650 2010 1650 1960 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1880 0 0 {name=M26 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1880 0 1 {name=l59 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1880 0 1 {name=M27 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1880 0 0 {name=l60 lab=vss}
N 1580 1910 1580 1960 {}
N 1580 1960 1650 1960 {}
N 1650 1960 1720 1960 {}
N 1720 1960 1720 1910 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1660 0 1 {name=M28 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1660 0 0 {name=l61 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1660 0 0 {name=M29 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1660 0 1 {name=l62 lab=vdd}
N 1580 1630 1580 1500 {}
N 1720 1630 1720 1500 {}
N 1620 1660 1650 1660 {}
N 1650 1660 1680 1660 {}
N 1650 1660 1650 1740 {}
N 1650 1740 1580 1740 {}
N 1580 1690 1580 1740 {}
N 1580 1740 1580 1850 {}
C {lab_wire.sym} 1720 1780 0 0 {name=l63 lab=vreg_g}
N 1720 1690 1720 1760 {}
N 1720 1760 1720 1850 {}
N 1720 1760 1880 1760 {}
N 1880 1760 1880 1560 {}
N 1880 1560 1920 1560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 1560 0 0 {name=M30 l=0.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 1560 0 1 {name=l64 lab=vdd}
N 1960 1530 1960 1500 {}
N 1960 1590 1960 1640 {}
N 1960 1640 1960 1950 {}
N 1960 1950 1960 1960 {}
N 1880 1760 1880 1800 {}
C {sg13g2_pr/cap_cmim.sym} 1880 1830 0 0 {name=C10 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 1880 1860 1880 1890 {}
C {sg13g2_pr/rppd.sym} 1880 1920 0 0 {name=R11 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1880 1950 1960 1950 {}
C {sg13g2_pr/rppd.sym} 1960 1990 0 0 {name=R7 w=0.5e-6 l=113.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1960 2020 1960 2040 {}
N 1960 2040 1960 2060 {}
C {sg13g2_pr/rppd.sym} 1960 2090 0 0 {name=R8 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1960 2120 1960 2140 {}
C {lab_wire.sym} 1990 2040 0 0 {name=l65 lab=vfb}
N 1960 2040 2020 2040 {}
N 2020 2040 2020 2170 {}
N 2020 2170 1500 2170 {}
N 1500 2170 1500 1880 {}
N 1500 1880 1540 1880 {}
N 1960 1640 2040 1640 {}
N 2040 1640 2040 1670 {}
C {sg13g2_pr/cap_cmim.sym} 2040 1700 0 0 {name=C5 model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
N 2040 1730 2040 2140 {}
N 2040 1640 2100 1640 {}
C {lab_pin.sym} 2100 1640 0 1 {name=l32 lab=vvar}
N 2100 1640 2120 1640 {}
N 2120 1640 2120 1850 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1880 0 0 {name=M40 l=1.3u w=10u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1880 0 0 {name=l85 lab=vm}
C {lab_pin.sym} 2120 1880 0 1 {name=l86 lab=vss}
N 2120 1910 2120 2140 {}
T {bleed, six units of M24, 60 uA, so the regulator can also pull vvar down} 2130 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1700 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 1670 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1730 1700 0 0 {name=l67 lab=en}
C {lab_pin.sym} 1770 1700 0 1 {name=l68 lab=vdd}
N 1770 1730 1770 1760 {}
T {holds the pass device off when en is low} 1780 1715 0 0 0.2 0.2 {}
T {Pump reference} 2300 1420 0 0 0.3 0.3 {}
T {matches Md2, 10 uA tail} 2120 2060 0 0 0.2 0.2 {}
T {long pair for a low offset} 2330 1900 0 0 0.2 0.2 {}
T {mirror load} 2360 1600 0 0 0.2 0.2 {}
T {three units of M3, 25 uA through R12} 2720 1515 0 0 0.2 0.2 {}
T {twice M36, 50 uA to the pump} 2380 1515 0 1 0.2 0.2 {}
T {24 kOhm of the filter's resistor type, so the pump current times R1 holds over corners} 2720 1975 0 0 0.2 0.2 {}
T {turns the pump reference off when en is low} 2620 1720 0 0 0.2 0.2 {}
C {lab_pin.sym} 2280 1500 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 2280 2140 0 0 {name=l70 lab=vss}
N 2280 1500 2320 1500 {}
N 2320 1500 2460 1500 {}
N 2460 1500 2580 1500 {}
N 2580 1500 2700 1500 {}
N 2280 2140 2350 2140 {}
N 2350 2140 2700 2140 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2330 2040 0 0 {name=M31 l=1.3u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2310 2040 0 0 {name=l71 lab=vm}
C {lab_pin.sym} 2350 2040 0 1 {name=l72 lab=vss}
N 2350 2070 2350 2140 {}
N 2350 2010 2350 1960 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1880 0 0 {name=M32 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1880 0 1 {name=l73 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 1880 0 1 {name=M33 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 1880 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 2500 1880 0 1 {name=l75 lab=vref}
N 2320 1910 2320 1960 {}
N 2320 1960 2350 1960 {}
N 2350 1960 2460 1960 {}
N 2460 1960 2460 1910 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 1660 0 1 {name=M34 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1660 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 1660 0 0 {name=M35 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 1660 0 1 {name=l77 lab=vdd}
N 2320 1630 2320 1500 {}
N 2460 1630 2460 1500 {}
N 2360 1660 2390 1660 {}
N 2390 1660 2420 1660 {}
N 2390 1660 2390 1740 {}
N 2390 1740 2320 1740 {}
N 2320 1690 2320 1740 {}
N 2320 1740 2320 1850 {}
C {lab_wire.sym} 2460 1790 0 0 {name=l78 lab=gcp}
N 2460 1690 2460 1760 {}
N 2460 1760 2460 1850 {}
N 2460 1760 2520 1760 {}
N 2520 1760 2600 1760 {}
N 2600 1760 2640 1760 {}
N 2520 1760 2520 1560 {}
N 2520 1560 2540 1560 {}
N 2640 1760 2640 1560 {}
N 2640 1560 2660 1560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1560 0 0 {name=M10 l=1u w=8u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 1560 0 1 {name=l16 lab=vdd}
N 2580 1530 2580 1500 {}
N 2580 1590 2580 1620 {}
C {lab_pin.sym} 2580 1620 0 1 {name=l79 lab=iref_cp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 1700 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 1670 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 2560 1700 0 0 {name=l81 lab=en}
C {lab_pin.sym} 2600 1700 0 1 {name=l82 lab=vdd}
N 2600 1730 2600 1760 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 1560 0 0 {name=M36 l=1u w=8u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2700 1560 0 1 {name=l83 lab=vdd}
N 2700 1530 2700 1500 {}
N 2700 1590 2700 1920 {}
N 2700 1920 2700 1960 {}
C {sg13g2_pr/rppd.sym} 2700 1990 0 0 {name=R12 w=0.5e-6 l=50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2700 2020 2700 2140 {}
C {lab_wire.sym} 2730 1920 0 0 {name=l84 lab=vx}
N 2700 1920 2760 1920 {}
N 2760 1920 2760 2170 {}
N 2760 2170 2260 2170 {}
N 2260 2170 2260 1880 {}
N 2260 1880 2280 1880 {}
