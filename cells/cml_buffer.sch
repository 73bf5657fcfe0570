v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p0 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p1 lab=inn}
C {opin.sym} -400 -220 0 0 {name=p2 lab=outp}
C {opin.sym} -400 -180 0 0 {name=p3 lab=outn}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=iref}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p6 lab=vss}
C {lab_pin.sym} -60 -100 0 0 {name=l1 lab=inp}
N -60 -100 0 -100 {}
C {sg13g2_pr/cap_cmim.sym} 30 -100 1 0 {name=C1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
N 60 -100 90 -100 {}
N 90 -100 120 -100 {}
N 120 -100 280 -100 {}
C {capa.sym} 90 -70 0 0 {name=cw_gp value=2f}
C {lab_pin.sym} 90 -40 0 0 {name=l2 lab=vss}
C {sg13g2_pr/rppd.sym} 120 -170 0 0 {name=R1 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 120 -140 120 -100 {}
N 120 -200 120 -320 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M1 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -100 0 1 {name=l3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 1 {name=M2 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l4 lab=vss}
N 520 -100 680 -100 {}
N 680 -100 710 -100 {}
N 710 -100 740 -100 {}
C {capa.sym} 710 -70 0 0 {name=cw_gn value=2f}
C {lab_pin.sym} 710 -40 0 0 {name=l5 lab=vss}
C {sg13g2_pr/rppd.sym} 680 -170 0 0 {name=R2 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 680 -140 680 -100 {}
N 680 -200 680 -320 {}
C {sg13g2_pr/cap_cmim.sym} 770 -100 1 0 {name=C2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
N 800 -100 860 -100 {}
C {lab_pin.sym} 860 -100 0 1 {name=l6 lab=inn}
C {sg13g2_pr/rppd.sym} 320 -230 0 0 {name=R6 w=13e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 480 -230 0 0 {name=R5 w=13e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 320 -260 400 -260 {}
N 400 -260 480 -260 {}
C {lab_pin.sym} 400 -260 0 0 {name=l7 lab=vdd}
N 320 -200 320 -165 {}
N 320 -165 320 -130 {}
N 320 -165 240 -165 {}
C {lab_pin.sym} 240 -165 0 0 {name=l8 lab=outn}
C {capa.sym} 240 -135 0 0 {name=cw_outn value=5f}
C {lab_pin.sym} 240 -105 0 0 {name=l9 lab=vss}
N 480 -200 480 -165 {}
N 480 -165 480 -130 {}
N 480 -165 560 -165 {}
C {lab_pin.sym} 560 -165 0 1 {name=l10 lab=outp}
C {capa.sym} 560 -135 0 0 {name=cw_outp value=5f}
C {lab_pin.sym} 560 -105 0 0 {name=l11 lab=vss}
N 320 -70 400 -70 {}
N 400 -70 440 -70 {}
N 440 -70 480 -70 {}
N 400 -70 400 -30 {}
C {capa.sym} 440 -40 0 0 {name=cw_tail value=5f}
C {lab_pin.sym} 440 -10 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 0 {name=M4 l=0.25u w=8u ng=1 m=80 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 0 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 400 30 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 1 {name=M3 l=0.25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 240 30 0 0 {name=l16 lab=vss}
N 280 0 310 0 {}
N 310 0 360 0 {}
N 310 0 310 -40 {}
N 310 -40 240 -40 {}
N 240 -40 240 -30 {}
N 240 -40 200 -40 {}
N 200 -40 160 -40 {}
C {lab_pin.sym} 160 -40 0 0 {name=l17 lab=iref}
C {capa.sym} 200 -10 0 0 {name=cw_iref value=2f}
C {lab_pin.sym} 200 20 0 0 {name=l18 lab=vss}
N 360 0 360 60 {}
N 360 60 1040 60 {}
N 1040 60 1040 100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 100 0 0 {name=M5 l=0.25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 100 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1080 130 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -20 0 1 {name=M6 l=0.5u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -20 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1080 -50 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -20 0 0 {name=M7 l=0.5u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -20 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1220 -50 0 1 {name=l24 lab=vdd}
N 1120 -20 1150 -20 {}
N 1150 -20 1180 -20 {}
N 1150 -20 1150 30 {}
N 1150 30 1080 30 {}
N 1080 10 1080 30 {}
N 1080 30 1080 70 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=Mr l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 100 0 1 {name=l25 lab=vss}
N 1220 10 1220 40 {}
N 1220 40 1260 40 {}
N 1260 40 1320 40 {}
N 1320 40 1320 70 {}
N 1260 40 1260 100 {}
N 1260 100 1280 100 {}
N 120 -320 680 -320 {}
N 680 -320 1360 -320 {}
N 1360 -320 1360 40 {}
N 1320 40 1360 40 {}
C {sg13g2_pr/rppd.sym} 1320 160 0 0 {name=Rr w=0.5e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 190 0 1 {name=l26 lab=vss}
N 1360 40 1400 40 {}
N 1400 40 1440 40 {}
C {sg13g2_pr/cap_cmim.sym} 1400 70 0 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 100 0 1 {name=l27 lab=vss}
C {capa.sym} 1440 70 0 0 {name=cw_vb value=3f}
C {lab_pin.sym} 1440 100 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1360 -320 0 1 {name=l29 lab=vb}
C {lab_pin.sym} 280 -100 0 1 {name=l30 lab=gp}
C {lab_pin.sym} 520 -100 0 0 {name=l31 lab=gn}
C {lab_pin.sym} 400 -70 0 1 {name=l32 lab=tail}
T {6x6 um MIM, AC coupling from the tank; with R1 a corner near 200 MHz} -40 -60 0 0 0.15 0.15 {}
T {24/0.13 um, switches the tail fully on about 0.25 V of coupled swing} 220 -150 0 0 0.15 0.15 {}
T {13/3.6 um rppd, about 75 ohm, a pole above 11 GHz at every corner with 150 fF of PHY load and the drains} 260 -300 0 0 0.15 0.15 {}
T {80 units of 8/0.25 um, about 3.8 mA, wide and short for a low Vdsat at ss and 125 C} 420 10 0 0 0.15 0.15 {}
T {1:1 copy of iref for the replica} 1100 120 0 0 0.15 0.15 {}
T {0.7/0.13 um, the input device at its own current density} 1340 90 0 0 0.15 0.15 {}
T {about 7 kohm, so vb sits one input Vgs above 0.35 V and the tail keeps its headroom} 1340 150 0 0 0.15 0.15 {}
T {10x10 um MIM, holds vb against the gates' kickback} 1460 50 0 0 0.15 0.15 {}
T {32/0.5 um, a low drop so vb can sit near the supply. At ss, 1.14 V and 125 C it leaves saturation and holds vb about 70 mV under vdd} 1120 -90 0 0 0.15 0.15 {}
