v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock coupling and bias} 0 -40 0 0 0.3 0.3 {}
T {Master latch} 1160 -40 0 0 0.3 0.3 {}
T {Slave latch} 2460 -40 0 0 0.3 0.3 {}
T {cw_ capacitors model the wire loads} 0 720 0 0 0.2 0.2 {}
C {ipin.sym} 0 80 0 0 {name=p1 lab=ckp}
C {ipin.sym} 0 120 0 0 {name=p2 lab=ckn}
C {opin.sym} 1720 140 0 0 {name=p3 lab=ip}
C {opin.sym} 1980 150 0 0 {name=p4 lab=in}
C {opin.sym} 3020 170 0 0 {name=p5 lab=qp}
C {opin.sym} 3280 180 0 0 {name=p6 lab=qn}
C {ipin.sym} 140 410 0 0 {name=p7 lab=iref}
C {iopin.sym} 0 620 0 0 {name=p8 lab=vdd}
C {iopin.sym} 0 660 0 0 {name=p9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 760 200 0 0 {name=C1 model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
T {150 fF, 4x the clock gates} 780 180 0 0 0.2 0.2 {}
N 0 80 760 80 {lab=ckp}
N 760 80 760 170 {lab=ckp}
C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=C2 model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
T {as C1} 420 180 0 0 0.2 0.2 {}
N 0 120 500 120 {lab=ckn}
N 500 120 500 170 {lab=ckn}
C {sg13g2_pr/rppd.sym} 760 380 0 0 {name=R1 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 k, corner 100 MHz with C1} 780 340 0 0 0.2 0.2 {}
N 760 230 760 290 {lab=ckpg}
N 760 290 760 350 {lab=ckpg}
N 760 290 840 290 {lab=ckpg}
C {lab_pin.sym} 840 290 0 1 {name=l1 lab=ckpg}
C {sg13g2_pr/rppd.sym} 500 380 0 0 {name=R2 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R1} 420 340 0 0 0.2 0.2 {}
N 500 230 500 290 {lab=ckng}
N 500 290 500 350 {lab=ckng}
N 500 290 580 290 {lab=ckng}
C {lab_pin.sym} 580 290 0 1 {name=l2 lab=ckng}
C {capa.sym} 880 260 0 0 {name=cw_ckpg value=3f}
C {lab_pin.sym} 880 290 0 0 {name=l3 lab=vss}
N 840 290 840 230 {lab=ckpg}
N 840 230 880 230 {lab=ckpg}
C {capa.sym} 620 260 0 0 {name=cw_ckng value=3f}
C {lab_pin.sym} 620 290 0 0 {name=l4 lab=vss}
N 580 290 580 230 {lab=ckng}
N 580 230 620 230 {lab=ckng}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 460 0 0 {name=M1 l=0.13u w=0.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode, 50 uA in (25 uA on the second stage)} 60 545 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 460 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 260 490 0 0 {name=l6 lab=vss}
N 260 430 260 410 {lab=iref}
N 220 460 200 460 {lab=iref}
N 200 460 200 410 {lab=iref}
N 140 410 200 410 {lab=iref}
N 200 410 260 410 {lab=iref}
C {sg13g2_pr/cap_cmim.sym} 340 460 0 0 {name=C3 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {54 fF bypass on the bias} 320 505 0 0 0.2 0.2 {}
N 260 410 340 410 {lab=iref}
N 340 410 340 430 {lab=iref}
C {lab_pin.sym} 340 490 0 0 {name=l7 lab=vss}
C {capa.sym} 420 460 0 0 {name=cw_iref value=2f}
C {lab_pin.sym} 420 490 0 0 {name=l8 lab=vss}
N 340 410 420 410 {lab=iref}
N 420 410 420 430 {lab=iref}
N 420 410 500 410 {lab=iref}
N 500 410 760 410 {lab=iref}
C {sg13g2_pr/rppd.sym} 1200 100 0 0 {name=R5 w=2e-6 l=3.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1880 100 0 0 {name=R6 w=2e-6 l=3.727e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 70 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1880 70 0 0 {name=l10 lab=vdd}
T {load 500 ohm, 0.65 V swing at 1.3 mA} 1220 80 0 0 0.2 0.2 {}
T {1 % longer than R5 so a noiseless run leaves the balanced point} 1900 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 300 0 0 {name=M7 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 300 0 1 {name=M6 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {track pair, follows within} 1000 320
T {half a clock at 8.2 GHz} 1000 340 0 0 0.2 0.2 {}
T {as M6} 1400 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=M9 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 300 0 1 {name=M8 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch pair, hold gain above 1} 1520 320
T {at half current at ss and 125 C} 1520 340 0 0 0.2 0.2 {}
T {as M8} 1920 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 300 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1360 300 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 1720 300 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 1880 300 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1160 300 0 0 {name=l15 lab=qp}
C {lab_pin.sym} 1400 300 0 1 {name=l16 lab=qn}
C {lab_pin.sym} 1680 300 0 0 {name=l17 lab=in}
C {lab_pin.sym} 1920 300 0 1 {name=l18 lab=ip}
N 1200 130 1200 160 {lab=ip}
N 1200 160 1200 200 {lab=ip}
N 1200 200 1200 270 {lab=ip}
N 1200 200 1720 200 {lab=ip}
N 1720 200 1720 270 {lab=ip}
N 1720 200 1720 140 {lab=ip}
N 1880 130 1880 150 {lab=in}
N 1880 150 1880 220 {lab=in}
N 1880 220 1880 270 {lab=in}
N 1360 220 1880 220 {lab=in}
N 1360 220 1360 270 {lab=in}
C {capa.sym} 1140 190 0 0 {name=cw_ip value=4f}
T {crosses to the other latch} 950 165 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 220 0 0 {name=l19 lab=vss}
N 1200 160 1140 160 {lab=ip}
C {capa.sym} 1940 180 0 0 {name=cw_in value=4f}
T {crosses to the other latch} 1960 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 210 0 0 {name=l20 lab=vss}
N 1880 150 1940 150 {lab=in}
N 1940 150 1980 150 {lab=in}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 430 0 0 {name=M4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 430 0 0 {name=M5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock switch and tail, 12x the diode at rest} 1200 490 0 0 0.2 0.2 {}
T {as M4} 1720 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 430 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1280 460 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1800 430 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1800 460 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 1240 430 0 0 {name=l25 lab=ckpg}
C {lab_pin.sym} 1760 430 0 0 {name=l26 lab=ckng}
N 1200 330 1200 360 {lab=net1}
N 1200 360 1280 360 {lab=net1}
N 1360 330 1360 360 {lab=net1}
N 1360 360 1280 360 {lab=net1}
N 1280 360 1280 380 {lab=net1}
N 1280 380 1280 400 {lab=net1}
N 1720 330 1720 360 {lab=net2}
N 1720 360 1800 360 {lab=net2}
N 1880 330 1880 360 {lab=net2}
N 1880 360 1800 360 {lab=net2}
N 1800 360 1800 380 {lab=net2}
N 1800 380 1800 400 {lab=net2}
C {capa.sym} 1330 410 0 0 {name=cw_sm value=2f}
C {lab_pin.sym} 1330 440 0 0 {name=l27 lab=vss}
N 1280 380 1330 380 {lab=net1}
C {capa.sym} 1850 410 0 0 {name=cw_hm value=2f}
C {lab_pin.sym} 1850 440 0 0 {name=l28 lab=vss}
N 1800 380 1850 380 {lab=net2}
C {sg13g2_pr/rppd.sym} 2500 100 0 0 {name=R7 w=2e-6 l=3.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3180 100 0 0 {name=R8 w=2e-6 l=3.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 70 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 3180 70 0 0 {name=l30 lab=vdd}
T {as R5} 2520 80 0 0 0.2 0.2 {}
T {as R5} 3200 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 300 0 0 {name=M13 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 300 0 1 {name=M12 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M6} 2300 320 0 0 0.2 0.2 {}
T {as M6} 2700 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=M15 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 300 0 1 {name=M14 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M8} 2820 320 0 0 0.2 0.2 {}
T {as M8} 3220 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 300 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2660 300 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 3020 300 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 3180 300 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 2460 300 0 0 {name=l35 lab=in}
C {lab_pin.sym} 2700 300 0 1 {name=l36 lab=ip}
C {lab_pin.sym} 2980 300 0 0 {name=l37 lab=qn}
C {lab_pin.sym} 3220 300 0 1 {name=l38 lab=qp}
N 2500 130 2500 160 {lab=qp}
N 2500 160 2500 200 {lab=qp}
N 2500 200 2500 270 {lab=qp}
N 2500 200 3020 200 {lab=qp}
N 3020 200 3020 270 {lab=qp}
N 3020 200 3020 170 {lab=qp}
N 3180 130 3180 180 {lab=qn}
N 3180 180 3180 220 {lab=qn}
N 3180 220 3180 270 {lab=qn}
N 2660 220 3180 220 {lab=qn}
N 2660 220 2660 270 {lab=qn}
C {capa.sym} 2440 190 0 0 {name=cw_qp value=4f}
T {crosses to the other latch} 2250 165 0 0 0.2 0.2 {}
C {lab_pin.sym} 2440 220 0 0 {name=l39 lab=vss}
N 2500 160 2440 160 {lab=qp}
C {capa.sym} 3240 210 0 0 {name=cw_qn value=4f}
T {crosses to the other latch} 3260 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 3240 240 0 0 {name=l40 lab=vss}
N 3180 180 3240 180 {lab=qn}
N 3240 180 3280 180 {lab=qn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 430 0 0 {name=M10 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 430 0 0 {name=M11 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M4} 2500 490 0 0 0.2 0.2 {}
T {as M4} 3020 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 2580 430 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 2580 460 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 3100 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 3100 460 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 2540 430 0 0 {name=l45 lab=ckng}
C {lab_pin.sym} 3060 430 0 0 {name=l46 lab=ckpg}
N 2500 330 2500 360 {lab=net3}
N 2500 360 2580 360 {lab=net3}
N 2660 330 2660 360 {lab=net3}
N 2660 360 2580 360 {lab=net3}
N 2580 360 2580 380 {lab=net3}
N 2580 380 2580 400 {lab=net3}
N 3020 330 3020 360 {lab=net4}
N 3020 360 3100 360 {lab=net4}
N 3180 330 3180 360 {lab=net4}
N 3180 360 3100 360 {lab=net4}
N 3100 360 3100 380 {lab=net4}
N 3100 380 3100 400 {lab=net4}
C {capa.sym} 2630 410 0 0 {name=cw_ss value=2f}
C {lab_pin.sym} 2630 440 0 0 {name=l47 lab=vss}
N 2580 380 2630 380 {lab=net3}
C {capa.sym} 3150 410 0 0 {name=cw_hs value=2f}
C {lab_pin.sym} 3150 440 0 0 {name=l48 lab=vss}
N 3100 380 3150 380 {lab=net4}
