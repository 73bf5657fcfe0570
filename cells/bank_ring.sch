v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 1300 20 0 1 {name=p1 lab=a0}
C {iopin.sym} 1300 480 0 1 {name=p2 lab=b0}
C {iopin.sym} 1300 660 0 1 {name=p3 lab=a1}
C {iopin.sym} 1300 1120 0 1 {name=p4 lab=b1}
C {iopin.sym} 1300 1300 0 1 {name=p5 lab=a2}
C {iopin.sym} 1300 1760 0 1 {name=p6 lab=b2}
C {iopin.sym} 1300 1940 0 1 {name=p7 lab=a3}
C {iopin.sym} 1300 2400 0 1 {name=p8 lab=b3}
C {ipin.sym} 40 0 0 0 {name=p9 lab=band0}
C {ipin.sym} 40 220 0 0 {name=p10 lab=band1}
C {ipin.sym} 40 440 0 0 {name=p11 lab=band2}
C {ipin.sym} 40 660 0 0 {name=p12 lab=band3}
C {ipin.sym} 1280 3220 0 0 {name=p13 lab=vring}
C {iopin.sym} 40 -120 0 1 {name=p14 lab=vdd}
C {iopin.sym} 1280 3340 0 1 {name=p15 lab=vss}
T {Band bit drivers (a unit is on when its bit is 0)} 0 -200 0 0 0.3 0.3 {}
T {supply of the band drivers} 60 -112 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 0 0 0 {name=xinv0 VDD=vdd VSS=vss prefix=sg13g2_}
N 40 0 160 0 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 720 0 0 0 {name=xbuf0 VDD=vdd VSS=vss prefix=sg13g2_}
N 240 0 320 0 {}
N 320 0 560 0 {}
N 560 0 680 0 {}
N 560 0 560 -40 {}
C {lab_pin.sym} 560 -40 0 1 {name=l1 lab=on0}
N 760 0 840 0 {}
N 840 0 1000 0 {}
C {lab_pin.sym} 1000 0 0 1 {name=l3 lab=off0}
T {drives the switch gates,
high when the bit is 0} 120 40 0 0 0.2 0.2 {}
T {drives the switch bias,
high when off so the
junctions stay reversed} 640 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 220 0 0 {name=xinv1 VDD=vdd VSS=vss prefix=sg13g2_}
N 40 220 160 220 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 720 220 0 0 {name=xbuf1 VDD=vdd VSS=vss prefix=sg13g2_}
N 240 220 320 220 {}
N 320 220 560 220 {}
N 560 220 680 220 {}
N 560 220 560 180 {}
C {lab_pin.sym} 560 180 0 1 {name=l5 lab=on1}
N 760 220 840 220 {}
N 840 220 1000 220 {}
C {lab_pin.sym} 1000 220 0 1 {name=l7 lab=off1}
T {as xinv0} 120 260 0 0 0.2 0.2 {}
T {as xbuf0} 640 260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 440 0 0 {name=xinv2 VDD=vdd VSS=vss prefix=sg13g2_}
N 40 440 160 440 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 720 440 0 0 {name=xbuf2 VDD=vdd VSS=vss prefix=sg13g2_}
N 240 440 320 440 {}
N 320 440 560 440 {}
N 560 440 680 440 {}
N 560 440 560 400 {}
C {lab_pin.sym} 560 400 0 1 {name=l9 lab=on2}
N 760 440 840 440 {}
N 840 440 1000 440 {}
C {lab_pin.sym} 1000 440 0 1 {name=l11 lab=off2}
T {as xinv0} 120 480 0 0 0.2 0.2 {}
T {as xbuf0} 640 480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 660 0 0 {name=xinv3 VDD=vdd VSS=vss prefix=sg13g2_}
N 40 660 160 660 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 720 660 0 0 {name=xbuf3 VDD=vdd VSS=vss prefix=sg13g2_}
N 240 660 320 660 {}
N 320 660 560 660 {}
N 560 660 680 660 {}
N 560 660 560 620 {}
C {lab_pin.sym} 560 620 0 1 {name=l13 lab=on3}
N 760 660 840 660 {}
N 840 660 1000 660 {}
C {lab_pin.sym} 1000 660 0 1 {name=l15 lab=off3}
T {as xinv0} 120 700 0 0 0.2 0.2 {}
T {as xbuf0} 640 700 0 0 0.2 0.2 {}
T {Bank of cell 0} 1240 -50 0 0 0.3 0.3 {}
N 1300 20 1600 20 {}
N 1600 20 2420 20 {}
N 2420 20 3240 20 {}
N 3240 20 4060 20 {}
N 1300 480 1600 480 {}
N 1600 480 2420 480 {}
N 2420 480 3240 480 {}
N 3240 480 4060 480 {}
C {sg13g2_pr/cap_cmim.sym} 1600 120 0 0 {name=CA00 model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 220 0 0 {name=MS00 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1760 200 0 0 {name=RN00 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1760 320 2 1 {name=RP00 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1600 410 0 0 {name=CB00 model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
N 1600 20 1600 90 {}
N 1600 150 1600 170 {}
N 1600 170 1600 190 {}
N 1600 170 1760 170 {}
N 1760 230 1760 260 {}
N 1760 260 1760 290 {}
N 1760 260 1800 260 {}
C {lab_pin.sym} 1800 260 0 1 {name=l17 lab=off0}
N 1600 250 1600 350 {}
N 1600 350 1600 380 {}
N 1600 350 1760 350 {}
N 1600 440 1600 480 {}
N 1560 220 1520 220 {}
C {lab_pin.sym} 1520 220 0 0 {name=l20 lab=on0}
C {lab_pin.sym} 1600 220 0 0 {name=l21 lab=vss}
T {4.08 um MIMs, 7.4 fF step across the coil} 1615 35 0 0 0.2 0.2 {}
T {scaled with the MIM,
Q above 40 when on} 1400 232 0 0 0.2 0.2 {}
T {same as CA00} 1615 450 0 0 0.2 0.2 {}
T {104 kOhm, keeps
the off switch
reverse biased; one
straight 206 um body
(drawn as ten runs) in
place of nine bends} 1890 180 0 0 0.2 0.2 {}
T {same as RN00} 1890 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2420 120 0 0 {name=CA01 model=cap_cmim w=5.45u l=5.45u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 220 0 0 {name=MS01 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2580 200 0 0 {name=RN01 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2580 320 2 1 {name=RP01 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2420 410 0 0 {name=CB01 model=cap_cmim w=5.45u l=5.45u m=1 spiceprefix=X}
N 2420 20 2420 90 {}
N 2420 150 2420 170 {}
N 2420 170 2420 190 {}
N 2420 170 2580 170 {}
N 2580 230 2580 260 {}
N 2580 260 2580 290 {}
N 2580 260 2620 260 {}
C {lab_pin.sym} 2620 260 0 1 {name=l22 lab=off1}
N 2420 250 2420 350 {}
N 2420 350 2420 380 {}
N 2420 350 2580 350 {}
N 2420 440 2420 480 {}
N 2380 220 2340 220 {}
C {lab_pin.sym} 2340 220 0 0 {name=l25 lab=on1}
C {lab_pin.sym} 2420 220 0 0 {name=l26 lab=vss}
T {sized for twice the LSB step, not twice the LSB} 2435 35 0 0 0.2 0.2 {}
T {scaled with the MIM,
Q above 40 when on} 2220 232 0 0 0.2 0.2 {}
T {same as CA01} 2435 450 0 0 0.2 0.2 {}
T {as RN00} 2710 180 0 0 0.2 0.2 {}
T {as RN00} 2710 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3240 120 0 0 {name=CA02 model=cap_cmim w=7.47u l=7.47u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 220 0 0 {name=MS02 l=0.13u w=56u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3400 200 0 0 {name=RN02 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3400 320 2 1 {name=RP02 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3240 410 0 0 {name=CB02 model=cap_cmim w=7.47u l=7.47u m=1 spiceprefix=X}
N 3240 20 3240 90 {}
N 3240 150 3240 170 {}
N 3240 170 3240 190 {}
N 3240 170 3400 170 {}
N 3400 230 3400 260 {}
N 3400 260 3400 290 {}
N 3400 260 3440 260 {}
C {lab_pin.sym} 3440 260 0 1 {name=l27 lab=off2}
N 3240 250 3240 350 {}
N 3240 350 3240 380 {}
N 3240 350 3400 350 {}
N 3240 440 3240 480 {}
N 3200 220 3160 220 {}
C {lab_pin.sym} 3160 220 0 0 {name=l30 lab=on2}
C {lab_pin.sym} 3240 220 0 0 {name=l31 lab=vss}
T {four LSB steps} 3255 35 0 0 0.2 0.2 {}
T {scaled with the MIM,
Q above 40 when on} 3040 232 0 0 0.2 0.2 {}
T {same as CA02} 3255 450 0 0 0.2 0.2 {}
T {as RN00} 3530 180 0 0 0.2 0.2 {}
T {as RN00} 3530 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4060 120 0 0 {name=CA03 model=cap_cmim w=10.39u l=10.39u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4040 220 0 0 {name=MS03 l=0.13u w=108u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4220 200 0 0 {name=RN03 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4220 320 2 1 {name=RP03 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 4060 410 0 0 {name=CB03 model=cap_cmim w=10.39u l=10.39u m=1 spiceprefix=X}
N 4060 20 4060 90 {}
N 4060 150 4060 170 {}
N 4060 170 4060 190 {}
N 4060 170 4220 170 {}
N 4220 230 4220 260 {}
N 4220 260 4220 290 {}
N 4220 260 4260 260 {}
C {lab_pin.sym} 4260 260 0 1 {name=l32 lab=off3}
N 4060 250 4060 350 {}
N 4060 350 4060 380 {}
N 4060 350 4220 350 {}
N 4060 440 4060 480 {}
N 4020 220 3980 220 {}
C {lab_pin.sym} 3980 220 0 0 {name=l35 lab=on3}
C {lab_pin.sym} 4060 220 0 0 {name=l36 lab=vss}
T {eight LSB steps} 4075 35 0 0 0.2 0.2 {}
T {scaled with the MIM,
Q above 40 when on} 3860 232 0 0 0.2 0.2 {}
T {same as CA03} 4075 450 0 0 0.2 0.2 {}
T {as RN00} 4350 180 0 0 0.2 0.2 {}
T {as RN00} 4350 320 0 0 0.2 0.2 {}
T {Bank of cell 1} 1240 590 0 0 0.3 0.3 {}
N 1300 660 1600 660 {}
N 1600 660 2420 660 {}
N 2420 660 3240 660 {}
N 3240 660 4060 660 {}
N 1300 1120 1600 1120 {}
N 1600 1120 2420 1120 {}
N 2420 1120 3240 1120 {}
N 3240 1120 4060 1120 {}
C {sg13g2_pr/cap_cmim.sym} 1600 760 0 0 {name=CA10 model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 860 0 0 {name=MS10 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1760 840 0 0 {name=RN10 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1760 960 2 1 {name=RP10 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1600 1050 0 0 {name=CB10 model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
N 1600 660 1600 730 {}
N 1600 790 1600 810 {}
N 1600 810 1600 830 {}
N 1600 810 1760 810 {}
N 1760 870 1760 900 {}
N 1760 900 1760 930 {}
N 1760 900 1800 900 {}
C {lab_pin.sym} 1800 900 0 1 {name=l37 lab=off0}
N 1600 890 1600 990 {}
N 1600 990 1600 1020 {}
N 1600 990 1760 990 {}
N 1600 1080 1600 1120 {}
N 1560 860 1520 860 {}
C {lab_pin.sym} 1520 860 0 0 {name=l40 lab=on0}
C {lab_pin.sym} 1600 860 0 0 {name=l41 lab=vss}
T {as CA00} 1615 675 0 0 0.2 0.2 {}
T {as MS00} 1400 872 0 0 0.2 0.2 {}
T {as CB00} 1615 1090 0 0 0.2 0.2 {}
T {as RN00} 1890 820 0 0 0.2 0.2 {}
T {as RP00} 1890 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2420 760 0 0 {name=CA11 model=cap_cmim w=5.45u l=5.45u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 860 0 0 {name=MS11 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2580 840 0 0 {name=RN11 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2580 960 2 1 {name=RP11 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2420 1050 0 0 {name=CB11 model=cap_cmim w=5.45u l=5.45u m=1 spiceprefix=X}
N 2420 660 2420 730 {}
N 2420 790 2420 810 {}
N 2420 810 2420 830 {}
N 2420 810 2580 810 {}
N 2580 870 2580 900 {}
N 2580 900 2580 930 {}
N 2580 900 2620 900 {}
C {lab_pin.sym} 2620 900 0 1 {name=l42 lab=off1}
N 2420 890 2420 990 {}
N 2420 990 2420 1020 {}
N 2420 990 2580 990 {}
N 2420 1080 2420 1120 {}
N 2380 860 2340 860 {}
C {lab_pin.sym} 2340 860 0 0 {name=l45 lab=on1}
C {lab_pin.sym} 2420 860 0 0 {name=l46 lab=vss}
T {as CA01} 2435 675 0 0 0.2 0.2 {}
T {as MS01} 2220 872 0 0 0.2 0.2 {}
T {as CB01} 2435 1090 0 0 0.2 0.2 {}
T {as RN01} 2710 820 0 0 0.2 0.2 {}
T {as RP01} 2710 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3240 760 0 0 {name=CA12 model=cap_cmim w=7.47u l=7.47u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 860 0 0 {name=MS12 l=0.13u w=56u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3400 840 0 0 {name=RN12 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3400 960 2 1 {name=RP12 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3240 1050 0 0 {name=CB12 model=cap_cmim w=7.47u l=7.47u m=1 spiceprefix=X}
N 3240 660 3240 730 {}
N 3240 790 3240 810 {}
N 3240 810 3240 830 {}
N 3240 810 3400 810 {}
N 3400 870 3400 900 {}
N 3400 900 3400 930 {}
N 3400 900 3440 900 {}
C {lab_pin.sym} 3440 900 0 1 {name=l47 lab=off2}
N 3240 890 3240 990 {}
N 3240 990 3240 1020 {}
N 3240 990 3400 990 {}
N 3240 1080 3240 1120 {}
N 3200 860 3160 860 {}
C {lab_pin.sym} 3160 860 0 0 {name=l50 lab=on2}
C {lab_pin.sym} 3240 860 0 0 {name=l51 lab=vss}
T {as CA02} 3255 675 0 0 0.2 0.2 {}
T {as MS02} 3040 872 0 0 0.2 0.2 {}
T {as CB02} 3255 1090 0 0 0.2 0.2 {}
T {as RN02} 3530 820 0 0 0.2 0.2 {}
T {as RP02} 3530 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4060 760 0 0 {name=CA13 model=cap_cmim w=10.39u l=10.39u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4040 860 0 0 {name=MS13 l=0.13u w=108u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4220 840 0 0 {name=RN13 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4220 960 2 1 {name=RP13 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 4060 1050 0 0 {name=CB13 model=cap_cmim w=10.39u l=10.39u m=1 spiceprefix=X}
N 4060 660 4060 730 {}
N 4060 790 4060 810 {}
N 4060 810 4060 830 {}
N 4060 810 4220 810 {}
N 4220 870 4220 900 {}
N 4220 900 4220 930 {}
N 4220 900 4260 900 {}
C {lab_pin.sym} 4260 900 0 1 {name=l52 lab=off3}
N 4060 890 4060 990 {}
N 4060 990 4060 1020 {}
N 4060 990 4220 990 {}
N 4060 1080 4060 1120 {}
N 4020 860 3980 860 {}
C {lab_pin.sym} 3980 860 0 0 {name=l55 lab=on3}
C {lab_pin.sym} 4060 860 0 0 {name=l56 lab=vss}
T {as CA03} 4075 675 0 0 0.2 0.2 {}
T {as MS03} 3860 872 0 0 0.2 0.2 {}
T {as CB03} 4075 1090 0 0 0.2 0.2 {}
T {as RN03} 4350 820 0 0 0.2 0.2 {}
T {as RP03} 4350 960 0 0 0.2 0.2 {}
T {Bank of cell 2} 1240 1230 0 0 0.3 0.3 {}
N 1300 1300 1600 1300 {}
N 1600 1300 2420 1300 {}
N 2420 1300 3240 1300 {}
N 3240 1300 4060 1300 {}
N 1300 1760 1600 1760 {}
N 1600 1760 2420 1760 {}
N 2420 1760 3240 1760 {}
N 3240 1760 4060 1760 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1400 0 0 {name=CA20 model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1500 0 0 {name=MS20 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1760 1480 0 0 {name=RN20 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1760 1600 2 1 {name=RP20 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1600 1690 0 0 {name=CB20 model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
N 1600 1300 1600 1370 {}
N 1600 1430 1600 1450 {}
N 1600 1450 1600 1470 {}
N 1600 1450 1760 1450 {}
N 1760 1510 1760 1540 {}
N 1760 1540 1760 1570 {}
N 1760 1540 1800 1540 {}
C {lab_pin.sym} 1800 1540 0 1 {name=l57 lab=off0}
N 1600 1530 1600 1630 {}
N 1600 1630 1600 1660 {}
N 1600 1630 1760 1630 {}
N 1600 1720 1600 1760 {}
N 1560 1500 1520 1500 {}
C {lab_pin.sym} 1520 1500 0 0 {name=l60 lab=on0}
C {lab_pin.sym} 1600 1500 0 0 {name=l61 lab=vss}
T {as CA00} 1615 1315 0 0 0.2 0.2 {}
T {as MS00} 1400 1512 0 0 0.2 0.2 {}
T {as CB00} 1615 1730 0 0 0.2 0.2 {}
T {as RN00} 1890 1460 0 0 0.2 0.2 {}
T {as RP00} 1890 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2420 1400 0 0 {name=CA21 model=cap_cmim w=5.45u l=5.45u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=MS21 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2580 1480 0 0 {name=RN21 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2580 1600 2 1 {name=RP21 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2420 1690 0 0 {name=CB21 model=cap_cmim w=5.45u l=5.45u m=1 spiceprefix=X}
N 2420 1300 2420 1370 {}
N 2420 1430 2420 1450 {}
N 2420 1450 2420 1470 {}
N 2420 1450 2580 1450 {}
N 2580 1510 2580 1540 {}
N 2580 1540 2580 1570 {}
N 2580 1540 2620 1540 {}
C {lab_pin.sym} 2620 1540 0 1 {name=l62 lab=off1}
N 2420 1530 2420 1630 {}
N 2420 1630 2420 1660 {}
N 2420 1630 2580 1630 {}
N 2420 1720 2420 1760 {}
N 2380 1500 2340 1500 {}
C {lab_pin.sym} 2340 1500 0 0 {name=l65 lab=on1}
C {lab_pin.sym} 2420 1500 0 0 {name=l66 lab=vss}
T {as CA01} 2435 1315 0 0 0.2 0.2 {}
T {as MS01} 2220 1512 0 0 0.2 0.2 {}
T {as CB01} 2435 1730 0 0 0.2 0.2 {}
T {as RN01} 2710 1460 0 0 0.2 0.2 {}
T {as RP01} 2710 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3240 1400 0 0 {name=CA22 model=cap_cmim w=7.47u l=7.47u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 1500 0 0 {name=MS22 l=0.13u w=56u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3400 1480 0 0 {name=RN22 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3400 1600 2 1 {name=RP22 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3240 1690 0 0 {name=CB22 model=cap_cmim w=7.47u l=7.47u m=1 spiceprefix=X}
N 3240 1300 3240 1370 {}
N 3240 1430 3240 1450 {}
N 3240 1450 3240 1470 {}
N 3240 1450 3400 1450 {}
N 3400 1510 3400 1540 {}
N 3400 1540 3400 1570 {}
N 3400 1540 3440 1540 {}
C {lab_pin.sym} 3440 1540 0 1 {name=l67 lab=off2}
N 3240 1530 3240 1630 {}
N 3240 1630 3240 1660 {}
N 3240 1630 3400 1630 {}
N 3240 1720 3240 1760 {}
N 3200 1500 3160 1500 {}
C {lab_pin.sym} 3160 1500 0 0 {name=l70 lab=on2}
C {lab_pin.sym} 3240 1500 0 0 {name=l71 lab=vss}
T {as CA02} 3255 1315 0 0 0.2 0.2 {}
T {as MS02} 3040 1512 0 0 0.2 0.2 {}
T {as CB02} 3255 1730 0 0 0.2 0.2 {}
T {as RN02} 3530 1460 0 0 0.2 0.2 {}
T {as RP02} 3530 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4060 1400 0 0 {name=CA23 model=cap_cmim w=10.39u l=10.39u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4040 1500 0 0 {name=MS23 l=0.13u w=108u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4220 1480 0 0 {name=RN23 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4220 1600 2 1 {name=RP23 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 4060 1690 0 0 {name=CB23 model=cap_cmim w=10.39u l=10.39u m=1 spiceprefix=X}
N 4060 1300 4060 1370 {}
N 4060 1430 4060 1450 {}
N 4060 1450 4060 1470 {}
N 4060 1450 4220 1450 {}
N 4220 1510 4220 1540 {}
N 4220 1540 4220 1570 {}
N 4220 1540 4260 1540 {}
C {lab_pin.sym} 4260 1540 0 1 {name=l72 lab=off3}
N 4060 1530 4060 1630 {}
N 4060 1630 4060 1660 {}
N 4060 1630 4220 1630 {}
N 4060 1720 4060 1760 {}
N 4020 1500 3980 1500 {}
C {lab_pin.sym} 3980 1500 0 0 {name=l75 lab=on3}
C {lab_pin.sym} 4060 1500 0 0 {name=l76 lab=vss}
T {as CA03} 4075 1315 0 0 0.2 0.2 {}
T {as MS03} 3860 1512 0 0 0.2 0.2 {}
T {as CB03} 4075 1730 0 0 0.2 0.2 {}
T {as RN03} 4350 1460 0 0 0.2 0.2 {}
T {as RP03} 4350 1600 0 0 0.2 0.2 {}
T {Bank of cell 3} 1240 1870 0 0 0.3 0.3 {}
N 1300 1940 1600 1940 {}
N 1600 1940 2420 1940 {}
N 2420 1940 3240 1940 {}
N 3240 1940 4060 1940 {}
N 1300 2400 1600 2400 {}
N 1600 2400 2420 2400 {}
N 2420 2400 3240 2400 {}
N 3240 2400 4060 2400 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2040 0 0 {name=CA30 model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 2140 0 0 {name=MS30 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1760 2120 0 0 {name=RN30 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1760 2240 2 1 {name=RP30 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1600 2330 0 0 {name=CB30 model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
N 1600 1940 1600 2010 {}
N 1600 2070 1600 2090 {}
N 1600 2090 1600 2110 {}
N 1600 2090 1760 2090 {}
N 1760 2150 1760 2180 {}
N 1760 2180 1760 2210 {}
N 1760 2180 1800 2180 {}
C {lab_pin.sym} 1800 2180 0 1 {name=l77 lab=off0}
N 1600 2170 1600 2270 {}
N 1600 2270 1600 2300 {}
N 1600 2270 1760 2270 {}
N 1600 2360 1600 2400 {}
N 1560 2140 1520 2140 {}
C {lab_pin.sym} 1520 2140 0 0 {name=l80 lab=on0}
C {lab_pin.sym} 1600 2140 0 0 {name=l81 lab=vss}
T {as CA00} 1615 1955 0 0 0.2 0.2 {}
T {as MS00} 1400 2152 0 0 0.2 0.2 {}
T {as CB00} 1615 2370 0 0 0.2 0.2 {}
T {as RN00} 1890 2100 0 0 0.2 0.2 {}
T {as RP00} 1890 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2420 2040 0 0 {name=CA31 model=cap_cmim w=5.45u l=5.45u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2140 0 0 {name=MS31 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2580 2120 0 0 {name=RN31 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2580 2240 2 1 {name=RP31 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2420 2330 0 0 {name=CB31 model=cap_cmim w=5.45u l=5.45u m=1 spiceprefix=X}
N 2420 1940 2420 2010 {}
N 2420 2070 2420 2090 {}
N 2420 2090 2420 2110 {}
N 2420 2090 2580 2090 {}
N 2580 2150 2580 2180 {}
N 2580 2180 2580 2210 {}
N 2580 2180 2620 2180 {}
C {lab_pin.sym} 2620 2180 0 1 {name=l82 lab=off1}
N 2420 2170 2420 2270 {}
N 2420 2270 2420 2300 {}
N 2420 2270 2580 2270 {}
N 2420 2360 2420 2400 {}
N 2380 2140 2340 2140 {}
C {lab_pin.sym} 2340 2140 0 0 {name=l85 lab=on1}
C {lab_pin.sym} 2420 2140 0 0 {name=l86 lab=vss}
T {as CA01} 2435 1955 0 0 0.2 0.2 {}
T {as MS01} 2220 2152 0 0 0.2 0.2 {}
T {as CB01} 2435 2370 0 0 0.2 0.2 {}
T {as RN01} 2710 2100 0 0 0.2 0.2 {}
T {as RP01} 2710 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3240 2040 0 0 {name=CA32 model=cap_cmim w=7.47u l=7.47u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 2140 0 0 {name=MS32 l=0.13u w=56u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3400 2120 0 0 {name=RN32 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3400 2240 2 1 {name=RP32 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3240 2330 0 0 {name=CB32 model=cap_cmim w=7.47u l=7.47u m=1 spiceprefix=X}
N 3240 1940 3240 2010 {}
N 3240 2070 3240 2090 {}
N 3240 2090 3240 2110 {}
N 3240 2090 3400 2090 {}
N 3400 2150 3400 2180 {}
N 3400 2180 3400 2210 {}
N 3400 2180 3440 2180 {}
C {lab_pin.sym} 3440 2180 0 1 {name=l87 lab=off2}
N 3240 2170 3240 2270 {}
N 3240 2270 3240 2300 {}
N 3240 2270 3400 2270 {}
N 3240 2360 3240 2400 {}
N 3200 2140 3160 2140 {}
C {lab_pin.sym} 3160 2140 0 0 {name=l90 lab=on2}
C {lab_pin.sym} 3240 2140 0 0 {name=l91 lab=vss}
T {as CA02} 3255 1955 0 0 0.2 0.2 {}
T {as MS02} 3040 2152 0 0 0.2 0.2 {}
T {as CB02} 3255 2370 0 0 0.2 0.2 {}
T {as RN02} 3530 2100 0 0 0.2 0.2 {}
T {as RP02} 3530 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4060 2040 0 0 {name=CA33 model=cap_cmim w=10.39u l=10.39u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4040 2140 0 0 {name=MS33 l=0.13u w=108u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4220 2120 0 0 {name=RN33 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4220 2240 2 1 {name=RP33 w=0.5e-6 l=206e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 4060 2330 0 0 {name=CB33 model=cap_cmim w=10.39u l=10.39u m=1 spiceprefix=X}
N 4060 1940 4060 2010 {}
N 4060 2070 4060 2090 {}
N 4060 2090 4060 2110 {}
N 4060 2090 4220 2090 {}
N 4220 2150 4220 2180 {}
N 4220 2180 4220 2210 {}
N 4220 2180 4260 2180 {}
C {lab_pin.sym} 4260 2180 0 1 {name=l92 lab=off3}
N 4060 2170 4060 2270 {}
N 4060 2270 4060 2300 {}
N 4060 2270 4220 2270 {}
N 4060 2360 4060 2400 {}
N 4020 2140 3980 2140 {}
C {lab_pin.sym} 3980 2140 0 0 {name=l95 lab=on3}
C {lab_pin.sym} 4060 2140 0 0 {name=l96 lab=vss}
T {as CA03} 4075 1955 0 0 0.2 0.2 {}
T {as MS03} 3860 2152 0 0 0.2 0.2 {}
T {as CB03} 4075 2370 0 0 0.2 0.2 {}
T {as RN03} 4350 2100 0 0 0.2 0.2 {}
T {as RP03} 4350 2240 0 0 0.2 0.2 {}
T {Coupling ring, gate side toward the next tank} 1200 2700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1430 3020 3 0 {name=CR3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1540 3080 0 0 {name=RR3 w=0.5e-6 l=82e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1790 3020 3 0 {name=RG3 w=7.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 3020 0 0 {name=MR3 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 3020 1540 3020 {}
N 1540 3020 1540 3050 {}
N 1540 3020 1700 3020 {}
N 1700 3020 1760 3020 {}
N 1540 3110 1540 3220 {}
N 1820 3020 1860 3020 {}
C {lab_pin.sym} 1900 3020 0 0 {name=l98 lab=vss}
N 1900 2990 1900 2960 {}
N 1900 2960 2020 2960 {}
N 2020 2960 2020 3020 {}
N 1900 3050 1900 3080 {}
N 1900 3080 2020 3080 {}
N 2020 3080 2020 3020 {}
N 2020 3020 2080 3020 {}
N 2080 3020 2160 3020 {}
N 2080 3020 2080 3060 {}
C {lab_pin.sym} 2080 3060 0 1 {name=l99 lab=a3}
T {as CR0} 1380 2905 0 0 0.2 0.2 {}
T {as MR0} 1860 3095 0 0 0.2 0.2 {}
T {as RR0} 1555 3130 0 0 0.2 0.2 {}
T {as RG0} 1730 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2190 3020 3 0 {name=CR2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2300 3080 0 0 {name=RR2 w=0.5e-6 l=82e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2550 3020 3 0 {name=RG2 w=7.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 3020 0 0 {name=MR2 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2220 3020 2300 3020 {}
N 2300 3020 2300 3050 {}
N 2300 3020 2460 3020 {}
N 2460 3020 2520 3020 {}
N 2300 3110 2300 3220 {}
N 2580 3020 2620 3020 {}
C {lab_pin.sym} 2660 3020 0 0 {name=l101 lab=vss}
N 2660 2990 2660 2960 {}
N 2660 2960 2780 2960 {}
N 2780 2960 2780 3020 {}
N 2660 3050 2660 3080 {}
N 2660 3080 2780 3080 {}
N 2780 3080 2780 3020 {}
N 2780 3020 2840 3020 {}
N 2840 3020 2920 3020 {}
N 2840 3020 2840 3060 {}
C {lab_pin.sym} 2840 3060 0 1 {name=l102 lab=a2}
T {as CR0} 2140 2905 0 0 0.2 0.2 {}
T {as MR0} 2620 3095 0 0 0.2 0.2 {}
T {as RR0} 2315 3130 0 0 0.2 0.2 {}
T {as RG0} 2490 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2950 3020 3 0 {name=CR1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3060 3080 0 0 {name=RR1 w=0.5e-6 l=82e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3310 3020 3 0 {name=RG1 w=7.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 3020 0 0 {name=MR1 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2980 3020 3060 3020 {}
N 3060 3020 3060 3050 {}
N 3060 3020 3220 3020 {}
N 3220 3020 3280 3020 {}
N 3060 3110 3060 3220 {}
N 3340 3020 3380 3020 {}
C {lab_pin.sym} 3420 3020 0 0 {name=l104 lab=vss}
N 3420 2990 3420 2960 {}
N 3420 2960 3540 2960 {}
N 3540 2960 3540 3020 {}
N 3420 3050 3420 3080 {}
N 3420 3080 3540 3080 {}
N 3540 3080 3540 3020 {}
N 3540 3020 3600 3020 {}
N 3600 3020 3680 3020 {}
N 3600 3020 3600 3060 {}
C {lab_pin.sym} 3600 3060 0 1 {name=l105 lab=a1}
T {as CR0} 2900 2905 0 0 0.2 0.2 {}
T {as MR0} 3380 3095 0 0 0.2 0.2 {}
T {as RR0} 3075 3130 0 0 0.2 0.2 {}
T {as RG0} 3250 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3710 3020 3 0 {name=CR0 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3820 3080 0 0 {name=RR0 w=0.5e-6 l=82e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4070 3020 3 0 {name=RG0 w=7.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 3020 0 0 {name=MR0 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3740 3020 3820 3020 {}
N 3820 3020 3820 3050 {}
N 3820 3020 3980 3020 {}
N 3980 3020 4040 3020 {}
N 3820 3110 3820 3220 {}
N 4100 3020 4140 3020 {}
C {lab_pin.sym} 4180 3020 0 0 {name=l107 lab=vss}
N 4180 2990 4180 2960 {}
N 4180 2960 4300 2960 {}
N 4300 2960 4300 3020 {}
N 4180 3050 4180 3080 {}
N 4180 3080 4300 3080 {}
N 4300 3080 4300 3020 {}
T {150 fF coupling} 3660 2905 0 0 0.2 0.2 {}
T {about 30 fF, couples
5 percent of the tank} 4140 3095 0 0 0.2 0.2 {}
T {42 kOhm bias
from vring; one
straight 82 um body
(drawn as four runs)
in place of three bends} 3835 3130 0 0 0.2 0.2 {}
T {27 Ohm, the gate
resistance that the
kit RF model adds} 4010 2850 0 0 0.2 0.2 {}
N 4300 3020 4380 3020 {}
N 4380 3020 4380 2800 {}
N 4380 2800 1320 2800 {}
N 1320 2800 1320 2910 {}
N 1320 2910 1320 3020 {}
N 1320 3020 1400 3020 {}
N 1320 2910 1280 2910 {}
C {lab_pin.sym} 1280 2910 0 0 {name=l108 lab=a0}
N 1280 3220 1540 3220 {}
N 1540 3220 2300 3220 {}
N 2300 3220 3060 3220 {}
N 3060 3220 3820 3220 {}
T {Common-mode damper, quiet unless the four tanks move together} 4680 2780 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 4740 3000 0 0 {name=CDA0 model=cap_cmim w=6.73u l=6.73u m=1 spiceprefix=X}
N 4740 2970 4740 2880 {}
C {lab_pin.sym} 4740 2880 0 1 {name=l109 lab=a0}
N 4740 3030 4740 3080 {}
C {sg13g2_pr/cap_cmim.sym} 4940 3000 0 0 {name=CDA1 model=cap_cmim w=6.73u l=6.73u m=1 spiceprefix=X}
N 4940 2970 4940 2880 {}
C {lab_pin.sym} 4940 2880 0 1 {name=l110 lab=a1}
N 4940 3030 4940 3080 {}
C {sg13g2_pr/cap_cmim.sym} 5140 3000 0 0 {name=CDA2 model=cap_cmim w=6.73u l=6.73u m=1 spiceprefix=X}
N 5140 2970 5140 2880 {}
C {lab_pin.sym} 5140 2880 0 1 {name=l111 lab=a2}
N 5140 3030 5140 3080 {}
C {sg13g2_pr/cap_cmim.sym} 5340 3000 0 0 {name=CDA3 model=cap_cmim w=6.73u l=6.73u m=1 spiceprefix=X}
N 5340 2970 5340 2880 {}
C {lab_pin.sym} 5340 2880 0 1 {name=l112 lab=a3}
N 5340 3030 5340 3080 {}
C {sg13g2_pr/rppd.sym} 5540 3110 0 0 {name=RDA w=4e-6 l=1.13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 4740 3080 4940 3080 {}
N 4940 3080 5140 3080 {}
N 5140 3080 5340 3080 {}
N 5340 3080 5440 3080 {}
N 5440 3080 5540 3080 {}
C {lab_wire.sym} 5440 3080 0 0 {name=l113 lab=ma}
C {lab_pin.sym} 5540 3140 0 1 {name=l114 lab=vss}
T {68 fF, end A load
in the wanted modes} 4755 2920 0 0 0.2 0.2 {}
T {as CDA0} 4955 2920 0 0 0.2 0.2 {}
T {as CDA0} 5155 2920 0 0 0.2 0.2 {}
T {as CDA0} 5355 2920 0 0 0.2 0.2 {}
T {91 Ohm, most loss
at 6.4 GHz with
four 68 fF units} 5555 3155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6040 3000 0 0 {name=CDB0 model=cap_cmim w=8.45u l=8.45u m=1 spiceprefix=X}
N 6040 2970 6040 2880 {}
C {lab_pin.sym} 6040 2880 0 1 {name=l116 lab=b0}
N 6040 3030 6040 3080 {}
C {sg13g2_pr/cap_cmim.sym} 6240 3000 0 0 {name=CDB1 model=cap_cmim w=8.45u l=8.45u m=1 spiceprefix=X}
N 6240 2970 6240 2880 {}
C {lab_pin.sym} 6240 2880 0 1 {name=l117 lab=b1}
N 6240 3030 6240 3080 {}
C {sg13g2_pr/cap_cmim.sym} 6440 3000 0 0 {name=CDB2 model=cap_cmim w=8.45u l=8.45u m=1 spiceprefix=X}
N 6440 2970 6440 2880 {}
C {lab_pin.sym} 6440 2880 0 1 {name=l118 lab=b2}
N 6440 3030 6440 3080 {}
C {sg13g2_pr/cap_cmim.sym} 6640 3000 0 0 {name=CDB3 model=cap_cmim w=8.45u l=8.45u m=1 spiceprefix=X}
N 6640 2970 6640 2880 {}
C {lab_pin.sym} 6640 2880 0 1 {name=l119 lab=b3}
N 6640 3030 6640 3080 {}
C {sg13g2_pr/rppd.sym} 6840 3110 0 0 {name=RDB w=4e-6 l=0.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 6040 3080 6240 3080 {}
N 6240 3080 6440 3080 {}
N 6440 3080 6640 3080 {}
N 6640 3080 6740 3080 {}
N 6740 3080 6840 3080 {}
C {lab_wire.sym} 6740 3080 0 0 {name=l120 lab=mb}
C {lab_pin.sym} 6840 3140 0 1 {name=l121 lab=vss}
T {107 fF, end B load, 39 fF
above end A for the taps
and the ring on end A} 6055 2910 0 0 0.2 0.2 {}
T {as CDB0} 6255 2920 0 0 0.2 0.2 {}
T {as CDB0} 6455 2920 0 0 0.2 0.2 {}
T {as CDB0} 6655 2920 0 0 0.2 0.2 {}
T {58 Ohm, the
same for end B} 6855 3155 0 0 0.2 0.2 {}
