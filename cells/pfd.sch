v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kit flip-flop, D tied high, UP state} 220 -340 0 0 0.2 0.2 {}
T {kit flip-flop, D tied high, DN state} 220 170 0 0 0.2 0.2 {}
T {reset when both Q_N are low, 124 ps beyond the flip-flops at typical} 60 -170 0 0 0.2 0.2 {}
T {UP dump drive, two stages like upb} 680 -340 0 0 0.2 0.2 {}
T {UP switch drive from Q_N, closes the switch before the dump opens} 620 -200 0 0 0.2 0.2 {}
T {DN switch drive from Q_N, one stage for the 12 um switches} 620 -60 0 0 0.2 0.2 {}
T {DN dump drive} 680 80 0 0 0.2 0.2 {}
T {sampler delay, 0.84 ns after ref at typical, about 0.12 ns past the end of the pulses} 140 300 0 0 0.2 0.2 {}
T {lock sampler, 1 when the detector was not clean} 960 470 0 0 0.2 0.2 {}
T {high while either flip-flop is set} 520 580 0 0 0.2 0.2 {}
T {3f, runs to the drivers, reset and sampler} 560 -255 0 0 0.15 0.15 {}
T {2f, local} 560 -115 0 0 0.15 0.15 {}
T {3f, runs to the drivers, reset and sampler} 560 165 0 0 0.15 0.15 {}
T {2f, local} 560 25 0 0 0.15 0.15 {}
T {6f, to the pump} 920 -255 0 0 0.15 0.15 {}
T {6f, to the pump} 920 -115 0 0 0.15 0.15 {}
T {6f, to the pump} 920 25 0 0 0.15 0.15 {}
T {6f, to the pump} 920 165 0 0 0.15 0.15 {}
T {2f, local} 740 525 0 0 0.15 0.15 {}
T {3f, local} 780 385 0 0 0.15 0.15 {}
T {1f, local} 1190 405 0 0 0.15 0.15 {}
T {1f, local} 340 385 0 0 0.15 0.15 {}
T {1f, local} 560 385 0 0 0.15 0.15 {}
T {4f, runs to both flip-flops} 270 -45 0 0 0.15 0.15 {}
C {ipin.sym} 0 -340 0 0 {name=p1 lab=ref}
C {ipin.sym} 0 -300 0 0 {name=p2 lab=fb}
C {opin.sym} 1040 -280 0 0 {name=p3 lab=up}
C {opin.sym} 1040 -140 0 0 {name=p4 lab=upb}
C {opin.sym} 1040 0 0 0 {name=p5 lab=dn}
C {opin.sym} 1040 140 0 0 {name=p6 lab=dnb}
C {opin.sym} 1200 360 0 0 {name=p7 lab=lock_smp}
C {iopin.sym} 0 640 0 0 {name=p8 lab=vdd}
C {iopin.sym} 0 680 0 0 {name=p9 lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 -260 0 0 {name=xup VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 120 2 1 {name=xdn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 520 -220 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 520 -80 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 520 60 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 880 -220 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 880 -80 0 1 {name=l6 lab=vss}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 760 -280 0 0 {name=xup_drive VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 760 -140 0 0 {name=xupb_drive VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 760 140 0 0 {name=xdnb_drive VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 760 0 0 0 {name=xdn_drive VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 880 60 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 880 200 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 230 -10 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 300 420 0 1 {name=l10 lab=vss}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 330 -70 0 1 {name=xand VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 520 420 0 1 {name=l11 lab=vss}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 220 360 0 0 {name=xsd1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 440 360 0 0 {name=xsd2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 660 360 0 0 {name=xsd3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 740 420 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 700 560 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1150 440 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 210 -260 0 0 {name=l15 lab=vdd}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 980 380 0 0 {name=xsmp VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 600 500 0 0 {name=xany VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 120 0 0 {name=l16 lab=vdd}
C {lab_wire.sym} 520 -280 0 0 {name=l17 lab=up_state}
C {lab_wire.sym} 520 -140 0 0 {name=l18 lab=up_stateb}
C {lab_wire.sym} 520 0 0 0 {name=l19 lab=dn_stateb}
C {lab_wire.sym} 520 140 0 0 {name=l20 lab=dn_state}
C {lab_wire.sym} 230 -70 0 0 {name=l21 lab=rst_b}
C {lab_wire.sym} 360 360 0 0 {name=l22 lab=ref_d1}
C {lab_wire.sym} 580 360 0 0 {name=l23 lab=ref_d2}
C {lab_wire.sym} 860 360 0 0 {name=l24 lab=ref_late}
C {lab_pin.sym} 540 480 0 0 {name=l25 lab=up_state}
C {capa.sym} 520 -250 0 0 {name=cw_up_state value=3f}
C {lab_pin.sym} 540 520 0 0 {name=l26 lab=dn_state}
C {lab_wire.sym} 840 500 0 0 {name=l27 lab=busy}
C {capa.sym} 520 -110 0 0 {name=cw_up_stateb value=2f}
C {lab_pin.sym} 900 440 0 1 {name=l28 lab=vdd}
C {lab_wire.sym} 1150 380 0 0 {name=l29 lab=lock_smpb}
C {capa.sym} 520 170 0 0 {name=cw_dn_state value=3f}
C {capa.sym} 520 30 0 0 {name=cw_dn_stateb value=2f}
C {capa.sym} 880 -250 0 0 {name=cw_up value=6f}
C {capa.sym} 880 -110 0 0 {name=cw_upb value=6f}
C {capa.sym} 880 30 0 0 {name=cw_dn value=6f}
C {capa.sym} 880 170 0 0 {name=cw_dnb value=6f}
C {capa.sym} 700 530 0 0 {name=cw_busy value=2f}
C {capa.sym} 740 390 0 0 {name=cw_ref_late value=3f}
C {capa.sym} 1150 410 0 0 {name=cw_lock_smpb value=1f}
C {capa.sym} 300 390 0 0 {name=cw_ref_d1 value=1f}
C {capa.sym} 520 390 0 0 {name=cw_ref_d2 value=1f}
C {capa.sym} 230 -40 0 0 {name=cw_rst_b value=4f}
N 0 -340 40 -340 {}
N 40 -340 100 -340 {}
N 100 -340 100 -280 {}
N 100 -280 210 -280 {}
N 40 -340 40 360 {}
N 40 360 180 360 {}
N 0 -300 80 -300 {}
N 80 -300 80 140 {}
N 80 140 210 140 {}
N 390 -280 520 -280 {}
N 520 -280 720 -280 {}
N 390 -260 440 -260 {}
N 440 -260 440 -140 {}
N 440 -140 520 -140 {}
N 520 -140 720 -140 {}
N 440 -140 440 -90 {}
N 440 -90 390 -90 {}
N 390 120 440 120 {}
N 440 120 440 0 {}
N 440 0 520 0 {}
N 520 0 720 0 {}
N 440 0 440 -50 {}
N 440 -50 390 -50 {}
N 390 140 520 140 {}
N 520 140 720 140 {}
N 800 -280 880 -280 {}
N 880 -280 1040 -280 {}
N 800 -140 880 -140 {}
N 880 -140 1040 -140 {}
N 800 0 880 0 {}
N 880 0 1040 0 {}
N 800 140 880 140 {}
N 880 140 1040 140 {}
N 270 -70 230 -70 {}
N 230 -70 150 -70 {}
N 150 -70 150 -240 {}
N 150 -240 210 -240 {}
N 150 -70 150 100 {}
N 150 100 210 100 {}
N 260 360 300 360 {}
N 300 360 360 360 {}
N 360 360 400 360 {}
N 480 360 520 360 {}
N 520 360 580 360 {}
N 580 360 620 360 {}
N 700 360 740 360 {}
N 740 360 860 360 {}
N 860 360 890 360 {}
N 660 500 700 500 {}
N 700 500 840 500 {}
N 840 500 840 380 {}
N 840 380 890 380 {}
N 890 400 870 400 {}
N 870 400 870 440 {}
N 870 440 900 440 {}
N 1070 360 1200 360 {}
N 1070 380 1150 380 {}
