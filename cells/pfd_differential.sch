v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -2000 -200 0 0 {name=p1 lab=ref}
C {ipin.sym} -2000 600 0 0 {name=p2 lab=fb}
C {iopin.sym} -200 900 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 940 0 0 {name=p4 lab=vss}
T {UP flip-flop: rising ref sets up_state, rst clears it} 0 -720 0 0 0.2 0.2 {}
C {capa.sym} 220 -370 0 0 {name=cw_up_clk value=3f}
C {lab_pin.sym} 220 -340 0 0 {name=l9 lab=vss}
T {3f, to both stages} 230 -355 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -490 0 0 {name=Mup_arm1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -490 0 1 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -430 0 0 {name=Mup_arm2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l11 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -340 0 0 {name=Mup_clr l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -340 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 420 -520 0 0 {name=l13 lab=vdd}
N 420 -460 420 -460 {}
C {lab_pin.sym} 420 -310 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 220 -400 0 1 {name=l15 lab=up_clk}
C {lab_pin.sym} 380 -490 0 0 {name=l16 lab=up_clk}
C {lab_pin.sym} 380 -430 0 0 {name=l17 lab=rst}
C {lab_pin.sym} 380 -340 0 0 {name=l18 lab=rst}
T {arming pull-up, 1.5 um, 10x least area, its mismatch moves the arming edge} 470 -540 0 0 0.15 0.15 {}
T {clear, 4.5 um, 30x least area, ends the pulse} 470 -320 0 0 0.15 0.15 {}
N 420 -400 420 -385 {}
N 420 -385 420 -370 {}
C {lab_pin.sym} 420 -385 0 1 {name=l19 lab=up_x}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -490 0 0 {name=Mup_set l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -490 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -490 0 0 {name=Mup_keep l=0.5u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -490 0 1 {name=l21 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -370 0 0 {name=Mup_clk l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -370 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -310 0 0 {name=Mup_eval l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -310 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 720 -520 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 880 -520 0 0 {name=l25 lab=vdd}
N 720 -460 720 -430 {}
N 720 -430 720 -400 {}
N 720 -340 720 -340 {}
C {lab_pin.sym} 720 -280 0 0 {name=l26 lab=vss}
N 880 -460 880 -430 {}
N 880 -430 720 -430 {}
N 420 -385 600 -385 {}
N 600 -385 600 -490 {}
N 600 -490 680 -490 {}
N 600 -385 600 -310 {}
N 600 -310 680 -310 {}
C {lab_pin.sym} 680 -370 0 0 {name=l27 lab=up_clk}
C {lab_pin.sym} 840 -490 0 0 {name=l28 lab=up_state}
T {set and evaluate, 4.5 um, 30x least area, clock-to-Q path} 560 -550 0 0 0.15 0.15 {}
T {weak keeper, 0.9/0.5 um, holds y high while the clock is low} 880 -520 0 0 0.15 0.15 {}
C {capa.sym} 1000 -400 0 0 {name=cw_up_y value=2f}
C {lab_pin.sym} 1000 -370 0 0 {name=l29 lab=vss}
T {2f, also runs to the reset gate} 1010 -385 0 0 0.12 0.12 {}
N 880 -430 1000 -430 {}
C {lab_pin.sym} 1000 -430 0 0 {name=l30 lab=up_y}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -460 0 0 {name=Mup_stp l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -460 0 1 {name=l31 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -340 0 0 {name=Mup_stn l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -340 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1180 -490 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 -310 0 0 {name=l34 lab=vss}
N 1180 -430 1180 -400 {}
N 1180 -400 1180 -370 {}
N 1140 -460 1140 -400 {}
N 1140 -400 1140 -340 {}
T {state, 4.5/9 um, clock-to-Q path} 1120 -520 0 0 0.15 0.15 {}
N 1000 -430 1100 -430 {}
N 1100 -430 1100 -400 {}
N 1100 -400 1140 -400 {}
C {lab_pin.sym} 1180 -400 0 1 {name=l35 lab=up_state}
N 1180 -400 1260 -400 {}
C {capa.sym} 1100 -170 0 0 {name=cw_up_state value=3f}
C {lab_pin.sym} 1100 -140 0 0 {name=l36 lab=vss}
T {3f, to the drivers and busy} 1110 -155 0 0 0.12 0.12 {}
C {lab_pin.sym} 1100 -200 0 0 {name=l37 lab=up_state}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=Mup_tgn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -300 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -300 0 0 {name=Mup_tgp l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -300 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1380 -300 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 1540 -300 0 0 {name=l41 lab=vss}
N 1260 -400 1260 -330 {}
N 1260 -330 1420 -330 {}
N 1420 -330 1580 -330 {}
N 1420 -270 1580 -270 {}
T {always-on pass gate, 1.5/3.0 um, delays the active-low path by one inverter} 1500 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -630 0 0 {name=Mup_invp l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -510 0 0 {name=Mup_invn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -510 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1420 -660 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1420 -480 0 0 {name=l45 lab=vss}
N 1420 -600 1420 -570 {}
N 1420 -570 1420 -540 {}
N 1380 -630 1380 -570 {}
N 1380 -570 1380 -510 {}
T {complement, as the state inverter} 1360 -690 0 0 0.15 0.15 {}
N 1260 -400 1330 -400 {}
N 1330 -400 1330 -570 {}
N 1330 -570 1380 -570 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -860 0 0 {name=Mup_xap l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -860 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -740 0 0 {name=Mup_xan l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -740 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1720 -890 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1720 -710 0 0 {name=l49 lab=vss}
N 1720 -830 1720 -800 {}
N 1720 -800 1720 -770 {}
N 1680 -860 1680 -800 {}
N 1680 -800 1680 -740 {}
T {weak cross-coupled pair, aligns the two edges} 1660 -920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -860 0 0 {name=Mup_xbp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -860 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -740 0 0 {name=Mup_xbn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -740 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1920 -890 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1920 -710 0 0 {name=l53 lab=vss}
N 1920 -830 1920 -800 {}
N 1920 -800 1920 -770 {}
N 1880 -860 1880 -800 {}
N 1880 -800 1880 -740 {}
T {as xa} 1860 -920 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 -800 0 0 {name=l54 lab=up_pass}
C {lab_pin.sym} 1720 -800 0 1 {name=l55 lab=up_stateb}
C {lab_pin.sym} 1880 -800 0 0 {name=l56 lab=up_stateb}
C {lab_pin.sym} 1920 -800 0 1 {name=l57 lab=up_pass}
C {lab_pin.sym} 1420 -570 0 1 {name=l58 lab=up_stateb}
C {lab_pin.sym} 1580 -270 0 1 {name=l59 lab=up_pass}
C {capa.sym} 1460 -540 0 0 {name=cw_up_stateb value=2f}
C {lab_pin.sym} 1460 -510 0 0 {name=l60 lab=vss}
T {2f, local} 1470 -525 0 0 0.12 0.12 {}
N 1420 -570 1460 -570 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -630 0 0 {name=Mup_lop l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -630 0 1 {name=l61 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -510 0 0 {name=Mup_lon l=0.13u w=13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -510 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1920 -660 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1920 -480 0 0 {name=l64 lab=vss}
N 1920 -600 1920 -570 {}
N 1920 -570 1920 -540 {}
N 1880 -630 1880 -570 {}
N 1880 -570 1880 -510 {}
T {active-low driver, 13/3.6 um, fast fall turns the UP main switch on early} 1860 -690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -290 0 0 {name=Mup_hip l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -290 0 1 {name=l65 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -170 0 0 {name=Mup_hin l=0.13u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -170 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1920 -320 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1920 -140 0 0 {name=l68 lab=vss}
N 1920 -260 1920 -230 {}
N 1920 -230 1920 -200 {}
N 1880 -290 1880 -230 {}
N 1880 -230 1880 -170 {}
T {active-high driver, 9/4.5 um, the rise of dn sets the balance at slow against typical} 1860 -350 0 0 0.15 0.15 {}
C {lab_pin.sym} 1880 -570 0 0 {name=l69 lab=up_pass}
C {lab_pin.sym} 1880 -230 0 0 {name=l70 lab=up_stateb}
N 1920 -570 2100 -570 {}
N 1920 -230 2100 -230 {}
C {opin.sym} 2100 -570 0 0 {name=p5 lab=upb}
C {opin.sym} 2100 -230 0 0 {name=p6 lab=up}
C {capa.sym} 2040 -540 0 0 {name=cw_upb value=6f}
C {lab_pin.sym} 2040 -510 0 0 {name=l71 lab=vss}
T {6f, to the pump} 2050 -525 0 0 0.12 0.12 {}
C {capa.sym} 2040 -200 0 0 {name=cw_up value=6f}
C {lab_pin.sym} 2040 -170 0 0 {name=l72 lab=vss}
T {6f, to the pump} 2050 -185 0 0 0.12 0.12 {}
T {DN flip-flop, the same circuit on fb} 0 100 0 0 0.2 0.2 {}
C {capa.sym} 220 430 0 0 {name=cw_dn_clk value=3f}
C {lab_pin.sym} 220 460 0 0 {name=l81 lab=vss}
T {3f, to both stages} 230 445 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 310 0 0 {name=Mdn_arm1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 310 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 370 0 0 {name=Mdn_arm2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l83 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 460 0 0 {name=Mdn_clr l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 460 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 420 280 0 0 {name=l85 lab=vdd}
N 420 340 420 340 {}
C {lab_pin.sym} 420 490 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l87 lab=dn_clk}
C {lab_pin.sym} 380 310 0 0 {name=l88 lab=dn_clk}
C {lab_pin.sym} 380 370 0 0 {name=l89 lab=rst}
C {lab_pin.sym} 380 460 0 0 {name=l90 lab=rst}
T {arming pull-up, 1.5 um, 10x least area, its mismatch moves the arming edge} 470 260 0 0 0.15 0.15 {}
T {clear, 4.5 um, 30x least area, ends the pulse} 470 480 0 0 0.15 0.15 {}
N 420 400 420 415 {}
N 420 415 420 430 {}
C {lab_pin.sym} 420 415 0 1 {name=l91 lab=dn_x}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 310 0 0 {name=Mdn_set l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 310 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 310 0 0 {name=Mdn_keep l=0.5u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 310 0 1 {name=l93 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 430 0 0 {name=Mdn_clk l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 430 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 490 0 0 {name=Mdn_eval l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 490 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 720 280 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 880 280 0 0 {name=l97 lab=vdd}
N 720 340 720 370 {}
N 720 370 720 400 {}
N 720 460 720 460 {}
C {lab_pin.sym} 720 520 0 0 {name=l98 lab=vss}
N 880 340 880 370 {}
N 880 370 720 370 {}
N 420 415 600 415 {}
N 600 415 600 310 {}
N 600 310 680 310 {}
N 600 415 600 490 {}
N 600 490 680 490 {}
C {lab_pin.sym} 680 430 0 0 {name=l99 lab=dn_clk}
C {lab_pin.sym} 840 310 0 0 {name=l100 lab=dn_state}
T {set and evaluate, 4.5 um, 30x least area, clock-to-Q path} 560 250 0 0 0.15 0.15 {}
T {weak keeper, 0.9/0.5 um, holds y high while the clock is low} 880 280 0 0 0.15 0.15 {}
C {capa.sym} 1000 400 0 0 {name=cw_dn_y value=2f}
C {lab_pin.sym} 1000 430 0 0 {name=l101 lab=vss}
T {2f, also runs to the reset gate} 1010 415 0 0 0.12 0.12 {}
N 880 370 1000 370 {}
C {lab_pin.sym} 1000 370 0 0 {name=l102 lab=dn_y}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 340 0 0 {name=Mdn_stp l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 340 0 1 {name=l103 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 460 0 0 {name=Mdn_stn l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 460 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 1180 310 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1180 490 0 0 {name=l106 lab=vss}
N 1180 370 1180 400 {}
N 1180 400 1180 430 {}
N 1140 340 1140 400 {}
N 1140 400 1140 460 {}
T {state, 4.5/9 um, clock-to-Q path} 1120 280 0 0 0.15 0.15 {}
N 1000 370 1100 370 {}
N 1100 370 1100 400 {}
N 1100 400 1140 400 {}
C {lab_pin.sym} 1180 400 0 1 {name=l107 lab=dn_state}
N 1180 400 1260 400 {}
C {capa.sym} 1100 630 0 0 {name=cw_dn_state value=3f}
C {lab_pin.sym} 1100 660 0 0 {name=l108 lab=vss}
T {3f, to the drivers and busy} 1110 645 0 0 0.12 0.12 {}
C {lab_pin.sym} 1100 600 0 0 {name=l109 lab=dn_state}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=Mdn_tgn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 500 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 500 0 0 {name=Mdn_tgp l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 500 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1380 500 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 1540 500 0 0 {name=l113 lab=vss}
N 1260 400 1260 470 {}
N 1260 470 1420 470 {}
N 1420 470 1580 470 {}
N 1420 530 1580 530 {}
T {always-on pass gate, 1.5/3.0 um, delays the active-low path by one inverter} 1500 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 170 0 0 {name=Mdn_invp l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 290 0 0 {name=Mdn_invn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1420 140 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 1420 320 0 0 {name=l117 lab=vss}
N 1420 200 1420 230 {}
N 1420 230 1420 260 {}
N 1380 170 1380 230 {}
N 1380 230 1380 290 {}
T {complement, as the state inverter} 1360 110 0 0 0.15 0.15 {}
N 1260 400 1330 400 {}
N 1330 400 1330 230 {}
N 1330 230 1380 230 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 740 0 0 {name=Mdn_xap l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 740 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 860 0 0 {name=Mdn_xan l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 860 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1720 710 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 1720 890 0 0 {name=l121 lab=vss}
N 1720 770 1720 800 {}
N 1720 800 1720 830 {}
N 1680 740 1680 800 {}
N 1680 800 1680 860 {}
T {weak cross-coupled pair, aligns the two edges} 1660 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 740 0 0 {name=Mdn_xbp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 740 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 860 0 0 {name=Mdn_xbn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 860 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1920 710 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 1920 890 0 0 {name=l125 lab=vss}
N 1920 770 1920 800 {}
N 1920 800 1920 830 {}
N 1880 740 1880 800 {}
N 1880 800 1880 860 {}
T {as xa} 1860 680 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 800 0 0 {name=l126 lab=dn_pass}
C {lab_pin.sym} 1720 800 0 1 {name=l127 lab=dn_stateb}
C {lab_pin.sym} 1880 800 0 0 {name=l128 lab=dn_stateb}
C {lab_pin.sym} 1920 800 0 1 {name=l129 lab=dn_pass}
C {lab_pin.sym} 1420 230 0 1 {name=l130 lab=dn_stateb}
C {lab_pin.sym} 1580 530 0 1 {name=l131 lab=dn_pass}
C {capa.sym} 1460 260 0 0 {name=cw_dn_stateb value=2f}
C {lab_pin.sym} 1460 290 0 0 {name=l132 lab=vss}
T {2f, local} 1470 275 0 0 0.12 0.12 {}
N 1420 230 1460 230 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 170 0 0 {name=Mdn_lop l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=l133 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 290 0 0 {name=Mdn_lon l=0.13u w=13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 290 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1920 140 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1920 320 0 0 {name=l136 lab=vss}
N 1920 200 1920 230 {}
N 1920 230 1920 260 {}
N 1880 170 1880 230 {}
N 1880 230 1880 290 {}
T {active-low driver, 13/3.6 um, fast fall turns the UP main switch on early} 1860 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 510 0 0 {name=Mdn_hip l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 510 0 1 {name=l137 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 630 0 0 {name=Mdn_hin l=0.13u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 630 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 1920 480 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1920 660 0 0 {name=l140 lab=vss}
N 1920 540 1920 570 {}
N 1920 570 1920 600 {}
N 1880 510 1880 570 {}
N 1880 570 1880 630 {}
T {active-high driver, 9/4.5 um, the rise of dn sets the balance at slow against typical} 1860 450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1880 230 0 0 {name=l141 lab=dn_pass}
C {lab_pin.sym} 1880 570 0 0 {name=l142 lab=dn_stateb}
N 1920 230 2100 230 {}
N 1920 570 2100 570 {}
C {opin.sym} 2100 230 0 0 {name=p7 lab=dnb}
C {opin.sym} 2100 570 0 0 {name=p8 lab=dn}
C {capa.sym} 2040 260 0 0 {name=cw_dnb value=6f}
C {lab_pin.sym} 2040 290 0 0 {name=l143 lab=vss}
T {6f, to the pump} 2050 275 0 0 0.12 0.12 {}
C {capa.sym} 2040 600 0 0 {name=cw_dn value=6f}
C {lab_pin.sym} 2040 630 0 0 {name=l144 lab=vss}
T {6f, to the pump} 2050 615 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Mnor_p1 l=0.2u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 1 {name=l145 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 60 0 0 {name=Mnor_p2 l=0.2u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 60 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 180 0 0 {name=Mnor_n1 l=0.2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 180 0 1 {name=l147 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 180 0 0 {name=Mnor_n2 l=0.2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 180 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 1020 -30 0 0 {name=l149 lab=vdd}
N 1020 30 1020 30 {}
N 1020 90 1020 120 {}
N 1020 120 1020 150 {}
N 1020 120 1180 120 {}
N 1180 120 1180 150 {}
C {lab_pin.sym} 1020 210 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 1180 210 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l152 lab=up_y}
C {lab_pin.sym} 980 180 0 0 {name=l153 lab=up_y}
C {lab_pin.sym} 980 60 0 0 {name=l154 lab=dn_y}
C {lab_pin.sym} 1140 180 0 0 {name=l155 lab=dn_y}
C {lab_pin.sym} 1180 120 0 1 {name=l156 lab=rst}
C {capa.sym} 1260 150 0 0 {name=cw_rst value=4f}
C {lab_pin.sym} 1260 180 0 0 {name=l157 lab=vss}
T {4f, runs to both flip-flops} 1270 165 0 0 0.12 0.12 {}
N 1180 120 1260 120 {}
T {reset NOR of both y nodes, 3/9 um for three times the clear load, 0.2 um long so that both states settle before the clear, 101 ps of pulse at fast} 900 -60 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 300 900 0 0 {name=xsd1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 500 900 0 0 {name=xsd2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 900 0 0 {name=l158 lab=up_clk}
N 340 900 460 900 {}
N 540 900 710 900 {}
C {capa.sym} 400 930 0 0 {name=cw_ref_d1 value=1f}
C {lab_pin.sym} 400 960 0 0 {name=l159 lab=vss}
T {1f, local} 410 945 0 0 0.12 0.12 {}
C {capa.sym} 640 930 0 0 {name=cw_ref_late value=2f}
C {lab_pin.sym} 640 960 0 0 {name=l160 lab=vss}
T {2f, local} 650 945 0 0 0.12 0.12 {}
C {lab_pin.sym} 400 900 0 0 {name=l161 lab=ref_d1}
C {lab_pin.sym} 640 900 0 0 {name=l162 lab=ref_late}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 600 1100 0 0 {name=xany VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 1080 0 0 {name=l163 lab=up_state}
C {lab_pin.sym} 540 1120 0 0 {name=l164 lab=dn_state}
N 660 1100 700 1100 {}
N 700 1100 700 920 {}
N 700 920 710 920 {}
C {capa.sym} 760 1190 0 0 {name=cw_busy value=2f}
C {lab_pin.sym} 760 1220 0 0 {name=l165 lab=vss}
T {2f, local} 770 1205 0 0 0.12 0.12 {}
C {lab_pin.sym} 760 1160 0 0 {name=l166 lab=busy}
C {lab_pin.sym} 700 1100 0 1 {name=l167 lab=busy}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 920 0 0 {name=xsmp VDD=vdd VSS=vss prefix=sg13g2_}
N 710 940 690 940 {}
C {lab_pin.sym} 690 940 0 0 {name=l168 lab=vdd}
N 890 900 1000 900 {}
C {opin.sym} 1000 900 0 0 {name=p9 lab=lock_smp}
C {lab_pin.sym} 890 920 0 1 {name=l169 lab=lock_smpb}
T {sampler clock after the end of the pulse at every corner, two delay gates from up_clk} 200 800 0 0 0.15 0.15 {}
T {lock sampler, 1 when the detector was not clean} 760 840 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 300 1200 0 0 {name=xsd_load VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 1200 0 0 {name=l170 lab=dn_clk}
C {lab_pin.sym} 340 1200 0 1 {name=l171 lab=dn_late}
T {dummy delay gate, gives dn_clk the load that xsd1 puts on up_clk} 200 1240 0 0 0.15 0.15 {}
T {receiver: ref against mid-supply, three stages and a restoring inverter} -2000 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1800 -460 0 0 {name=Rup_mid1 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1800 -340 0 0 {name=Rup_mid2 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1800 -490 0 0 {name=l1001 lab=vdd}
C {lab_pin.sym} -1800 -310 0 0 {name=l1002 lab=vss}
N -1800 -430 -1800 -400 {}
N -1800 -400 -1800 -370 {}
N -1800 -400 -1720 -400 {}
N -1720 -400 -1720 -370 {}
C {sg13g2_pr/cap_cmim.sym} -1720 -340 0 0 {name=Cup_mid model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1720 -310 0 0 {name=l1003 lab=vss}
C {lab_pin.sym} -1800 -400 0 0 {name=l1004 lab=up_mid}
T {mid-supply reference, two 40 um rppd, 30x30 um MIM takes the kick of the pair} -1860 -570 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1320 -370 0 0 {name=Mup_1a l=0.13u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 -370 0 1 {name=Mup_1b l=0.13u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1300 -370 0 1 {name=l1005 lab=vss}
C {lab_pin.sym} -1140 -370 0 0 {name=l1006 lab=vss}
C {lab_pin.sym} -1100 -370 0 1 {name=l1007 lab=up_mid}
C {sg13g2_pr/rppd.sym} -1300 -460 0 0 {name=Rup_1a w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1140 -460 0 0 {name=Rup_1b w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1300 -490 0 0 {name=l1008 lab=vdd}
C {lab_pin.sym} -1140 -490 0 0 {name=l1009 lab=vdd}
N -1300 -430 -1300 -415 {}
N -1300 -415 -1300 -400 {}
N -1140 -430 -1140 -415 {}
N -1140 -415 -1140 -400 {}
C {lab_pin.sym} -1300 -415 0 0 {name=l1010 lab=up_p1}
C {lab_pin.sym} -1140 -415 0 1 {name=l1011 lab=up_n1}
N -1300 -340 -1220 -340 {}
N -1220 -340 -1140 -340 {}
N -1220 -340 -1220 -310 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1240 -280 0 0 {name=Mup_tail1 l=0.4u w=9.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1260 -280 0 0 {name=l1012 lab=rx_bias}
C {lab_pin.sym} -1220 -280 0 1 {name=l1013 lab=vss}
C {lab_pin.sym} -1220 -250 0 0 {name=l1014 lab=vss}
N -2000 -200 -1340 -200 {}
N -1340 -200 -1340 -370 {}
T {input pair 32/0.13 um, low overdrive, so the edge rate moves its switching point little} -1360 -570 0 0 0.12 0.12 {}
T {rppd loads of 3 squares keep this node's time constant short} -1360 -545 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 -370 0 0 {name=Mup_2a l=0.13u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -370 0 1 {name=Mup_2b l=0.13u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -800 -370 0 1 {name=l1015 lab=vss}
C {lab_pin.sym} -640 -370 0 0 {name=l1016 lab=vss}
C {lab_pin.sym} -840 -370 0 0 {name=l1017 lab=up_p1}
C {lab_pin.sym} -600 -370 0 1 {name=l1018 lab=up_n1}
C {sg13g2_pr/rppd.sym} -800 -460 0 0 {name=Rup_2a w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -640 -460 0 0 {name=Rup_2b w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -800 -490 0 0 {name=l1019 lab=vdd}
C {lab_pin.sym} -640 -490 0 0 {name=l1020 lab=vdd}
N -800 -430 -800 -415 {}
N -800 -415 -800 -400 {}
N -640 -430 -640 -415 {}
N -640 -415 -640 -400 {}
C {lab_pin.sym} -800 -415 0 0 {name=l1021 lab=up_p2}
C {lab_pin.sym} -640 -415 0 1 {name=l1022 lab=up_n2}
N -800 -340 -720 -340 {}
N -720 -340 -640 -340 {}
N -720 -340 -720 -310 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 -280 0 0 {name=Mup_tail2 l=0.4u w=9.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -760 -280 0 0 {name=l1023 lab=rx_bias}
C {lab_pin.sym} -720 -280 0 1 {name=l1024 lab=vss}
C {lab_pin.sym} -720 -250 0 0 {name=l1025 lab=vss}
T {second stage 24/0.13 um, 6-square loads, three times the bias current} -860 -570 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -370 0 0 {name=Mup_3a l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -370 0 1 {name=Mup_3b l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 -370 0 1 {name=l1026 lab=vss}
C {lab_pin.sym} -140 -370 0 0 {name=l1027 lab=vss}
C {lab_pin.sym} -340 -370 0 0 {name=l1028 lab=up_n2}
C {lab_pin.sym} -100 -370 0 1 {name=l1029 lab=up_p2}
N -300 -340 -220 -340 {}
N -220 -340 -140 -340 {}
N -220 -340 -220 -310 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -280 0 0 {name=Mup_tail3 l=0.4u w=9.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 -280 0 0 {name=l1030 lab=rx_bias}
C {lab_pin.sym} -220 -280 0 1 {name=l1031 lab=vss}
C {lab_pin.sym} -220 -250 0 0 {name=l1032 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -460 0 0 {name=Mup_mirror1 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -460 0 1 {name=Mup_mirror2 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -490 0 0 {name=l1033 lab=vdd}
C {lab_pin.sym} -140 -490 0 0 {name=l1034 lab=vdd}
C {lab_pin.sym} -300 -460 0 1 {name=l1035 lab=vdd}
C {lab_pin.sym} -140 -460 0 0 {name=l1036 lab=vdd}
N -300 -430 -300 -415 {}
N -300 -415 -300 -400 {}
N -140 -430 -140 -400 {}
N -340 -460 -340 -510 {}
N -340 -510 -100 -510 {}
N -100 -510 -100 -460 {}
N -340 -460 -340 -415 {}
N -340 -415 -300 -415 {}
T {to one side, 12/0.13 um pair and PMOS mirror} -360 -570 0 0 0.12 0.12 {}
N -140 -400 60 -400 {}
N 60 -460 60 -400 {}
N 60 -400 60 -340 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -460 0 0 {name=Mup_outp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -340 0 0 {name=Mup_outn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -490 0 0 {name=l1037 lab=vdd}
C {lab_pin.sym} 100 -460 0 1 {name=l1038 lab=vdd}
C {lab_pin.sym} 100 -310 0 0 {name=l1039 lab=vss}
C {lab_pin.sym} 100 -340 0 1 {name=l1040 lab=vss}
N 100 -430 100 -400 {}
N 100 -400 100 -370 {}
N 100 -400 220 -400 {}
T {restoring inverter, 2/4 um} 40 -570 0 0 0.12 0.12 {}
T {receiver: fb against mid-supply, three stages and a restoring inverter} -2000 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1800 340 0 0 {name=Rdn_mid1 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1800 460 0 0 {name=Rdn_mid2 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1800 310 0 0 {name=l1041 lab=vdd}
C {lab_pin.sym} -1800 490 0 0 {name=l1042 lab=vss}
N -1800 370 -1800 400 {}
N -1800 400 -1800 430 {}
N -1800 400 -1720 400 {}
N -1720 400 -1720 430 {}
C {sg13g2_pr/cap_cmim.sym} -1720 460 0 0 {name=Cdn_mid model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1720 490 0 0 {name=l1043 lab=vss}
C {lab_pin.sym} -1800 400 0 0 {name=l1044 lab=dn_mid}
T {mid-supply reference, two 40 um rppd, 30x30 um MIM takes the kick of the pair} -1860 230 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1320 430 0 0 {name=Mdn_1a l=0.13u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 430 0 1 {name=Mdn_1b l=0.13u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1300 430 0 1 {name=l1045 lab=vss}
C {lab_pin.sym} -1140 430 0 0 {name=l1046 lab=vss}
C {lab_pin.sym} -1100 430 0 1 {name=l1047 lab=dn_mid}
C {sg13g2_pr/rppd.sym} -1300 340 0 0 {name=Rdn_1a w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1140 340 0 0 {name=Rdn_1b w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1300 310 0 0 {name=l1048 lab=vdd}
C {lab_pin.sym} -1140 310 0 0 {name=l1049 lab=vdd}
N -1300 370 -1300 385 {}
N -1300 385 -1300 400 {}
N -1140 370 -1140 385 {}
N -1140 385 -1140 400 {}
C {lab_pin.sym} -1300 385 0 0 {name=l1050 lab=dn_p1}
C {lab_pin.sym} -1140 385 0 1 {name=l1051 lab=dn_n1}
N -1300 460 -1220 460 {}
N -1220 460 -1140 460 {}
N -1220 460 -1220 490 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1240 520 0 0 {name=Mdn_tail1 l=0.4u w=9.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1260 520 0 0 {name=l1052 lab=rx_bias}
C {lab_pin.sym} -1220 520 0 1 {name=l1053 lab=vss}
C {lab_pin.sym} -1220 550 0 0 {name=l1054 lab=vss}
N -2000 600 -1340 600 {}
N -1340 600 -1340 430 {}
T {input pair 32/0.13 um, low overdrive, so the edge rate moves its switching point little} -1360 230 0 0 0.12 0.12 {}
T {rppd loads of 3 squares keep this node's time constant short} -1360 255 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 430 0 0 {name=Mdn_2a l=0.13u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 430 0 1 {name=Mdn_2b l=0.13u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -800 430 0 1 {name=l1055 lab=vss}
C {lab_pin.sym} -640 430 0 0 {name=l1056 lab=vss}
C {lab_pin.sym} -840 430 0 0 {name=l1057 lab=dn_p1}
C {lab_pin.sym} -600 430 0 1 {name=l1058 lab=dn_n1}
C {sg13g2_pr/rppd.sym} -800 340 0 0 {name=Rdn_2a w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -640 340 0 0 {name=Rdn_2b w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -800 310 0 0 {name=l1059 lab=vdd}
C {lab_pin.sym} -640 310 0 0 {name=l1060 lab=vdd}
N -800 370 -800 385 {}
N -800 385 -800 400 {}
N -640 370 -640 385 {}
N -640 385 -640 400 {}
C {lab_pin.sym} -800 385 0 0 {name=l1061 lab=dn_p2}
C {lab_pin.sym} -640 385 0 1 {name=l1062 lab=dn_n2}
N -800 460 -720 460 {}
N -720 460 -640 460 {}
N -720 460 -720 490 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 520 0 0 {name=Mdn_tail2 l=0.4u w=9.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -760 520 0 0 {name=l1063 lab=rx_bias}
C {lab_pin.sym} -720 520 0 1 {name=l1064 lab=vss}
C {lab_pin.sym} -720 550 0 0 {name=l1065 lab=vss}
T {second stage 24/0.13 um, 6-square loads, three times the bias current} -860 230 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 430 0 0 {name=Mdn_3a l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 430 0 1 {name=Mdn_3b l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 430 0 1 {name=l1066 lab=vss}
C {lab_pin.sym} -140 430 0 0 {name=l1067 lab=vss}
C {lab_pin.sym} -340 430 0 0 {name=l1068 lab=dn_n2}
C {lab_pin.sym} -100 430 0 1 {name=l1069 lab=dn_p2}
N -300 460 -220 460 {}
N -220 460 -140 460 {}
N -220 460 -220 490 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 520 0 0 {name=Mdn_tail3 l=0.4u w=9.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 520 0 0 {name=l1070 lab=rx_bias}
C {lab_pin.sym} -220 520 0 1 {name=l1071 lab=vss}
C {lab_pin.sym} -220 550 0 0 {name=l1072 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 340 0 0 {name=Mdn_mirror1 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 340 0 1 {name=Mdn_mirror2 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 310 0 0 {name=l1073 lab=vdd}
C {lab_pin.sym} -140 310 0 0 {name=l1074 lab=vdd}
C {lab_pin.sym} -300 340 0 1 {name=l1075 lab=vdd}
C {lab_pin.sym} -140 340 0 0 {name=l1076 lab=vdd}
N -300 370 -300 385 {}
N -300 385 -300 400 {}
N -140 370 -140 400 {}
N -340 340 -340 290 {}
N -340 290 -100 290 {}
N -100 290 -100 340 {}
N -340 340 -340 385 {}
N -340 385 -300 385 {}
T {to one side, 12/0.13 um pair and PMOS mirror} -360 230 0 0 0.12 0.12 {}
N -140 400 60 400 {}
N 60 340 60 400 {}
N 60 400 60 460 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 340 0 0 {name=Mdn_outp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 460 0 0 {name=Mdn_outn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 310 0 0 {name=l1077 lab=vdd}
C {lab_pin.sym} 100 340 0 1 {name=l1078 lab=vdd}
C {lab_pin.sym} 100 490 0 0 {name=l1079 lab=vss}
C {lab_pin.sym} 100 460 0 1 {name=l1080 lab=vss}
N 100 370 100 400 {}
N 100 400 100 430 {}
N 100 400 220 400 {}
T {restoring inverter, 2/4 um} 40 230 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} -2200 -60 0 0 {name=Rbias w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -2200 -90 0 0 {name=l1081 lab=vdd}
N -2200 -30 -2200 -15 {}
N -2200 -15 -2200 0 {}
N -2240 -15 -2200 -15 {}
N -2240 -15 -2240 30 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2220 30 0 0 {name=Mbias l=0.4u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2200 30 0 1 {name=l1082 lab=vss}
C {lab_pin.sym} -2200 60 0 0 {name=l1083 lab=vss}
N -2240 -15 -2320 -15 {}
N -2320 -15 -2320 30 {}
C {sg13g2_pr/cap_cmim.sym} -2320 60 0 0 {name=Cbias model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -2320 90 0 0 {name=l1084 lab=vss}
C {lab_pin.sym} -2320 -15 0 0 {name=l1085 lab=rx_bias}
T {tail bias of both receivers, about 110 uA at typical, 30x30 um MIM takes the tails' kick} -2360 -160 0 0 0.12 0.12 {}
T {tails 0.4 um long: the first tail's capacitance sets how far the edge rate moves the delay} -2360 -135 0 0 0.12 0.12 {}
C {capa.sym} -1900 -120 0 0 {name=cw_up_p1 value=2f}
C {lab_pin.sym} -1900 -150 0 0 {name=l1086 lab=up_p1}
C {lab_pin.sym} -1900 -90 0 0 {name=l1087 lab=vss}
C {capa.sym} -1780 -120 0 0 {name=cw_up_n1 value=2f}
C {lab_pin.sym} -1780 -150 0 0 {name=l1088 lab=up_n1}
C {lab_pin.sym} -1780 -90 0 0 {name=l1089 lab=vss}
C {capa.sym} -1660 -120 0 0 {name=cw_up_n2 value=2f}
C {lab_pin.sym} -1660 -150 0 0 {name=l1090 lab=up_n2}
C {lab_pin.sym} -1660 -90 0 0 {name=l1091 lab=vss}
C {capa.sym} -1540 -120 0 0 {name=cw_up_p2 value=2f}
C {lab_pin.sym} -1540 -150 0 0 {name=l1092 lab=up_p2}
C {lab_pin.sym} -1540 -90 0 0 {name=l1093 lab=vss}
C {capa.sym} -1420 -120 0 0 {name=cw_rx_bias value=3f}
C {lab_pin.sym} -1420 -150 0 0 {name=l1094 lab=rx_bias}
C {lab_pin.sym} -1420 -90 0 0 {name=l1095 lab=vss}
T {wire loads} -1940 -70 0 0 0.12 0.12 {}
C {capa.sym} -1900 680 0 0 {name=cw_dn_p1 value=2f}
C {lab_pin.sym} -1900 650 0 0 {name=l1096 lab=dn_p1}
C {lab_pin.sym} -1900 710 0 0 {name=l1097 lab=vss}
C {capa.sym} -1780 680 0 0 {name=cw_dn_n1 value=2f}
C {lab_pin.sym} -1780 650 0 0 {name=l1098 lab=dn_n1}
C {lab_pin.sym} -1780 710 0 0 {name=l1099 lab=vss}
C {capa.sym} -1660 680 0 0 {name=cw_dn_n2 value=2f}
C {lab_pin.sym} -1660 650 0 0 {name=l1100 lab=dn_n2}
C {lab_pin.sym} -1660 710 0 0 {name=l1101 lab=vss}
C {capa.sym} -1540 680 0 0 {name=cw_dn_p2 value=2f}
C {lab_pin.sym} -1540 650 0 0 {name=l1102 lab=dn_p2}
C {lab_pin.sym} -1540 710 0 0 {name=l1103 lab=vss}
T {wire loads} -1940 730 0 0 0.12 0.12 {}
