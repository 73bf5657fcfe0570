v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kit flip-flop, D tied high, UP state} 220 -370 0 0 0.2 0.2 {}
T {kit flip-flop, D tied high, DN state} 220 30 0 0 0.2 0.2 {}
T {UP dump drive, two stages like upb} 600 -360 0 0 0.2 0.2 {}
T {UP switch drive from Q_N, closes the switch before the dump opens} 600 -260 0 0 0.2 0.2 {}
T {DN dump drive} 600 40 0 0 0.2 0.2 {}
T {DN switch drive from Q_N, one stage for the 12 um switches} 600 140 0 0 0.2 0.2 {}
T {reset when both Q_N are low, 124 ps beyond the flip-flops at typical} 200 -140 0 0 0.2 0.2 {}
T {sampler delay, 0.84 ns after ref at typical, about 0.12 ns past the end of the pulses} 260 350 0 0 0.2 0.2 {}
T {lock sampler, 1 when the detector was not clean} 800 470 0 0 0.2 0.2 {}
T {high while either flip-flop is set} 540 590 0 0 0.2 0.2 {}
T {3f, runs to the drivers, reset and sampler} 1320 -310 0 0 0.15 0.15 {}
T {2f, local} 1520 -310 0 0 0.15 0.15 {}
T {3f, runs to the drivers, reset and sampler} 1720 -310 0 0 0.15 0.15 {}
T {2f, local} 1920 -310 0 0 0.15 0.15 {}
T {6f, to the pump} 1320 -150 0 0 0.15 0.15 {}
T {6f, to the pump} 1520 -150 0 0 0.15 0.15 {}
T {6f, to the pump} 1720 -150 0 0 0.15 0.15 {}
T {6f, to the pump} 1920 -150 0 0 0.15 0.15 {}
T {2f, local} 1320 10 0 0 0.15 0.15 {}
T {3f, local} 1520 10 0 0 0.15 0.15 {}
T {1f, local} 1720 10 0 0 0.15 0.15 {}
T {1f, local} 1920 10 0 0 0.15 0.15 {}
T {1f, local} 1320 170 0 0 0.15 0.15 {}
T {4f, runs to both flip-flops} 1520 170 0 0 0.15 0.15 {}
C {ipin.sym} -300 -420 0 0 {name=p1 lab=ref}
C {ipin.sym} -300 -380 0 0 {name=p2 lab=fb}
C {opin.sym} -300 -340 0 0 {name=p3 lab=up}
C {opin.sym} -300 -300 0 0 {name=p4 lab=upb}
C {opin.sym} -300 -260 0 0 {name=p5 lab=dn}
C {opin.sym} -300 -220 0 0 {name=p6 lab=dnb}
C {opin.sym} -300 -180 0 0 {name=p7 lab=lock_smp}
C {iopin.sym} -300 -140 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 -100 0 0 {name=p9 lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 -300 0 0 {name=xup VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 100 0 0 {name=xdn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 -320 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 210 -300 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 210 -280 0 0 {name=l3 lab=rst_b}
C {lab_pin.sym} 210 80 0 0 {name=l4 lab=fb}
C {lab_pin.sym} 210 100 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 210 120 0 0 {name=l6 lab=rst_b}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 640 -320 0 0 {name=xup_drive VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 640 -220 0 0 {name=xupb_drive VDD=vdd VSS=vss prefix=sg13g2_}
N 390 -320 480 -320 {}
N 480 -320 600 -320 {}
N 390 -300 460 -300 {}
N 460 -300 460 -260 {}
N 460 -260 460 -220 {}
N 460 -220 600 -220 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 640 80 0 0 {name=xdnb_drive VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 640 180 0 0 {name=xdn_drive VDD=vdd VSS=vss prefix=sg13g2_}
N 390 80 480 80 {}
N 480 80 600 80 {}
N 390 100 460 100 {}
N 460 100 460 140 {}
N 460 140 460 180 {}
N 460 180 600 180 {}
N 680 -320 740 -320 {}
C {lab_pin.sym} 740 -320 0 1 {name=l7 lab=up}
N 680 -220 740 -220 {}
C {lab_pin.sym} 740 -220 0 1 {name=l8 lab=upb}
N 680 80 740 80 {}
C {lab_pin.sym} 740 80 0 1 {name=l9 lab=dnb}
N 680 180 740 180 {}
C {lab_pin.sym} 740 180 0 1 {name=l10 lab=dn}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 300 -100 0 0 {name=xand VDD=vdd VSS=vss prefix=sg13g2_}
N 460 -260 420 -260 {}
N 420 -260 420 -180 {}
N 420 -180 160 -180 {}
N 160 -180 160 -120 {}
N 160 -120 240 -120 {}
N 460 140 420 140 {}
N 420 140 420 -20 {}
N 420 -20 160 -20 {}
N 160 -20 160 -80 {}
N 160 -80 240 -80 {}
N 360 -100 420 -100 {}
C {lab_pin.sym} 420 -100 0 1 {name=l11 lab=rst_b}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 300 400 0 0 {name=xsd1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 460 400 0 0 {name=xsd2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 620 400 0 0 {name=xsd3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 400 0 0 {name=l12 lab=ref}
N 340 400 420 400 {}
N 500 400 580 400 {}
C {lab_pin.sym} 340 400 0 1 {name=l13 lab=ref_d1}
C {lab_pin.sym} 500 400 0 1 {name=l14 lab=ref_d2}
C {lab_pin.sym} 660 400 0 1 {name=l15 lab=ref_late}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 860 420 0 0 {name=xsmp VDD=vdd VSS=vss prefix=sg13g2_}
N 660 400 770 400 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 600 540 0 0 {name=xany VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 520 0 0 {name=l16 lab=up_state}
C {lab_pin.sym} 540 560 0 0 {name=l17 lab=dn_state}
N 660 540 720 540 {}
N 720 540 720 420 {}
N 720 420 770 420 {}
C {lab_pin.sym} 720 540 0 1 {name=l18 lab=busy}
C {lab_pin.sym} 770 440 0 0 {name=l19 lab=vdd}
N 950 400 1010 400 {}
C {lab_pin.sym} 1010 400 0 1 {name=l20 lab=lock_smp}
N 950 420 990 420 {}
C {lab_pin.sym} 990 420 0 1 {name=l21 lab=lock_smpb}
C {lab_pin.sym} 480 -320 0 1 {name=l22 lab=up_state}
C {lab_pin.sym} 460 -300 0 1 {name=l23 lab=up_stateb}
C {lab_pin.sym} 480 80 0 1 {name=l24 lab=dn_state}
C {lab_pin.sym} 460 100 0 1 {name=l25 lab=dn_stateb}
C {capa.sym} 1300 -300 0 0 {name=cw_up_state value=3f}
C {lab_pin.sym} 1300 -270 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1300 -330 0 0 {name=l27 lab=up_state}
C {capa.sym} 1500 -300 0 0 {name=cw_up_stateb value=2f}
C {lab_pin.sym} 1500 -270 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1500 -330 0 0 {name=l29 lab=up_stateb}
C {capa.sym} 1700 -300 0 0 {name=cw_dn_state value=3f}
C {lab_pin.sym} 1700 -270 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1700 -330 0 0 {name=l31 lab=dn_state}
C {capa.sym} 1900 -300 0 0 {name=cw_dn_stateb value=2f}
C {lab_pin.sym} 1900 -270 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1900 -330 0 0 {name=l33 lab=dn_stateb}
C {capa.sym} 1300 -140 0 0 {name=cw_up value=6f}
C {lab_pin.sym} 1300 -110 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1300 -170 0 0 {name=l35 lab=up}
C {capa.sym} 1500 -140 0 0 {name=cw_upb value=6f}
C {lab_pin.sym} 1500 -110 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1500 -170 0 0 {name=l37 lab=upb}
C {capa.sym} 1700 -140 0 0 {name=cw_dn value=6f}
C {lab_pin.sym} 1700 -110 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1700 -170 0 0 {name=l39 lab=dn}
C {capa.sym} 1900 -140 0 0 {name=cw_dnb value=6f}
C {lab_pin.sym} 1900 -110 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1900 -170 0 0 {name=l41 lab=dnb}
C {capa.sym} 1300 20 0 0 {name=cw_busy value=2f}
C {lab_pin.sym} 1300 50 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1300 -10 0 0 {name=l43 lab=busy}
C {capa.sym} 1500 20 0 0 {name=cw_ref_late value=3f}
C {lab_pin.sym} 1500 50 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1500 -10 0 0 {name=l45 lab=ref_late}
C {capa.sym} 1700 20 0 0 {name=cw_lock_smpb value=1f}
C {lab_pin.sym} 1700 50 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1700 -10 0 0 {name=l47 lab=lock_smpb}
C {capa.sym} 1900 20 0 0 {name=cw_ref_d1 value=1f}
C {lab_pin.sym} 1900 50 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1900 -10 0 0 {name=l49 lab=ref_d1}
C {capa.sym} 1300 180 0 0 {name=cw_ref_d2 value=1f}
C {lab_pin.sym} 1300 210 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1300 150 0 0 {name=l51 lab=ref_d2}
C {capa.sym} 1500 180 0 0 {name=cw_rst_b value=4f}
C {lab_pin.sym} 1500 210 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1500 150 0 0 {name=l53 lab=rst_b}
