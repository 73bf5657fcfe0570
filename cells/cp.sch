v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {10 uA PMOS diode for the amplifier tails} -130 -435 0 0 0.2 0.2 {}
T {1/5 of the diode, 10 uA} -100 -295 0 0 0.2 0.2 {}
T {4f, runs to both tails} 220 -320 0 0 0.15 0.15 {}
T {50 uA reference diode, long for matching} -160 -75 0 0 0.2 0.2 {}
T {0.5 pF, keeps switch kicks off the NMOS gates} 265 -70 0 0 0.2 0.2 {}
T {UP source, 600 uA, 1440/1 um: four times the W/L of 720/2 at the same area, so it stays saturated at out 0.85 V and vdd 1.14 V; two fingers share each drain} 745 -475 0 0 0.2 0.2 {}
T {UP switch pair, bulk on source for headroom, 2.5 um: wider switches add UP charge at out 0.85 V} 860 -345 0 0 0.2 0.2 {}
T {8f, runs to both UP switches} 920 -370 0 0 0.15 0.15 {}
T {DN switch pair, small for little channel charge} 860 -185 0 0 0.2 0.2 {}
T {DN source, 12 times the diode: 600 uA, shared drains as Msrcp} 745 -25 0 0 0.2 0.2 {}
T {6f} 920 -60 0 0 0.15 0.15 {}
T {replica of Msrcp at 1/3 scale} 1245 -475 0 0 0.2 0.2 {}
T {replica of Mup, always on} 1245 -335 0 0 0.2 0.2 {}
T {1f} 1320 -380 0 0 0.15 0.15 {}
T {replica of Mdn, always on} 1245 -175 0 0 0.2 0.2 {}
T {replica of Msrcn at 1/3 scale} 1245 -25 0 0 0.2 0.2 {}
T {1f} 1320 -60 0 0 0.15 0.15 {}
T {3f, amplifier inputs} 1400 -220 0 0 0.15 0.15 {}
T {500 ohm, moves the Miller zero past the replica loop's crossover} 1525 -410 0 0 0.2 0.2 {}
T {12 pF, splits the vbp and rep poles for four times the gate load} 1525 -290 0 0 0.2 0.2 {}
T {2f} 1600 -320 0 0 0.15 0.15 {}
T {mirror load at the UP source's current density, so fold1n sits at vbp} 1845 -475 0 0 0.2 0.2 {}
T {NMOS pair, serves the upper part of the out range} 1845 -335 0 0 0.2 0.2 {}
T {40 uA tail} 1945 -195 0 0 0.2 0.2 {}
T {1f} 1740 -380 0 0 0.15 0.15 {}
T {1f} 2120 -220 0 0 0.15 0.15 {}
T {40 uA tail} 2445 -475 0 0 0.2 0.2 {}
T {PMOS pair, serves the lower part of the out range, bulk on the tail} 2345 -335 0 0 0.2 0.2 {}
T {mirror load, long for gain} 2345 -175 0 0 0.2 0.2 {}
T {1f} 2240 -190 0 0 0.15 0.15 {}
T {1f} 2620 -380 0 0 0.15 0.15 {}
T {replica amplifier, 4 times the first cut's for the 1,920 um2 of gate on vbp} 1800 -560 0 0 0.3 0.3 {}
T {20f, runs across the source array} 2200 -360 0 0 0.15 0.15 {}
T {mirror load, long for gain, 3 um wide to stay saturated at out 0.85 V} 3645 -475 0 0 0.2 0.2 {}
T {NMOS pair, serves the upper part of the out range} 3645 -335 0 0 0.2 0.2 {}
T {640 uA tail, twice the PMOS half's: this half alone holds dump at out 0.85 V} 3745 -195 0 0 0.2 0.2 {}
T {1f} 3540 -380 0 0 0.15 0.15 {}
T {1f} 3920 -220 0 0 0.15 0.15 {}
T {320 uA tail} 4245 -475 0 0 0.2 0.2 {}
T {PMOS pair, serves the lower part of the out range, bulk on the tail} 4145 -335 0 0 0.2 0.2 {}
T {mirror load, long for gain} 4145 -175 0 0 0.2 0.2 {}
T {1f} 4040 -190 0 0 0.15 0.15 {}
T {1f} 4420 -380 0 0 0.15 0.15 {}
T {dump follower, 32 times the unit, so dump follows out through a phase step} 3600 -560 0 0 0.3 0.3 {}
T {4.8 pF, holds dump through the switching edges} 4025 -130 0 0 0.2 0.2 {}
T {6f} 4120 -360 0 0 0.15 0.15 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=dnb}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=iref}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -420 0 0 {name=Mpdiode l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -420 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 -450 0 0 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -280 0 0 {name=Mpbias l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -280 0 1 {name=l3 lab=vss}
N 80 -420 80 -370 {}
N 80 -370 120 -370 {}
N 120 -390 120 -370 {}
N 120 -370 120 -340 {}
N 120 -340 120 -310 {}
N 120 -340 200 -340 {}
C {lab_pin.sym} 200 -340 0 1 {name=l4 lab=pbias}
C {lab_pin.sym} 80 -280 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 120 -250 0 0 {name=l6 lab=vss}
C {capa.sym} 200 -310 0 0 {name=cw_pbias value=4f}
C {lab_pin.sym} 200 -280 0 1 {name=l7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=Mbias l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -60 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 120 -30 0 0 {name=l9 lab=vss}
N 80 -60 80 -110 {}
N 80 -110 120 -110 {}
N 120 -90 120 -110 {}
N 120 -110 120 -150 {}
C {lab_pin.sym} 120 -150 0 0 {name=l10 lab=iref}
C {sg13g2_pr/cap_cmim.sym} 240 -60 0 0 {name=Cbias model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
N 120 -110 240 -110 {}
N 240 -110 240 -90 {}
C {lab_pin.sym} 240 -30 0 1 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -460 0 0 {name=Msrcp l=1u w=40u ng=2 m=36 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -460 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 720 -490 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 680 -460 0 0 {name=l14 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -320 0 0 {name=Mupdump l=0.13u w=2.5u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
N 620 -320 640 -320 {}
N 640 -320 640 -350 {}
N 640 -350 620 -350 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -320 0 0 {name=Mup l=0.13u w=2.5u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
N 820 -320 840 -320 {}
N 840 -320 840 -350 {}
N 840 -350 820 -350 {}
N 620 -350 620 -390 {}
N 620 -390 720 -390 {}
N 820 -350 820 -390 {}
N 820 -390 720 -390 {}
N 720 -430 720 -390 {}
C {lab_pin.sym} 580 -320 0 0 {name=l15 lab=up}
C {lab_pin.sym} 780 -320 0 0 {name=l16 lab=upb}
C {capa.sym} 900 -360 0 0 {name=cw_srcp value=8f}
C {lab_pin.sym} 900 -390 0 1 {name=l17 lab=srcp}
C {lab_pin.sym} 900 -330 0 1 {name=l18 lab=vss}
N 820 -390 900 -390 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -160 0 0 {name=Mdndump l=0.13u w=1u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -160 0 1 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -160 0 0 {name=Mdn l=0.13u w=1u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -160 0 1 {name=l20 lab=vss}
N 620 -290 620 -240 {}
N 620 -240 620 -190 {}
N 820 -290 820 -240 {}
N 820 -240 820 -190 {}
N 620 -240 540 -240 {}
C {lab_pin.sym} 540 -240 0 0 {name=l21 lab=dump}
N 820 -240 960 -240 {}
C {lab_pin.sym} 960 -240 0 1 {name=l22 lab=out}
C {lab_pin.sym} 580 -160 0 0 {name=l23 lab=dnb}
C {lab_pin.sym} 780 -160 0 0 {name=l24 lab=dn}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -10 0 0 {name=Msrcn l=2u w=20u ng=2 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -10 0 1 {name=l25 lab=vss}
N 620 -130 620 -80 {}
N 620 -80 720 -80 {}
N 820 -130 820 -80 {}
N 820 -80 720 -80 {}
N 720 -40 720 -80 {}
C {lab_pin.sym} 680 -10 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 720 20 0 0 {name=l27 lab=vss}
C {capa.sym} 900 -50 0 0 {name=cw_srcn value=6f}
C {lab_pin.sym} 900 -80 0 1 {name=l28 lab=srcn}
C {lab_pin.sym} 900 -20 0 1 {name=l29 lab=vss}
N 820 -80 900 -80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -460 0 0 {name=Mrepp l=1u w=40u ng=2 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -460 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1220 -490 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1180 -460 0 0 {name=l32 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -320 0 0 {name=Mrepsw l=0.13u w=2.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 1220 -320 1240 -320 {}
N 1240 -320 1240 -350 {}
N 1240 -350 1220 -350 {}
C {lab_pin.sym} 1180 -320 0 0 {name=l33 lab=vss}
N 1220 -430 1220 -400 {}
N 1220 -400 1220 -350 {}
C {capa.sym} 1300 -370 0 0 {name=cw_repp value=1f}
C {lab_pin.sym} 1300 -400 0 1 {name=l34 lab=repp}
C {lab_pin.sym} 1300 -340 0 1 {name=l35 lab=vss}
N 1220 -400 1300 -400 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -160 0 0 {name=Mrepnsw l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -160 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1180 -160 0 0 {name=l37 lab=vdd}
N 1220 -290 1220 -240 {}
N 1220 -240 1220 -190 {}
N 1220 -240 1380 -240 {}
C {lab_pin.sym} 1380 -240 0 1 {name=l38 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -10 0 0 {name=Mrepn l=2u w=20u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -10 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1180 -10 0 0 {name=l40 lab=iref}
C {lab_pin.sym} 1220 20 0 0 {name=l41 lab=vss}
N 1220 -130 1220 -80 {}
N 1220 -80 1220 -40 {}
C {capa.sym} 1300 -50 0 0 {name=cw_repn value=1f}
C {lab_pin.sym} 1300 -80 0 1 {name=l42 lab=repn}
C {lab_pin.sym} 1300 -20 0 1 {name=l43 lab=vss}
N 1220 -80 1300 -80 {}
C {capa.sym} 1380 -210 0 0 {name=cw_rep value=3f}
C {lab_pin.sym} 1380 -180 0 1 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 -400 0 0 {name=Rzero w=1e-6 l=1.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -430 0 0 {name=l45 lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 1500 -280 0 0 {name=Cmiller model=cap_cmim w=44.7e-6 l=44.7e-6 m=4 spiceprefix=X}
N 1500 -370 1500 -340 {}
N 1500 -340 1500 -310 {}
C {capa.sym} 1580 -310 0 0 {name=cw_miller value=2f}
C {lab_pin.sym} 1580 -340 0 1 {name=l46 lab=miller}
C {lab_pin.sym} 1580 -280 0 1 {name=l47 lab=vss}
N 1500 -340 1580 -340 {}
C {lab_pin.sym} 1500 -250 0 1 {name=l48 lab=rep}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -460 0 0 {name=Mload1p l=1u w=12u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -460 0 1 {name=l49 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -460 0 0 {name=Mout1p l=1u w=12u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -460 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1820 -490 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 2020 -490 0 0 {name=l52 lab=vdd}
N 1780 -460 1780 -400 {}
N 1780 -400 1820 -400 {}
N 1820 -430 1820 -400 {}
N 1820 -400 1900 -400 {}
N 1900 -400 1900 -460 {}
N 1900 -460 1980 -460 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -320 0 0 {name=Min1np l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -320 0 1 {name=l53 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -320 0 0 {name=Min1nm l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -320 0 1 {name=l54 lab=vss}
N 1820 -400 1820 -350 {}
N 2020 -430 2020 -380 {}
N 2020 -380 2020 -350 {}
N 2020 -380 2100 -380 {}
C {lab_pin.sym} 2100 -380 0 1 {name=l55 lab=vbp}
C {lab_pin.sym} 1780 -320 0 0 {name=l56 lab=rep}
C {lab_pin.sym} 1980 -320 0 0 {name=l57 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -180 0 0 {name=Mtail1n l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -180 0 1 {name=l58 lab=vss}
N 1820 -290 1820 -240 {}
N 1820 -240 1920 -240 {}
N 2020 -290 2020 -240 {}
N 2020 -240 1920 -240 {}
N 1920 -210 1920 -240 {}
C {lab_pin.sym} 1880 -180 0 0 {name=l59 lab=iref}
C {lab_pin.sym} 1920 -150 0 0 {name=l60 lab=vss}
C {capa.sym} 1720 -370 0 0 {name=cw_fold1n value=1f}
C {lab_pin.sym} 1720 -400 0 1 {name=l61 lab=fold1n}
C {lab_pin.sym} 1720 -340 0 1 {name=l62 lab=vss}
N 1780 -400 1720 -400 {}
C {capa.sym} 2100 -210 0 0 {name=cw_tail1n value=1f}
C {lab_pin.sym} 2100 -240 0 1 {name=l63 lab=tail1n}
C {lab_pin.sym} 2100 -180 0 1 {name=l64 lab=vss}
N 2020 -240 2100 -240 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -460 0 0 {name=Mtail1p l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -460 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2420 -490 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 2380 -460 0 0 {name=l67 lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -320 0 0 {name=Min1pp l=0.5u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 2320 -320 2340 -320 {}
N 2340 -320 2340 -350 {}
N 2340 -350 2320 -350 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -320 0 0 {name=Min1pm l=0.5u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 2520 -320 2540 -320 {}
N 2540 -320 2540 -350 {}
N 2540 -350 2520 -350 {}
N 2320 -350 2320 -400 {}
N 2320 -400 2420 -400 {}
N 2520 -350 2520 -400 {}
N 2520 -400 2420 -400 {}
N 2420 -430 2420 -400 {}
C {lab_pin.sym} 2280 -320 0 0 {name=l68 lab=rep}
C {lab_pin.sym} 2480 -320 0 0 {name=l69 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -160 0 0 {name=Mload1n l=1u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -160 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -160 0 0 {name=Mload1q l=1u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -160 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2320 -130 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 2520 -130 0 0 {name=l73 lab=vss}
N 2320 -290 2320 -210 {}
N 2320 -210 2320 -190 {}
N 2280 -160 2280 -210 {}
N 2280 -210 2320 -210 {}
C {capa.sym} 2220 -180 0 0 {name=cw_fold1p value=1f}
C {lab_pin.sym} 2220 -210 0 1 {name=l75 lab=fold1p}
C {lab_pin.sym} 2220 -150 0 1 {name=l76 lab=vss}
N 2280 -210 2220 -210 {}
C {capa.sym} 2600 -370 0 0 {name=cw_tail1p value=1f}
C {lab_pin.sym} 2600 -400 0 1 {name=l77 lab=tail1p}
C {lab_pin.sym} 2600 -340 0 1 {name=l78 lab=vss}
N 2520 -400 2600 -400 {}
C {capa.sym} 2180 -350 0 0 {name=cw_vbp value=20f}
C {lab_pin.sym} 2180 -320 0 1 {name=l79 lab=vss}
N 2100 -380 2180 -380 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -460 0 0 {name=Mload2p l=1u w=3u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -460 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -460 0 0 {name=Mout2p l=1u w=3u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -460 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 3620 -490 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 3820 -490 0 0 {name=l83 lab=vdd}
N 3580 -460 3580 -400 {}
N 3580 -400 3620 -400 {}
N 3620 -430 3620 -400 {}
N 3620 -400 3700 -400 {}
N 3700 -400 3700 -460 {}
N 3700 -460 3780 -460 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -320 0 0 {name=Min2np l=0.5u w=2u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -320 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -320 0 0 {name=Min2nm l=0.5u w=2u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -320 0 1 {name=l85 lab=vss}
N 3620 -400 3620 -350 {}
N 3820 -430 3820 -380 {}
N 3820 -380 3820 -350 {}
N 3820 -380 3900 -380 {}
C {lab_pin.sym} 3900 -380 0 1 {name=l86 lab=dump}
C {lab_pin.sym} 3580 -320 0 0 {name=l87 lab=out}
C {lab_pin.sym} 3780 -320 0 0 {name=l88 lab=dump}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -180 0 0 {name=Mtail2n l=2u w=4u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -180 0 1 {name=l89 lab=vss}
N 3620 -290 3620 -240 {}
N 3620 -240 3720 -240 {}
N 3820 -290 3820 -240 {}
N 3820 -240 3720 -240 {}
N 3720 -210 3720 -240 {}
C {lab_pin.sym} 3680 -180 0 0 {name=l90 lab=iref}
C {lab_pin.sym} 3720 -150 0 0 {name=l91 lab=vss}
C {capa.sym} 3520 -370 0 0 {name=cw_fold2n value=1f}
C {lab_pin.sym} 3520 -400 0 1 {name=l92 lab=fold2n}
C {lab_pin.sym} 3520 -340 0 1 {name=l93 lab=vss}
N 3580 -400 3520 -400 {}
C {capa.sym} 3900 -210 0 0 {name=cw_tail2n value=1f}
C {lab_pin.sym} 3900 -240 0 1 {name=l94 lab=tail2n}
C {lab_pin.sym} 3900 -180 0 1 {name=l95 lab=vss}
N 3820 -240 3900 -240 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -460 0 0 {name=Mtail2p l=1u w=4u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -460 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 4220 -490 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 4180 -460 0 0 {name=l98 lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -320 0 0 {name=Min2pp l=0.5u w=4u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
N 4120 -320 4140 -320 {}
N 4140 -320 4140 -350 {}
N 4140 -350 4120 -350 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -320 0 0 {name=Min2pm l=0.5u w=4u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
N 4320 -320 4340 -320 {}
N 4340 -320 4340 -350 {}
N 4340 -350 4320 -350 {}
N 4120 -350 4120 -400 {}
N 4120 -400 4220 -400 {}
N 4320 -350 4320 -400 {}
N 4320 -400 4220 -400 {}
N 4220 -430 4220 -400 {}
C {lab_pin.sym} 4080 -320 0 0 {name=l99 lab=out}
C {lab_pin.sym} 4280 -320 0 0 {name=l100 lab=dump}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 -160 0 0 {name=Mload2n l=1u w=1u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 -160 0 1 {name=l101 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 -160 0 0 {name=Mout2n l=1u w=1u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 -160 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 4120 -130 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 4320 -130 0 0 {name=l104 lab=vss}
N 4120 -290 4120 -210 {}
N 4120 -210 4120 -190 {}
N 4080 -160 4080 -210 {}
N 4080 -210 4120 -210 {}
N 4120 -210 4200 -210 {}
N 4200 -210 4200 -160 {}
N 4200 -160 4280 -160 {}
N 4320 -290 4320 -240 {}
N 4320 -240 4320 -190 {}
N 4320 -240 4400 -240 {}
C {lab_pin.sym} 4400 -240 0 1 {name=l105 lab=dump}
C {capa.sym} 4020 -180 0 0 {name=cw_fold2p value=1f}
C {lab_pin.sym} 4020 -210 0 1 {name=l106 lab=fold2p}
C {lab_pin.sym} 4020 -150 0 1 {name=l107 lab=vss}
N 4080 -210 4020 -210 {}
C {capa.sym} 4400 -370 0 0 {name=cw_tail2p value=1f}
C {lab_pin.sym} 4400 -400 0 1 {name=l108 lab=tail2p}
C {lab_pin.sym} 4400 -340 0 1 {name=l109 lab=vss}
N 4320 -400 4400 -400 {}
C {sg13g2_pr/cap_cmim.sym} 4000 -120 0 0 {name=Cdump model=cap_cmim w=14.1e-6 l=14.1e-6 m=16 spiceprefix=X}
N 3900 -380 4000 -380 {}
N 4000 -380 4000 -150 {}
C {lab_pin.sym} 4000 -90 0 1 {name=l110 lab=vss}
C {capa.sym} 4100 -350 0 0 {name=cw_dump value=6f}
C {lab_pin.sym} 4100 -320 0 1 {name=l111 lab=vss}
N 4000 -380 4100 -380 {}
N 2520 -290 2520 -210 {}
N 2520 -210 2520 -190 {}
N 2480 -160 2480 -210 {}
N 2480 -210 2520 -210 {}
N 2520 -210 2600 -210 {}
C {capa.sym} 2600 -180 0 0 {name=cw_fold1q value=1f}
C {lab_pin.sym} 2600 -210 0 1 {name=l112 lab=fold1q}
C {lab_pin.sym} 2600 -150 0 1 {name=l113 lab=vss}
T {1f} 2615 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -160 0 0 {name=Mout1n l=1u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 -160 0 0 {name=l114 lab=fold1p}
C {lab_pin.sym} 2720 -160 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2720 -130 0 0 {name=l116 lab=vss}
N 2720 -190 2720 -240 {}
N 2720 -240 2780 -240 {}
C {lab_pin.sym} 2780 -240 0 1 {name=l117 lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -160 0 0 {name=Mmir1q l=1u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 -160 0 0 {name=l118 lab=fold1q}
C {lab_pin.sym} 2920 -160 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2920 -130 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -320 0 0 {name=Mpc1 l=1u w=12u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -350 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2920 -320 0 1 {name=l122 lab=vdd}
N 2920 -290 2920 -270 {}
N 2920 -270 2920 -230 {}
N 2920 -230 2920 -190 {}
N 2880 -320 2880 -270 {}
N 2880 -270 2920 -270 {}
N 2920 -270 3060 -270 {}
N 3060 -270 3060 -320 {}
N 3060 -320 3080 -320 {}
N 2920 -230 2980 -230 {}
C {capa.sym} 2980 -200 0 0 {name=cw_pc1 value=1f}
C {lab_pin.sym} 2980 -230 0 1 {name=l123 lab=pc1}
C {lab_pin.sym} 2980 -170 0 1 {name=l124 lab=vss}
T {1f} 2995 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -320 0 0 {name=Mpo1 l=1u w=12u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -350 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 3120 -320 0 1 {name=l126 lab=vdd}
N 3120 -290 3120 -240 {}
N 3120 -240 3200 -240 {}
C {lab_pin.sym} 3200 -240 0 1 {name=l127 lab=vbp}
T {diode for the out-side drain, so both pair drains sit at diode level} 2545 -100 0 0 0.2 0.2 {}
T {PMOS half's output folded through two mirrors: with vbp at 0.7 to 0.83 V a drain on vbp left the pair out of saturation at out 0.3 V} 2745 -400 0 0 0.2 0.2 {}
T {same density as Mload1p, so pc1 sits at vbp} 2945 -130 0 0 0.2 0.2 {}
T {null amplifier: holds the mean of dump at out, slowly, while the follower takes the edges} 4700 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -160 0 0 {name=Mnt l=5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 -160 0 0 {name=l128 lab=iref}
C {lab_pin.sym} 4820 -160 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 4820 -130 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 -320 0 0 {name=Mn1 l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 -320 0 0 {name=Mn2 l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 -320 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 4920 -320 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 4680 -320 0 0 {name=l133 lab=dump}
C {lab_pin.sym} 4880 -320 0 0 {name=l134 lab=out}
N 4720 -290 4720 -240 {}
N 4720 -240 4820 -240 {}
N 4820 -240 4920 -240 {}
N 4920 -290 4920 -240 {}
N 4820 -190 4820 -240 {}
N 4920 -240 4980 -240 {}
C {capa.sym} 4980 -210 0 0 {name=cw_ntail value=1f}
C {lab_pin.sym} 4980 -240 0 1 {name=l135 lab=ntail}
C {lab_pin.sym} 4980 -180 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 -460 0 0 {name=Mna l=8u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4720 -490 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 4720 -460 0 1 {name=l138 lab=vdd}
N 4680 -460 4680 -400 {}
N 4680 -400 4720 -400 {}
N 4720 -430 4720 -400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -460 0 0 {name=Mnb l=8u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -490 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 4920 -460 0 1 {name=l140 lab=vdd}
N 4880 -460 4880 -400 {}
N 4880 -400 4920 -400 {}
N 4920 -430 4920 -400 {}
N 4720 -400 4720 -350 {}
N 4920 -400 4920 -350 {}
C {lab_pin.sym} 4640 -400 0 0 {name=l141 lab=na}
N 4640 -400 4680 -400 {}
C {lab_pin.sym} 4980 -400 0 1 {name=l142 lab=nb}
N 4920 -400 4980 -400 {}
T {diodes in weak inversion, so the pair keeps 0.1 V at out 0.85 V} 4545 -540 0 0 0.2 0.2 {}
T {pair of 20 um2 each, 1 uA a side: small, since its gate loads out} 4545 -280 0 0 0.2 0.2 {}
T {2 uA tail} 4845 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 -460 0 0 {name=Mnao l=8u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 -490 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 5120 -460 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 5080 -460 0 0 {name=l145 lab=na}
C {lab_pin.sym} 5120 -430 0 1 {name=l146 lab=nul}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 -460 0 0 {name=Mnbx l=8u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 -490 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 5320 -460 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 5280 -460 0 0 {name=l149 lab=nb}
C {lab_pin.sym} 5320 -430 0 1 {name=l150 lab=pf}
T {na into nul, nb into the PMOS half's pf} 5045 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 -460 0 0 {name=Mpt l=2.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5680 -460 0 0 {name=l151 lab=pbias}
C {lab_pin.sym} 5720 -490 0 0 {name=l152 lab=vdd}
C {lab_pin.sym} 5720 -460 0 1 {name=l153 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -320 0 0 {name=Mp1 l=4u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 -320 0 0 {name=Mp2 l=4u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5620 -320 5640 -320 {}
N 5640 -320 5640 -350 {}
N 5640 -350 5620 -350 {}
N 5820 -320 5840 -320 {}
N 5840 -320 5840 -350 {}
N 5840 -350 5820 -350 {}
C {lab_pin.sym} 5580 -320 0 0 {name=l154 lab=dump}
C {lab_pin.sym} 5780 -320 0 0 {name=l155 lab=out}
N 5620 -350 5620 -400 {}
N 5620 -400 5720 -400 {}
N 5720 -400 5820 -400 {}
N 5820 -350 5820 -400 {}
N 5720 -430 5720 -400 {}
N 5820 -400 5900 -400 {}
C {capa.sym} 5900 -370 0 0 {name=cw_ptail value=1f}
C {lab_pin.sym} 5900 -400 0 1 {name=l156 lab=ptail}
C {lab_pin.sym} 5900 -340 0 1 {name=l157 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -160 0 0 {name=Mpf l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -130 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 5620 -160 0 1 {name=l159 lab=vss}
N 5580 -160 5580 -220 {}
N 5580 -220 5620 -220 {}
N 5620 -190 5620 -220 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 -160 0 0 {name=Mpd l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 -130 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 5820 -160 0 1 {name=l161 lab=vss}
N 5780 -160 5780 -220 {}
N 5780 -220 5820 -220 {}
N 5820 -190 5820 -220 {}
N 5620 -290 5620 -220 {}
N 5820 -290 5820 -220 {}
C {lab_pin.sym} 5540 -220 0 0 {name=l162 lab=pf}
N 5540 -220 5580 -220 {}
C {lab_pin.sym} 5880 -220 0 1 {name=l163 lab=pd}
N 5820 -220 5880 -220 {}
T {diodes 16 um long: a Vgs near 0.5 V keeps the mirrors accurate at 125 C} 5445 -100 0 0 0.2 0.2 {}
T {2 uA tail} 5745 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -160 0 0 {name=Mpfo l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 -130 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 6020 -160 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 5980 -160 0 0 {name=l166 lab=pf}
C {lab_pin.sym} 6020 -190 0 1 {name=l167 lab=nul}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 -160 0 0 {name=Mpdx l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 -130 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 6220 -160 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 6180 -160 0 0 {name=l170 lab=pd}
C {lab_pin.sym} 6220 -190 0 1 {name=l171 lab=na}
T {pf out of nul, pd out of na: nul gains the dump-side currents of both pairs less the out-side ones} 5945 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6500 -300 0 0 {name=Cnul model=cap_cmim w=36.5e-6 l=36.5e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 6500 -330 0 0 {name=l172 lab=nul}
C {lab_pin.sym} 6500 -270 0 0 {name=l173 lab=vss}
T {8 pF, the null loop's slow pole} 6520 -340 0 0 0.2 0.2 {}
C {capa.sym} 6600 -300 0 0 {name=cw_nul value=2f}
C {lab_pin.sym} 6600 -330 0 1 {name=l174 lab=nul}
C {lab_pin.sym} 6600 -270 0 1 {name=l175 lab=vss}
T {2f, runs across the amplifier} 6615 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 -160 0 0 {name=Mtrim l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6780 -160 0 0 {name=l176 lab=nul}
C {lab_pin.sym} 6820 -160 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 6820 -130 0 0 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 -460 0 0 {name=Mtrimref l=2u w=8u ng=1 m=18 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6780 -460 0 0 {name=l179 lab=pbias}
C {lab_pin.sym} 6820 -490 0 0 {name=l180 lab=vdd}
C {lab_pin.sym} 6820 -460 0 1 {name=l181 lab=vdd}
N 6820 -430 6820 -310 {}
N 6820 -310 6820 -190 {}
N 6820 -310 6900 -310 {}
C {lab_pin.sym} 6900 -310 0 1 {name=l182 lab=dump}
T {trim sink, sized so that nul sits near pf, where the mirrors' Vds errors cancel} 6845 -120 0 0 0.2 0.2 {}
T {150 uA into dump, the trim's range} 6845 -540 0 0 0.2 0.2 {}
C {capa.sym} 7100 -300 0 0 {name=cw_na value=1f}
C {lab_pin.sym} 7100 -330 0 1 {name=l183 lab=na}
C {lab_pin.sym} 7100 -270 0 1 {name=l184 lab=vss}
C {capa.sym} 7200 -300 0 0 {name=cw_nb value=1f}
C {lab_pin.sym} 7200 -330 0 1 {name=l185 lab=nb}
C {lab_pin.sym} 7200 -270 0 1 {name=l186 lab=vss}
C {capa.sym} 7300 -300 0 0 {name=cw_pf value=1f}
C {lab_pin.sym} 7300 -330 0 1 {name=l187 lab=pf}
C {lab_pin.sym} 7300 -270 0 1 {name=l188 lab=vss}
C {capa.sym} 7400 -300 0 0 {name=cw_pd value=1f}
C {lab_pin.sym} 7400 -330 0 1 {name=l189 lab=pd}
C {lab_pin.sym} 7400 -270 0 1 {name=l190 lab=vss}
