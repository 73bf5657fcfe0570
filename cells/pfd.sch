v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 1100 0 0 {name=p2 lab=fb}
C {opin.sym} 2400 190 0 0 {name=p3 lab=up}
C {opin.sym} 2400 -90 0 0 {name=p4 lab=upb}
C {opin.sym} 2400 1290 0 0 {name=p5 lab=dn}
C {opin.sym} 2400 1010 0 0 {name=p6 lab=dnb}
C {opin.sym} 3900 300 0 0 {name=p7 lab=lock_smp}
C {iopin.sym} -1300 800 0 0 {name=p8 lab=vdd}
C {iopin.sym} -1300 840 0 0 {name=p9 lab=vss}
T {Phase detector} -1300 -420 0 0 0.4 0.4 {}
T {UP: the ref receiver, its flip-flop and the drivers of up and upb} -420 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mup_1a l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {12/0.13, a light load on the input edge} 30 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 1 {name=Mup_1b l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 -100 0 0 {name=Rup_1a w=2e-6 l=31e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {2 um wide, so the width draw stays small} 40 -105 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 180 -100 0 0 {name=Rup_1b w=2e-6 l=31e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 100 0 0 {name=Mup_tail1 l=0.5u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two bias units} 110 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -130 0 1 {name=l2 lab=vdd}
N 20 -70 20 -30 {lab=up_a1}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=up_a1}
N 180 -70 180 -30 {lab=up_b1}
C {lab_pin.sym} 180 -70 0 1 {name=l4 lab=up_b1}
N 20 30 20 50 {lab=up_t1}
N 20 50 180 50 {lab=up_t1}
N 180 50 180 30 {lab=up_t1}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=up_t1}
N 100 50 100 70 {lab=up_t1}
C {lab_pin.sym} 20 0 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 60 100 0 0 {name=l8 lab=rx_bias}
C {lab_pin.sym} 100 130 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 100 100 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l11 lab=mid}
N -400 0 -20 0 {lab=ref}
C {lab_pin.sym} -400 0 0 1 {name=l12 lab=ref}
C {sg13g2_pr/cap_cmim.sym} -200 -100 0 0 {name=Cup_ff model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
T {6 fF, cancels the tail's kick, so 20 and 150 ps edges cross alike} -180 -105 0 0 0.15 0.15 {}
N -200 -70 -200 0 {lab=ref}
N -200 -130 -200 -160 {lab=up_a1}
N -200 -160 40 -160 {lab=up_a1}
N 40 -160 40 -50 {lab=up_a1}
N 40 -50 20 -50 {lab=up_a1}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=Cup_fb model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
T {its twin on b1} 420 -105 0 0 0.15 0.15 {}
N 400 -130 400 -160 {lab=up_b1}
N 400 -160 160 -160 {lab=up_b1}
N 160 -160 160 -50 {lab=up_b1}
N 160 -50 180 -50 {lab=up_b1}
C {lab_pin.sym} 400 -70 0 1 {name=l13 lab=mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=Mup_2a l=0.26u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {8/0.26, twice the least length against the length draw} 530 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 1 {name=Mup_2b l=0.26u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 520 -100 0 0 {name=Rup_2a w=2e-6 l=18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 680 -100 0 0 {name=Rup_2b w=2e-6 l=18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 100 0 0 {name=Mup_tail2 l=0.5u w=35u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3.5 bias units, so a2 falls to about 0.5 V} 610 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -130 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 680 -130 0 1 {name=l15 lab=vdd}
N 520 -70 520 -30 {lab=up_a2}
C {lab_pin.sym} 520 -70 0 1 {name=l16 lab=up_a2}
N 680 -70 680 -30 {lab=up_b2}
C {lab_pin.sym} 680 -70 0 1 {name=l17 lab=up_b2}
N 520 30 520 50 {lab=up_t2}
N 520 50 680 50 {lab=up_t2}
N 680 50 680 30 {lab=up_t2}
C {lab_pin.sym} 520 30 0 1 {name=l18 lab=up_t2}
N 600 50 600 70 {lab=up_t2}
C {lab_pin.sym} 520 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 680 0 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 560 100 0 0 {name=l21 lab=rx_bias}
C {lab_pin.sym} 600 130 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 600 100 0 1 {name=l23 lab=vss}
N 20 -40 460 -40 {lab=up_a1}
N 460 -40 460 0 {lab=up_a1}
N 460 0 480 0 {lab=up_a1}
N 180 -60 740 -60 {lab=up_b1}
N 740 -60 740 0 {lab=up_b1}
N 740 0 720 0 {lab=up_b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Mup_3 l=0.26u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {8/0.26, nearly off at a2's low level} 930 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 920 -100 0 0 {name=Rup_3 w=2e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {pulls c3 high, its low stays under 0.15 V} 940 -105 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=Mup_3d l=0.26u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {the same gate load on b2} 1030 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -130 0 1 {name=l24 lab=vdd}
N 920 -70 920 -30 {lab=up_c3}
C {lab_pin.sym} 920 -70 0 1 {name=l25 lab=up_c3}
C {lab_pin.sym} 920 30 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1020 70 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1020 130 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l30 lab=vss}
N 520 -40 860 -40 {lab=up_a2}
N 860 -40 860 0 {lab=up_a2}
N 860 0 880 0 {lab=up_a2}
N 680 -50 760 -50 {lab=up_b2}
N 760 -50 760 100 {lab=up_b2}
N 760 100 980 100 {lab=up_b2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -80 0 0 {name=Mup_rxp l=0.26u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {16/0.26, 4 um2 like every timing PMOS} 1130 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 80 0 0 {name=Mup_rxn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -110 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1120 -80 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1120 110 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1120 80 0 1 {name=l34 lab=vss}
N 1080 -80 1080 80 {lab=up_c3}
N 920 -50 1000 -50 {lab=up_c3}
N 1000 -50 1000 0 {lab=up_c3}
N 1000 0 1080 0 {lab=up_c3}
N 1120 -50 1120 50 {lab=up_clk}
C {lab_pin.sym} 1120 -50 0 1 {name=l35 lab=up_clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -150 0 0 {name=Mup_arm l=0.26u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {16/0.26, charges x within the low half of the clock} 1330 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 50 0 0 {name=Mup_clr l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {8 um, clears x} 1330 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 -180 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1320 -150 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1320 80 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1320 50 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1280 50 0 0 {name=l40 lab=rst}
N 1320 -120 1320 20 {lab=up_x}
C {lab_pin.sym} 1320 -120 0 1 {name=l41 lab=up_x}
C {lab_pin.sym} 1320 -20 0 1 {name=l42 lab=up_x}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -150 0 0 {name=Mup_set l=0.26u w=56u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
T {56/0.26, pulls y up to end the pulse} 1530 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -150 0 0 {name=Mup_keep l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2/2, a weak keeper of 4 um2} 1650 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=Mup_clk l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 um each, pull y down} 1510 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=Mup_eval l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1520 -150 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1620 -180 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1620 -150 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1520 130 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1520 100 0 1 {name=l49 lab=vss}
N 1520 -120 1520 -30 {lab=up_y}
C {lab_pin.sym} 1520 -120 0 1 {name=l50 lab=up_y}
N 1620 -120 1620 -100 {lab=up_y}
N 1620 -100 1520 -100 {lab=up_y}
N 1520 30 1520 70 {lab=up_ev}
C {lab_pin.sym} 1520 30 0 1 {name=l51 lab=up_ev}
N 1320 -60 1460 -60 {lab=up_x}
N 1460 -60 1460 -150 {lab=up_x}
N 1460 -150 1480 -150 {lab=up_x}
N 1460 -60 1460 100 {lab=up_x}
N 1460 100 1480 100 {lab=up_x}
N 1120 0 1260 0 {lab=up_clk}
N 1260 0 1260 -150 {lab=up_clk}
N 1260 -150 1280 -150 {lab=up_clk}
N 1260 0 1480 0 {lab=up_clk}
C {lab_pin.sym} 1260 -75 0 0 {name=l52 lab=up_clk}
C {lab_pin.sym} 1580 -150 0 0 {name=l53 lab=up_state}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -80 0 0 {name=Mup_stp l=0.26u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {24/0.26, drives the split} 1730 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 80 0 0 {name=Mup_stn l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -110 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1720 -80 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1720 110 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1720 80 0 1 {name=l57 lab=vss}
N 1680 -80 1680 80 {lab=up_y}
N 1520 -80 1560 -80 {lab=up_y}
N 1560 -80 1560 -20 {lab=up_y}
N 1560 -20 1680 -20 {lab=up_y}
C {lab_pin.sym} 1520 -60 0 1 {name=l58 lab=up_y}
N 1720 -50 1720 50 {lab=up_state}
C {lab_pin.sym} 1720 -50 0 1 {name=l59 lab=up_state}
C {lab_pin.sym} 1720 30 0 1 {name=l60 lab=up_state}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -100 0 0 {name=Mup_tgn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 1 {name=Mup_tgp l=0.26u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pass gate, about one inverter's delay} 2010 -150 0 0 0.15 0.15 {}
C {lab_pin.sym} 1880 -100 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1920 -100 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 2020 -100 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1980 -100 0 0 {name=l64 lab=vdd}
N 1920 -130 1980 -130 {lab=up_state}
N 1920 -70 1980 -70 {lab=up_pass}
C {lab_pin.sym} 1920 -70 0 1 {name=l65 lab=up_pass}
C {lab_pin.sym} 1950 -70 0 1 {name=l66 lab=up_pass}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 60 0 0 {name=Mup_invp l=0.26u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 180 0 0 {name=Mup_invn l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 30 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1920 60 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 1920 210 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1920 180 0 1 {name=l70 lab=vss}
N 1880 60 1880 180 {lab=up_state}
N 1920 90 1920 150 {lab=up_stateb}
C {lab_pin.sym} 1920 90 0 1 {name=l71 lab=up_stateb}
C {lab_pin.sym} 1920 140 0 1 {name=l72 lab=up_stateb}
N 1720 20 1800 20 {lab=up_state}
N 1800 20 1800 -130 {lab=up_state}
N 1800 -130 1920 -130 {lab=up_state}
N 1800 20 1800 120 {lab=up_state}
N 1800 120 1880 120 {lab=up_state}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -160 0 0 {name=Mup_lop l=0.26u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {16/0.26, upb rises to end the pulse} 2230 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -20 0 0 {name=Mup_lon l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {16 um, turns UP on earlier} 2230 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 120 0 0 {name=Mup_hip l=0.26u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {16/0.26, up turns the dump switch off} 2230 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 260 0 0 {name=Mup_hin l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {5 um, up turns the dump switch on} 2230 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 -190 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2220 -160 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 2220 90 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2220 120 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 2220 10 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 2220 -20 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2220 290 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2220 260 0 1 {name=l80 lab=vss}
N 2180 -160 2180 -20 {lab=up_pass}
N 2180 120 2180 260 {lab=up_stateb}
N 1980 -70 2180 -70 {lab=up_pass}
N 1920 120 2180 120 {lab=up_stateb}
N 2220 -130 2220 -50 {lab=upb}
C {lab_pin.sym} 2220 -130 0 1 {name=l81 lab=upb}
N 2220 150 2220 230 {lab=up}
C {lab_pin.sym} 2220 150 0 1 {name=l82 lab=up}
N 2220 -90 2400 -90 {lab=upb}
N 2220 190 2400 190 {lab=up}
C {capa.sym} -300 380 0 0 {name=cw_up_a1 value=2f}
C {lab_pin.sym} -300 410 0 0 {name=l83 lab=vss}
C {lab_pin.sym} -300 350 0 1 {name=l84 lab=up_a1}
C {capa.sym} -170 380 0 0 {name=cw_up_b1 value=2f}
C {lab_pin.sym} -170 410 0 0 {name=l85 lab=vss}
C {lab_pin.sym} -170 350 0 1 {name=l86 lab=up_b1}
C {capa.sym} -40 380 0 0 {name=cw_up_t1 value=1f}
C {lab_pin.sym} -40 410 0 0 {name=l87 lab=vss}
C {lab_pin.sym} -40 350 0 1 {name=l88 lab=up_t1}
C {capa.sym} 90 380 0 0 {name=cw_up_a2 value=2f}
C {lab_pin.sym} 90 410 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 90 350 0 1 {name=l90 lab=up_a2}
C {capa.sym} 220 380 0 0 {name=cw_up_b2 value=2f}
C {lab_pin.sym} 220 410 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 220 350 0 1 {name=l92 lab=up_b2}
C {capa.sym} 350 380 0 0 {name=cw_up_t2 value=1f}
C {lab_pin.sym} 350 410 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 350 350 0 1 {name=l94 lab=up_t2}
C {capa.sym} 480 380 0 0 {name=cw_up_c3 value=2f}
C {lab_pin.sym} 480 410 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 480 350 0 1 {name=l96 lab=up_c3}
C {capa.sym} 610 380 0 0 {name=cw_up_clk value=3f}
C {lab_pin.sym} 610 410 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 610 350 0 1 {name=l98 lab=up_clk}
C {capa.sym} 740 380 0 0 {name=cw_up_x value=1f}
C {lab_pin.sym} 740 410 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 740 350 0 1 {name=l100 lab=up_x}
C {capa.sym} 870 380 0 0 {name=cw_up_y value=2f}
C {lab_pin.sym} 870 410 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 870 350 0 1 {name=l102 lab=up_y}
C {capa.sym} 1000 380 0 0 {name=cw_up_ev value=1f}
C {lab_pin.sym} 1000 410 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1000 350 0 1 {name=l104 lab=up_ev}
C {capa.sym} 1130 380 0 0 {name=cw_up_state value=3f}
C {lab_pin.sym} 1130 410 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1130 350 0 1 {name=l106 lab=up_state}
C {capa.sym} 1260 380 0 0 {name=cw_up_pass value=2f}
C {lab_pin.sym} 1260 410 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1260 350 0 1 {name=l108 lab=up_pass}
C {capa.sym} 1390 380 0 0 {name=cw_up_stateb value=2f}
C {lab_pin.sym} 1390 410 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1390 350 0 1 {name=l110 lab=up_stateb}
C {capa.sym} 1520 380 0 0 {name=cw_upb value=6f}
C {lab_pin.sym} 1520 410 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1520 350 0 1 {name=l112 lab=upb}
C {capa.sym} 1650 380 0 0 {name=cw_up value=6f}
C {lab_pin.sym} 1650 410 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1650 350 0 1 {name=l114 lab=up}
T {wire loads, estimated from the net lengths} -420 300 0 0 0.15 0.15 {}
T {DN: the fb receiver, its flip-flop and the drivers of dn and dnb, sized as UP except where marked} -420 800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=Mdn_1a l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 1 {name=Mdn_1b l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 1000 0 0 {name=Rdn_1a w=2e-6 l=31e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 180 1000 0 0 {name=Rdn_1b w=2e-6 l=31e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1200 0 0 {name=Mdn_tail1 l=0.5u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 180 970 0 1 {name=l116 lab=vdd}
N 20 1030 20 1070 {lab=dn_a1}
C {lab_pin.sym} 20 1030 0 1 {name=l117 lab=dn_a1}
N 180 1030 180 1070 {lab=dn_b1}
C {lab_pin.sym} 180 1030 0 1 {name=l118 lab=dn_b1}
N 20 1130 20 1150 {lab=dn_t1}
N 20 1150 180 1150 {lab=dn_t1}
N 180 1150 180 1130 {lab=dn_t1}
C {lab_pin.sym} 20 1130 0 1 {name=l119 lab=dn_t1}
N 100 1150 100 1170 {lab=dn_t1}
C {lab_pin.sym} 20 1100 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 180 1100 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 60 1200 0 0 {name=l122 lab=rx_bias}
C {lab_pin.sym} 100 1230 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 100 1200 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 220 1100 0 1 {name=l125 lab=mid}
N -400 1100 -20 1100 {lab=fb}
C {lab_pin.sym} -400 1100 0 1 {name=l126 lab=fb}
C {sg13g2_pr/cap_cmim.sym} -200 1000 0 0 {name=Cdn_ff model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
N -200 1030 -200 1100 {lab=fb}
N -200 970 -200 940 {lab=dn_a1}
N -200 940 40 940 {lab=dn_a1}
N 40 940 40 1050 {lab=dn_a1}
N 40 1050 20 1050 {lab=dn_a1}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=Cdn_fb model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
N 400 970 400 940 {lab=dn_b1}
N 400 940 160 940 {lab=dn_b1}
N 160 940 160 1050 {lab=dn_b1}
N 160 1050 180 1050 {lab=dn_b1}
C {lab_pin.sym} 400 1030 0 1 {name=l127 lab=mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1100 0 0 {name=Mdn_2a l=0.26u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1100 0 1 {name=Mdn_2b l=0.26u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 520 1000 0 0 {name=Rdn_2a w=2e-6 l=18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 680 1000 0 0 {name=Rdn_2b w=2e-6 l=18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1200 0 0 {name=Mdn_tail2 l=0.5u w=35u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 680 970 0 1 {name=l129 lab=vdd}
N 520 1030 520 1070 {lab=dn_a2}
C {lab_pin.sym} 520 1030 0 1 {name=l130 lab=dn_a2}
N 680 1030 680 1070 {lab=dn_b2}
C {lab_pin.sym} 680 1030 0 1 {name=l131 lab=dn_b2}
N 520 1130 520 1150 {lab=dn_t2}
N 520 1150 680 1150 {lab=dn_t2}
N 680 1150 680 1130 {lab=dn_t2}
C {lab_pin.sym} 520 1130 0 1 {name=l132 lab=dn_t2}
N 600 1150 600 1170 {lab=dn_t2}
C {lab_pin.sym} 520 1100 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 680 1100 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 560 1200 0 0 {name=l135 lab=rx_bias}
C {lab_pin.sym} 600 1230 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 600 1200 0 1 {name=l137 lab=vss}
N 20 1060 460 1060 {lab=dn_a1}
N 460 1060 460 1100 {lab=dn_a1}
N 460 1100 480 1100 {lab=dn_a1}
N 180 1040 740 1040 {lab=dn_b1}
N 740 1040 740 1100 {lab=dn_b1}
N 740 1100 720 1100 {lab=dn_b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=Mdn_3 l=0.26u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 920 1000 0 0 {name=Rdn_3 w=2e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=Mdn_3d l=0.26u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l138 lab=vdd}
N 920 1030 920 1070 {lab=dn_c3}
C {lab_pin.sym} 920 1030 0 1 {name=l139 lab=dn_c3}
C {lab_pin.sym} 920 1130 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 920 1100 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1020 1170 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1020 1230 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1020 1200 0 1 {name=l144 lab=vss}
N 520 1060 860 1060 {lab=dn_a2}
N 860 1060 860 1100 {lab=dn_a2}
N 860 1100 880 1100 {lab=dn_a2}
N 680 1050 760 1050 {lab=dn_b2}
N 760 1050 760 1200 {lab=dn_b2}
N 760 1200 980 1200 {lab=dn_b2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1020 0 0 {name=Mdn_rxp l=0.26u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1180 0 0 {name=Mdn_rxn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 990 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1120 1020 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 1120 1210 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1120 1180 0 1 {name=l148 lab=vss}
N 1080 1020 1080 1180 {lab=dn_c3}
N 920 1050 1000 1050 {lab=dn_c3}
N 1000 1050 1000 1100 {lab=dn_c3}
N 1000 1100 1080 1100 {lab=dn_c3}
N 1120 1050 1120 1150 {lab=dn_clk}
C {lab_pin.sym} 1120 1050 0 1 {name=l149 lab=dn_clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 950 0 0 {name=Mdn_arm l=0.26u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1150 0 0 {name=Mdn_clr l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 920 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 1320 950 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1320 1180 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 1320 1150 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1280 1150 0 0 {name=l154 lab=rst}
N 1320 980 1320 1120 {lab=dn_x}
C {lab_pin.sym} 1320 980 0 1 {name=l155 lab=dn_x}
C {lab_pin.sym} 1320 1080 0 1 {name=l156 lab=dn_x}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 950 0 0 {name=Mdn_set l=0.26u w=56u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 950 0 0 {name=Mdn_keep l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1100 0 0 {name=Mdn_clk l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=Mdn_eval l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 920 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1520 950 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 1620 920 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1620 950 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} 1520 1100 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 1520 1230 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 1520 1200 0 1 {name=l163 lab=vss}
N 1520 980 1520 1070 {lab=dn_y}
C {lab_pin.sym} 1520 980 0 1 {name=l164 lab=dn_y}
N 1620 980 1620 1000 {lab=dn_y}
N 1620 1000 1520 1000 {lab=dn_y}
N 1520 1130 1520 1170 {lab=dn_ev}
C {lab_pin.sym} 1520 1130 0 1 {name=l165 lab=dn_ev}
N 1320 1040 1460 1040 {lab=dn_x}
N 1460 1040 1460 950 {lab=dn_x}
N 1460 950 1480 950 {lab=dn_x}
N 1460 1040 1460 1200 {lab=dn_x}
N 1460 1200 1480 1200 {lab=dn_x}
N 1120 1100 1260 1100 {lab=dn_clk}
N 1260 1100 1260 950 {lab=dn_clk}
N 1260 950 1280 950 {lab=dn_clk}
N 1260 1100 1480 1100 {lab=dn_clk}
C {lab_pin.sym} 1260 1025 0 0 {name=l166 lab=dn_clk}
C {lab_pin.sym} 1580 950 0 0 {name=l167 lab=dn_state}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1020 0 0 {name=Mdn_stp l=0.26u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1180 0 0 {name=Mdn_stn l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 990 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 1720 1020 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1720 1210 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 1720 1180 0 1 {name=l171 lab=vss}
N 1680 1020 1680 1180 {lab=dn_y}
N 1520 1020 1560 1020 {lab=dn_y}
N 1560 1020 1560 1080 {lab=dn_y}
N 1560 1080 1680 1080 {lab=dn_y}
C {lab_pin.sym} 1520 1040 0 1 {name=l172 lab=dn_y}
N 1720 1050 1720 1150 {lab=dn_state}
C {lab_pin.sym} 1720 1050 0 1 {name=l173 lab=dn_state}
C {lab_pin.sym} 1720 1130 0 1 {name=l174 lab=dn_state}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1000 0 0 {name=Mdn_tgn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 1 {name=Mdn_tgp l=0.26u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 1000 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1920 1000 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 2020 1000 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 1980 1000 0 0 {name=l178 lab=vdd}
N 1920 970 1980 970 {lab=dn_state}
N 1920 1030 1980 1030 {lab=dn_pass}
C {lab_pin.sym} 1920 1030 0 1 {name=l179 lab=dn_pass}
C {lab_pin.sym} 1950 1030 0 1 {name=l180 lab=dn_pass}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1160 0 0 {name=Mdn_invp l=0.26u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1280 0 0 {name=Mdn_invn l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1130 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1920 1160 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 1920 1310 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1920 1280 0 1 {name=l184 lab=vss}
N 1880 1160 1880 1280 {lab=dn_state}
N 1920 1190 1920 1250 {lab=dn_stateb}
C {lab_pin.sym} 1920 1190 0 1 {name=l185 lab=dn_stateb}
C {lab_pin.sym} 1920 1240 0 1 {name=l186 lab=dn_stateb}
N 1720 1120 1800 1120 {lab=dn_state}
N 1800 1120 1800 970 {lab=dn_state}
N 1800 970 1920 970 {lab=dn_state}
N 1800 1120 1800 1220 {lab=dn_state}
N 1800 1220 1880 1220 {lab=dn_state}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 940 0 0 {name=Mdn_lop l=0.26u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {24/0.26, dnb ends DN earlier} 2230 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1080 0 0 {name=Mdn_lon l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {5 um, dnb turns the dump switch off} 2230 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1220 0 0 {name=Mdn_hip l=0.26u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {16/0.26, dn turns the main switch on} 2230 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1360 0 0 {name=Mdn_hin l=0.13u w=11.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {11.5 um, centres the static phase error at slow} 2230 1370 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 910 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 2220 940 0 1 {name=l188 lab=vdd}
C {lab_pin.sym} 2220 1190 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 2220 1220 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 2220 1110 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2220 1080 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 2220 1390 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 2220 1360 0 1 {name=l194 lab=vss}
N 2180 940 2180 1080 {lab=dn_pass}
N 2180 1220 2180 1360 {lab=dn_stateb}
N 1980 1030 2180 1030 {lab=dn_pass}
N 1920 1220 2180 1220 {lab=dn_stateb}
N 2220 970 2220 1050 {lab=dnb}
C {lab_pin.sym} 2220 970 0 1 {name=l195 lab=dnb}
N 2220 1250 2220 1330 {lab=dn}
C {lab_pin.sym} 2220 1250 0 1 {name=l196 lab=dn}
N 2220 1010 2400 1010 {lab=dnb}
N 2220 1290 2400 1290 {lab=dn}
C {capa.sym} -300 1480 0 0 {name=cw_dn_a1 value=2f}
C {lab_pin.sym} -300 1510 0 0 {name=l197 lab=vss}
C {lab_pin.sym} -300 1450 0 1 {name=l198 lab=dn_a1}
C {capa.sym} -170 1480 0 0 {name=cw_dn_b1 value=2f}
C {lab_pin.sym} -170 1510 0 0 {name=l199 lab=vss}
C {lab_pin.sym} -170 1450 0 1 {name=l200 lab=dn_b1}
C {capa.sym} -40 1480 0 0 {name=cw_dn_t1 value=1f}
C {lab_pin.sym} -40 1510 0 0 {name=l201 lab=vss}
C {lab_pin.sym} -40 1450 0 1 {name=l202 lab=dn_t1}
C {capa.sym} 90 1480 0 0 {name=cw_dn_a2 value=2f}
C {lab_pin.sym} 90 1510 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 90 1450 0 1 {name=l204 lab=dn_a2}
C {capa.sym} 220 1480 0 0 {name=cw_dn_b2 value=2f}
C {lab_pin.sym} 220 1510 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 220 1450 0 1 {name=l206 lab=dn_b2}
C {capa.sym} 350 1480 0 0 {name=cw_dn_t2 value=1f}
C {lab_pin.sym} 350 1510 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 350 1450 0 1 {name=l208 lab=dn_t2}
C {capa.sym} 480 1480 0 0 {name=cw_dn_c3 value=2f}
C {lab_pin.sym} 480 1510 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 480 1450 0 1 {name=l210 lab=dn_c3}
C {capa.sym} 610 1480 0 0 {name=cw_dn_clk value=3f}
C {lab_pin.sym} 610 1510 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 610 1450 0 1 {name=l212 lab=dn_clk}
C {capa.sym} 740 1480 0 0 {name=cw_dn_x value=1f}
C {lab_pin.sym} 740 1510 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 740 1450 0 1 {name=l214 lab=dn_x}
C {capa.sym} 870 1480 0 0 {name=cw_dn_y value=2f}
C {lab_pin.sym} 870 1510 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 870 1450 0 1 {name=l216 lab=dn_y}
C {capa.sym} 1000 1480 0 0 {name=cw_dn_ev value=1f}
C {lab_pin.sym} 1000 1510 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 1000 1450 0 1 {name=l218 lab=dn_ev}
C {capa.sym} 1130 1480 0 0 {name=cw_dn_state value=3f}
C {lab_pin.sym} 1130 1510 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 1130 1450 0 1 {name=l220 lab=dn_state}
C {capa.sym} 1260 1480 0 0 {name=cw_dn_pass value=2f}
C {lab_pin.sym} 1260 1510 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 1260 1450 0 1 {name=l222 lab=dn_pass}
C {capa.sym} 1390 1480 0 0 {name=cw_dn_stateb value=2f}
C {lab_pin.sym} 1390 1510 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 1390 1450 0 1 {name=l224 lab=dn_stateb}
C {capa.sym} 1520 1480 0 0 {name=cw_dnb value=6f}
C {lab_pin.sym} 1520 1510 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 1520 1450 0 1 {name=l226 lab=dnb}
C {capa.sym} 1650 1480 0 0 {name=cw_dn value=6f}
C {lab_pin.sym} 1650 1510 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1650 1450 0 1 {name=l228 lab=dn}
T {wire loads, estimated from the net lengths} -420 1400 0 0 0.15 0.15 {}
T {one reference and one bias for both receivers, so an error in either moves both edges alike} -1300 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1100 300 0 0 {name=Rmid1 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {mid-supply reference} -1080 295 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -1100 420 0 0 {name=Rmid2 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -1000 420 0 0 {name=Cmid model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
T {holds mid against the pairs' kicks} -980 415 0 0 0.15 0.15 {}
C {lab_pin.sym} -1100 270 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} -1100 450 0 1 {name=l230 lab=vss}
C {lab_pin.sym} -1000 450 0 1 {name=l231 lab=vss}
N -1100 330 -1100 390 {lab=mid}
C {lab_pin.sym} -1100 330 0 1 {name=l232 lab=mid}
N -1100 360 -1000 360 {lab=mid}
N -1000 360 -1000 390 {lab=mid}
C {lab_pin.sym} -1050 360 0 1 {name=l233 lab=mid}
C {sg13g2_pr/rppd.sym} -800 300 0 0 {name=Rbias w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 420 0 0 {name=Mbias l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bias unit, about 50 uA at slow} -800 460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -650 420 0 0 {name=Cbias model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -800 270 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} -800 450 0 1 {name=l235 lab=vss}
C {lab_pin.sym} -800 420 0 1 {name=l236 lab=vss}
C {lab_pin.sym} -650 450 0 1 {name=l237 lab=vss}
N -800 330 -800 390 {lab=rx_bias}
C {lab_pin.sym} -800 330 0 1 {name=l238 lab=rx_bias}
N -840 420 -840 360 {lab=rx_bias}
N -840 360 -800 360 {lab=rx_bias}
N -800 345 -650 345 {lab=rx_bias}
N -650 345 -650 390 {lab=rx_bias}
C {lab_pin.sym} -720 345 0 1 {name=l239 lab=rx_bias}
T {reset: both y low} 2600 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 300 0 0 {name=Mnor_p1 l=0.26u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
T {20/0.26, sets the pulse} 2730 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 420 0 0 {name=Mnor_p2 l=0.26u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 560 0 0 {name=Mnor_n1 l=0.2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 560 0 0 {name=Mnor_n2 l=0.2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 270 0 1 {name=l240 lab=vdd}
C {lab_pin.sym} 2720 300 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 2720 420 0 1 {name=l242 lab=vdd}
C {lab_pin.sym} 2680 300 0 0 {name=l243 lab=up_y}
C {lab_pin.sym} 2680 420 0 0 {name=l244 lab=dn_y}
C {lab_pin.sym} 2780 560 0 0 {name=l245 lab=up_y}
C {lab_pin.sym} 2930 560 0 0 {name=l246 lab=dn_y}
C {lab_pin.sym} 2820 590 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 2820 560 0 1 {name=l248 lab=vss}
C {lab_pin.sym} 2970 590 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 2970 560 0 1 {name=l250 lab=vss}
N 2720 330 2720 390 {lab=nor_m}
C {lab_pin.sym} 2720 330 0 1 {name=l251 lab=nor_m}
N 2720 450 2720 500 {lab=rst}
N 2720 500 2970 500 {lab=rst}
N 2970 500 2970 530 {lab=rst}
C {lab_pin.sym} 2720 450 0 1 {name=l252 lab=rst}
N 2820 500 2820 530 {lab=rst}
C {lab_pin.sym} 2720 480 0 1 {name=l253 lab=rst}
T {lock sampler, clocked two delay gates after the received reference} 3150 200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 3300 300 0 0 {name=xsd1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 3450 300 0 0 {name=xsd2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 3700 320 0 0 {name=xsmp VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 3450 450 0 0 {name=xany VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 3300 600 0 0 {name=xfd1 VDD=vdd VSS=vss prefix=sg13g2_}
T {the same gate on the received feedback} 3150 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 3260 300 0 0 {name=l254 lab=up_clk}
N 3340 300 3410 300 {lab=ref_d1}
C {lab_pin.sym} 3340 300 0 1 {name=l255 lab=ref_d1}
N 3490 300 3610 300 {lab=ref_late}
C {lab_pin.sym} 3490 300 0 1 {name=l256 lab=ref_late}
C {lab_pin.sym} 3550 300 0 1 {name=l257 lab=ref_late}
C {lab_pin.sym} 3610 340 0 0 {name=l258 lab=vdd}
C {lab_pin.sym} 3390 430 0 0 {name=l259 lab=up_state}
C {lab_pin.sym} 3390 470 0 0 {name=l260 lab=dn_state}
N 3510 450 3560 450 {lab=busy}
N 3560 450 3560 320 {lab=busy}
N 3560 320 3610 320 {lab=busy}
C {lab_pin.sym} 3510 450 0 1 {name=l261 lab=busy}
C {lab_pin.sym} 3260 600 0 0 {name=l262 lab=dn_clk}
N 3790 300 3900 300 {lab=lock_smp}
C {lab_pin.sym} 3790 300 0 1 {name=l263 lab=lock_smp}
C {lab_pin.sym} 3790 320 0 1 {name=l264 lab=lock_smpb}
C {lab_pin.sym} 3340 600 0 1 {name=l265 lab=fb_d1}
C {capa.sym} 2500 780 0 0 {name=cw_mid value=4f}
C {lab_pin.sym} 2500 810 0 0 {name=l266 lab=vss}
C {lab_pin.sym} 2500 750 0 1 {name=l267 lab=mid}
C {capa.sym} 2630 780 0 0 {name=cw_rx_bias value=4f}
C {lab_pin.sym} 2630 810 0 0 {name=l268 lab=vss}
C {lab_pin.sym} 2630 750 0 1 {name=l269 lab=rx_bias}
C {capa.sym} 2760 780 0 0 {name=cw_nor_m value=1f}
C {lab_pin.sym} 2760 810 0 0 {name=l270 lab=vss}
C {lab_pin.sym} 2760 750 0 1 {name=l271 lab=nor_m}
C {capa.sym} 2890 780 0 0 {name=cw_rst value=4f}
C {lab_pin.sym} 2890 810 0 0 {name=l272 lab=vss}
C {lab_pin.sym} 2890 750 0 1 {name=l273 lab=rst}
C {capa.sym} 3020 780 0 0 {name=cw_ref_d1 value=1f}
C {lab_pin.sym} 3020 810 0 0 {name=l274 lab=vss}
C {lab_pin.sym} 3020 750 0 1 {name=l275 lab=ref_d1}
C {capa.sym} 3150 780 0 0 {name=cw_ref_late value=2f}
C {lab_pin.sym} 3150 810 0 0 {name=l276 lab=vss}
C {lab_pin.sym} 3150 750 0 1 {name=l277 lab=ref_late}
C {capa.sym} 3280 780 0 0 {name=cw_fb_d1 value=1f}
C {lab_pin.sym} 3280 810 0 0 {name=l278 lab=vss}
C {lab_pin.sym} 3280 750 0 1 {name=l279 lab=fb_d1}
C {capa.sym} 3410 780 0 0 {name=cw_busy value=2f}
C {lab_pin.sym} 3410 810 0 0 {name=l280 lab=vss}
C {lab_pin.sym} 3410 750 0 1 {name=l281 lab=busy}
C {capa.sym} 3540 780 0 0 {name=cw_lock_smpb value=1f}
C {lab_pin.sym} 3540 810 0 0 {name=l282 lab=vss}
C {lab_pin.sym} 3540 750 0 1 {name=l283 lab=lock_smpb}
