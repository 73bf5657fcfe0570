v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {50 uA reference diode, 0.15 V overdrive, long for matching} 140 350 0 0 0.2 0.2 {}
T {1/5 of the diode, 10 uA for the PMOS tails} 460 350 0 0 0.2 0.2 {}
T {10 uA PMOS diode for the amplifier tails} 780 350 0 0 0.2 0.2 {}
T {UP source, 150 uA set by the replica loop, wide for a low Vdsat at out 0.85 V} 1100 350 0 0 0.2 0.2 {}
T {UP switch, bulk on its source to save headroom at out 0.85 V} 1420 350 0 0 0.2 0.2 {}
T {steers the UP current to dump, same as Mup} 1740 350 0 0 0.2 0.2 {}
T {DN switch, small for little channel charge} 2060 350 0 0 0.2 0.2 {}
T {steers the DN current from dump, same as Mdn} 140 670 0 0 0.2 0.2 {}
T {DN source, 3 times the diode: 150 uA} 460 670 0 0 0.2 0.2 {}
T {replica of Msrcp at 1/3 scale} 780 670 0 0 0.2 0.2 {}
T {replica of Mup at 1/3 scale, always on} 1100 670 0 0 0.2 0.2 {}
T {replica of Mdn at 1/3 scale, always on} 1420 670 0 0 0.2 0.2 {}
T {replica of Msrcn at 1/3 scale} 1740 670 0 0 0.2 0.2 {}
T {10 uA tail} 2060 670 0 0 0.2 0.2 {}
T {NMOS pair, serves the upper part of the out range} 140 990 0 0 0.2 0.2 {}
T {NMOS pair, serves the upper part of the out range} 460 990 0 0 0.2 0.2 {}
T {mirror load, long for gain} 780 990 0 0 0.2 0.2 {}
T {mirror load, long for gain} 1100 990 0 0 0.2 0.2 {}
T {10 uA tail} 1420 990 0 0 0.2 0.2 {}
T {PMOS pair, serves the lower part of the out range, bulk on the tail} 1740 990 0 0 0.2 0.2 {}
T {PMOS pair, serves the lower part of the out range, bulk on the tail} 2060 990 0 0 0.2 0.2 {}
T {mirror load, long for gain} 140 1310 0 0 0.2 0.2 {}
T {mirror load, long for gain} 460 1310 0 0 0.2 0.2 {}
T {2 kohm, moves the Miller zero past the loop crossover} 780 1310 0 0 0.2 0.2 {}
T {3 pF Miller capacitor, splits the vbp and rep poles} 1100 1310 0 0 0.2 0.2 {}
T {20 uA tail} 1420 1310 0 0 0.2 0.2 {}
T {NMOS pair} 1740 1310 0 0 0.2 0.2 {}
T {NMOS pair} 2060 1310 0 0 0.2 0.2 {}
T {mirror load} 140 1630 0 0 0.2 0.2 {}
T {mirror load} 460 1630 0 0 0.2 0.2 {}
T {20 uA tail} 780 1630 0 0 0.2 0.2 {}
T {PMOS pair} 1100 1630 0 0 0.2 0.2 {}
T {PMOS pair} 1420 1630 0 0 0.2 0.2 {}
T {mirror load} 1740 1630 0 0 0.2 0.2 {}
T {mirror load} 2060 1630 0 0 0.2 0.2 {}
T {0.3 pF, holds dump through the switching edges} 140 1950 0 0 0.2 0.2 {}
T {0.5 pF, keeps switch kicks off the NMOS gates} 460 1950 0 0 0.2 0.2 {}
T {3f, switch pair node} 780 1950 0 0 0.2 0.2 {}
T {3f, switch pair node} 1100 1950 0 0 0.2 0.2 {}
T {3f, local} 1420 1950 0 0 0.2 0.2 {}
T {8f, runs to both PMOS sources} 1740 1950 0 0 0.2 0.2 {}
T {4f, runs to both tails} 2060 1950 0 0 0.2 0.2 {}
T {1f, local} 140 2270 0 0 0.2 0.2 {}
T {1f, local} 460 2270 0 0 0.2 0.2 {}
T {3f, amplifier input} 780 2270 0 0 0.2 0.2 {}
T {2f, local} 1100 2270 0 0 0.2 0.2 {}
T {1f, local} 1420 2270 0 0 0.2 0.2 {}
T {1f, local} 1740 2270 0 0 0.2 0.2 {}
T {1f, local} 2060 2270 0 0 0.2 0.2 {}
T {1f, local} 140 2590 0 0 0.2 0.2 {}
T {1f, local} 460 2590 0 0 0.2 0.2 {}
T {1f, local} 780 2590 0 0 0.2 0.2 {}
T {1f, local} 1100 2590 0 0 0.2 0.2 {}
T {1f, local} 1420 2590 0 0 0.2 0.2 {}
C {ipin.sym} -200 40 0 0 {name=p1 lab=up}
C {ipin.sym} -200 80 0 0 {name=p2 lab=upb}
C {ipin.sym} -200 120 0 0 {name=p3 lab=dn}
C {ipin.sym} -200 160 0 0 {name=p4 lab=dnb}
C {iopin.sym} -200 200 0 0 {name=p5 lab=out}
C {ipin.sym} -200 240 0 0 {name=p6 lab=iref}
C {iopin.sym} -200 280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 320 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=Mbias l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 180 300 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 220 330 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=Mpbias l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 500 300 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 540 330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 540 300 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 300 0 0 {name=Mpdiode l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 330 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 820 300 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 860 270 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 860 300 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 300 0 0 {name=Msrcp l=2u w=20u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 330 0 0 {name=l13 lab=srcp}
C {lab_pin.sym} 1140 300 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 1180 270 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 300 0 0 {name=Mup l=0.13u w=3u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 330 0 0 {name=l17 lab=out}
C {lab_pin.sym} 1460 300 0 0 {name=l18 lab=upb}
C {lab_pin.sym} 1500 270 0 0 {name=l19 lab=srcp}
C {lab_pin.sym} 1500 300 0 0 {name=l20 lab=srcp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=Mupdump l=0.13u w=3u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l21 lab=dump}
C {lab_pin.sym} 1780 300 0 0 {name=l22 lab=up}
C {lab_pin.sym} 1820 270 0 0 {name=l23 lab=srcp}
C {lab_pin.sym} 1820 300 0 0 {name=l24 lab=srcp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 300 0 0 {name=Mdn l=0.13u w=1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 270 0 0 {name=l25 lab=out}
C {lab_pin.sym} 2100 300 0 0 {name=l26 lab=dn}
C {lab_pin.sym} 2140 330 0 0 {name=l27 lab=srcn}
C {lab_pin.sym} 2140 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 620 0 0 {name=Mdndump l=0.13u w=1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 590 0 0 {name=l29 lab=dump}
C {lab_pin.sym} 180 620 0 0 {name=l30 lab=dnb}
C {lab_pin.sym} 220 650 0 0 {name=l31 lab=srcn}
C {lab_pin.sym} 220 620 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 620 0 0 {name=Msrcn l=2u w=10u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 590 0 0 {name=l33 lab=srcn}
C {lab_pin.sym} 500 620 0 0 {name=l34 lab=iref}
C {lab_pin.sym} 540 650 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 540 620 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 620 0 0 {name=Mrepp l=2u w=20u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 650 0 0 {name=l37 lab=repp}
C {lab_pin.sym} 820 620 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 860 590 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 860 620 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 620 0 0 {name=Mrepsw l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 650 0 0 {name=l41 lab=rep}
C {lab_pin.sym} 1140 620 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1180 590 0 0 {name=l43 lab=repp}
C {lab_pin.sym} 1180 620 0 0 {name=l44 lab=repp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 620 0 0 {name=Mrepnsw l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 590 0 0 {name=l45 lab=rep}
C {lab_pin.sym} 1460 620 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1500 650 0 0 {name=l47 lab=repn}
C {lab_pin.sym} 1500 620 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 620 0 0 {name=Mrepn l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 590 0 0 {name=l49 lab=repn}
C {lab_pin.sym} 1780 620 0 0 {name=l50 lab=iref}
C {lab_pin.sym} 1820 650 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1820 620 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 620 0 0 {name=Mtail1n l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 590 0 0 {name=l53 lab=tail1n}
C {lab_pin.sym} 2100 620 0 0 {name=l54 lab=iref}
C {lab_pin.sym} 2140 650 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2140 620 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 940 0 0 {name=Min1np l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 910 0 0 {name=l57 lab=fold1n}
C {lab_pin.sym} 180 940 0 0 {name=l58 lab=rep}
C {lab_pin.sym} 220 970 0 0 {name=l59 lab=tail1n}
C {lab_pin.sym} 220 940 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 940 0 0 {name=Min1nm l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 910 0 0 {name=l61 lab=vbp}
C {lab_pin.sym} 500 940 0 0 {name=l62 lab=out}
C {lab_pin.sym} 540 970 0 0 {name=l63 lab=tail1n}
C {lab_pin.sym} 540 940 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 940 0 0 {name=Mload1p l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 0 {name=l65 lab=fold1n}
C {lab_pin.sym} 820 940 0 0 {name=l66 lab=fold1n}
C {lab_pin.sym} 860 910 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 860 940 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 940 0 0 {name=Mout1p l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 970 0 0 {name=l69 lab=vbp}
C {lab_pin.sym} 1140 940 0 0 {name=l70 lab=fold1n}
C {lab_pin.sym} 1180 910 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1180 940 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 940 0 0 {name=Mtail1p l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l73 lab=tail1p}
C {lab_pin.sym} 1460 940 0 0 {name=l74 lab=pbias}
C {lab_pin.sym} 1500 910 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1500 940 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 940 0 0 {name=Min1pp l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l77 lab=fold1p}
C {lab_pin.sym} 1780 940 0 0 {name=l78 lab=rep}
C {lab_pin.sym} 1820 910 0 0 {name=l79 lab=tail1p}
C {lab_pin.sym} 1820 940 0 0 {name=l80 lab=tail1p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 940 0 0 {name=Min1pm l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 970 0 0 {name=l81 lab=vbp}
C {lab_pin.sym} 2100 940 0 0 {name=l82 lab=out}
C {lab_pin.sym} 2140 910 0 0 {name=l83 lab=tail1p}
C {lab_pin.sym} 2140 940 0 0 {name=l84 lab=tail1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1260 0 0 {name=Mload1n l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1230 0 0 {name=l85 lab=fold1p}
C {lab_pin.sym} 180 1260 0 0 {name=l86 lab=fold1p}
C {lab_pin.sym} 220 1290 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 220 1260 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1260 0 0 {name=Mout1n l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1230 0 0 {name=l89 lab=vbp}
C {lab_pin.sym} 500 1260 0 0 {name=l90 lab=fold1p}
C {lab_pin.sym} 540 1290 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 540 1260 0 0 {name=l92 lab=vss}
C {sg13g2_pr/rppd.sym} 840 1260 0 0 {name=Rzero w=0.5e-6 l=3.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1230 0 0 {name=l93 lab=vbp}
C {lab_pin.sym} 840 1290 0 0 {name=l94 lab=miller}
C {sg13g2_pr/cap_cmim.sym} 1160 1260 0 0 {name=Cmiller model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 1230 0 0 {name=l95 lab=miller}
C {lab_pin.sym} 1160 1290 0 0 {name=l96 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1260 0 0 {name=Mtail2n l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1230 0 0 {name=l97 lab=tail2n}
C {lab_pin.sym} 1460 1260 0 0 {name=l98 lab=iref}
C {lab_pin.sym} 1500 1290 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1500 1260 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1260 0 0 {name=Min2np l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 0 {name=l101 lab=fold2n}
C {lab_pin.sym} 1780 1260 0 0 {name=l102 lab=out}
C {lab_pin.sym} 1820 1290 0 0 {name=l103 lab=tail2n}
C {lab_pin.sym} 1820 1260 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 1260 0 0 {name=Min2nm l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 1230 0 0 {name=l105 lab=dump}
C {lab_pin.sym} 2100 1260 0 0 {name=l106 lab=dump}
C {lab_pin.sym} 2140 1290 0 0 {name=l107 lab=tail2n}
C {lab_pin.sym} 2140 1260 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1580 0 0 {name=Mload2p l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1610 0 0 {name=l109 lab=fold2n}
C {lab_pin.sym} 180 1580 0 0 {name=l110 lab=fold2n}
C {lab_pin.sym} 220 1550 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 220 1580 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1580 0 0 {name=Mout2p l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1610 0 0 {name=l113 lab=dump}
C {lab_pin.sym} 500 1580 0 0 {name=l114 lab=fold2n}
C {lab_pin.sym} 540 1550 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 540 1580 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1580 0 0 {name=Mtail2p l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1610 0 0 {name=l117 lab=tail2p}
C {lab_pin.sym} 820 1580 0 0 {name=l118 lab=pbias}
C {lab_pin.sym} 860 1550 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 860 1580 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1580 0 0 {name=Min2pp l=0.5u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1610 0 0 {name=l121 lab=fold2p}
C {lab_pin.sym} 1140 1580 0 0 {name=l122 lab=out}
C {lab_pin.sym} 1180 1550 0 0 {name=l123 lab=tail2p}
C {lab_pin.sym} 1180 1580 0 0 {name=l124 lab=tail2p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1580 0 0 {name=Min2pm l=0.5u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1610 0 0 {name=l125 lab=dump}
C {lab_pin.sym} 1460 1580 0 0 {name=l126 lab=dump}
C {lab_pin.sym} 1500 1550 0 0 {name=l127 lab=tail2p}
C {lab_pin.sym} 1500 1580 0 0 {name=l128 lab=tail2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1580 0 0 {name=Mload2n l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1550 0 0 {name=l129 lab=fold2p}
C {lab_pin.sym} 1780 1580 0 0 {name=l130 lab=fold2p}
C {lab_pin.sym} 1820 1610 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1820 1580 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 1580 0 0 {name=Mout2n l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 1550 0 0 {name=l133 lab=dump}
C {lab_pin.sym} 2100 1580 0 0 {name=l134 lab=fold2p}
C {lab_pin.sym} 2140 1610 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2140 1580 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 1900 0 0 {name=Cdump model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1870 0 0 {name=l137 lab=dump}
C {lab_pin.sym} 200 1930 0 0 {name=l138 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 1900 0 0 {name=Cbias model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1870 0 0 {name=l139 lab=iref}
C {lab_pin.sym} 520 1930 0 0 {name=l140 lab=vss}
C {capa.sym} 840 1900 0 0 {name=cw_srcp value=3f}
C {lab_pin.sym} 840 1870 0 0 {name=l141 lab=srcp}
C {lab_pin.sym} 840 1930 0 0 {name=l142 lab=vss}
C {capa.sym} 1160 1900 0 0 {name=cw_srcn value=3f}
C {lab_pin.sym} 1160 1870 0 0 {name=l143 lab=srcn}
C {lab_pin.sym} 1160 1930 0 0 {name=l144 lab=vss}
C {capa.sym} 1480 1900 0 0 {name=cw_dump value=3f}
C {lab_pin.sym} 1480 1870 0 0 {name=l145 lab=dump}
C {lab_pin.sym} 1480 1930 0 0 {name=l146 lab=vss}
C {capa.sym} 1800 1900 0 0 {name=cw_vbp value=8f}
C {lab_pin.sym} 1800 1870 0 0 {name=l147 lab=vbp}
C {lab_pin.sym} 1800 1930 0 0 {name=l148 lab=vss}
C {capa.sym} 2120 1900 0 0 {name=cw_pbias value=4f}
C {lab_pin.sym} 2120 1870 0 0 {name=l149 lab=pbias}
C {lab_pin.sym} 2120 1930 0 0 {name=l150 lab=vss}
C {capa.sym} 200 2220 0 0 {name=cw_repp value=1f}
C {lab_pin.sym} 200 2190 0 0 {name=l151 lab=repp}
C {lab_pin.sym} 200 2250 0 0 {name=l152 lab=vss}
C {capa.sym} 520 2220 0 0 {name=cw_repn value=1f}
C {lab_pin.sym} 520 2190 0 0 {name=l153 lab=repn}
C {lab_pin.sym} 520 2250 0 0 {name=l154 lab=vss}
C {capa.sym} 840 2220 0 0 {name=cw_rep value=3f}
C {lab_pin.sym} 840 2190 0 0 {name=l155 lab=rep}
C {lab_pin.sym} 840 2250 0 0 {name=l156 lab=vss}
C {capa.sym} 1160 2220 0 0 {name=cw_miller value=2f}
C {lab_pin.sym} 1160 2190 0 0 {name=l157 lab=miller}
C {lab_pin.sym} 1160 2250 0 0 {name=l158 lab=vss}
C {capa.sym} 1480 2220 0 0 {name=cw_tail1n value=1f}
C {lab_pin.sym} 1480 2190 0 0 {name=l159 lab=tail1n}
C {lab_pin.sym} 1480 2250 0 0 {name=l160 lab=vss}
C {capa.sym} 1800 2220 0 0 {name=cw_tail1p value=1f}
C {lab_pin.sym} 1800 2190 0 0 {name=l161 lab=tail1p}
C {lab_pin.sym} 1800 2250 0 0 {name=l162 lab=vss}
C {capa.sym} 2120 2220 0 0 {name=cw_fold1n value=1f}
C {lab_pin.sym} 2120 2190 0 0 {name=l163 lab=fold1n}
C {lab_pin.sym} 2120 2250 0 0 {name=l164 lab=vss}
C {capa.sym} 200 2540 0 0 {name=cw_fold1p value=1f}
C {lab_pin.sym} 200 2510 0 0 {name=l165 lab=fold1p}
C {lab_pin.sym} 200 2570 0 0 {name=l166 lab=vss}
C {capa.sym} 520 2540 0 0 {name=cw_tail2n value=1f}
C {lab_pin.sym} 520 2510 0 0 {name=l167 lab=tail2n}
C {lab_pin.sym} 520 2570 0 0 {name=l168 lab=vss}
C {capa.sym} 840 2540 0 0 {name=cw_tail2p value=1f}
C {lab_pin.sym} 840 2510 0 0 {name=l169 lab=tail2p}
C {lab_pin.sym} 840 2570 0 0 {name=l170 lab=vss}
C {capa.sym} 1160 2540 0 0 {name=cw_fold2n value=1f}
C {lab_pin.sym} 1160 2510 0 0 {name=l171 lab=fold2n}
C {lab_pin.sym} 1160 2570 0 0 {name=l172 lab=vss}
C {capa.sym} 1480 2540 0 0 {name=cw_fold2p value=1f}
C {lab_pin.sym} 1480 2510 0 0 {name=l173 lab=fold2p}
C {lab_pin.sym} 1480 2570 0 0 {name=l174 lab=vss}
