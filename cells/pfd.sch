v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kit flip-flop, D tied high, UP state} 140 350 0 0 0.2 0.2 {}
T {kit flip-flop, D tied high, DN state} 460 350 0 0 0.2 0.2 {}
T {DN switch drive, one stage after the UP switch drive} 780 350 0 0 0.2 0.2 {}
T {DN dump drive, one stage after dn so the switch closes before the dump opens} 1100 350 0 0 0.2 0.2 {}
T {low when UP and DN are both high} 1420 350 0 0 0.2 0.2 {}
T {reset delay stage, with the nand 175 ps from both high to RESET_B low} 1740 350 0 0 0.2 0.2 {}
T {reset delay stage, with the nand 175 ps from both high to RESET_B low} 140 670 0 0 0.2 0.2 {}
T {sampler delay stage, three put the sample 1.06 ns after ref, past the end of the pulses} 460 670 0 0 0.2 0.2 {}
T {sampler delay stage, three put the sample 1.06 ns after ref, past the end of the pulses} 780 670 0 0 0.2 0.2 {}
T {sampler delay stage, three put the sample 1.06 ns after ref, past the end of the pulses} 1100 670 0 0 0.2 0.2 {}
T {high while either pump switch is on} 1420 670 0 0 0.2 0.2 {}
T {lock sampler, 1 when the detector was not clean} 1740 670 0 0 0.2 0.2 {}
T {3f, local net} 140 990 0 0 0.2 0.2 {}
T {2f, local net} 460 990 0 0 0.2 0.2 {}
T {2f, local net} 780 990 0 0 0.2 0.2 {}
T {2f, local net} 1100 990 0 0 0.2 0.2 {}
T {3f, local net} 1420 990 0 0 0.2 0.2 {}
T {1f, local net} 1740 990 0 0 0.2 0.2 {}
T {1f, local net} 140 1310 0 0 0.2 0.2 {}
T {1f, local net} 460 1310 0 0 0.2 0.2 {}
T {1f, local net} 780 1310 0 0 0.2 0.2 {}
T {4f, runs to both flip-flops} 1100 1310 0 0 0.2 0.2 {}
C {ipin.sym} -200 40 0 0 {name=p1 lab=ref}
C {ipin.sym} -200 80 0 0 {name=p2 lab=fb}
C {opin.sym} -200 120 0 0 {name=p3 lab=up}
C {opin.sym} -200 160 0 0 {name=p4 lab=upb}
C {opin.sym} -200 200 0 0 {name=p5 lab=dn}
C {opin.sym} -200 240 0 0 {name=p6 lab=dnb}
C {opin.sym} -200 280 0 0 {name=p7 lab=lock_smp}
C {iopin.sym} -200 320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 360 0 0 {name=p9 lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 300 0 0 {name=xup VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 110 280 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 110 300 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 110 320 0 0 {name=l3 lab=rst_b}
C {lab_pin.sym} 290 280 0 0 {name=l4 lab=up}
C {lab_pin.sym} 290 300 0 0 {name=l5 lab=upb}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 520 300 0 0 {name=xdn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 430 280 0 0 {name=l6 lab=fb}
C {lab_pin.sym} 430 300 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 430 320 0 0 {name=l8 lab=rst_b}
C {lab_pin.sym} 610 280 0 0 {name=l9 lab=dn_state}
C {lab_pin.sym} 610 300 0 0 {name=l10 lab=dn_stateb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 840 300 0 0 {name=xdn_drive VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 800 300 0 0 {name=l11 lab=dn_stateb}
C {lab_pin.sym} 880 300 0 0 {name=l12 lab=dn}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1160 300 0 0 {name=xdnb_drive VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1120 300 0 0 {name=l13 lab=dn_state}
C {lab_pin.sym} 1200 300 0 0 {name=l14 lab=dnb}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1480 300 0 0 {name=xand VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1420 280 0 0 {name=l15 lab=up}
C {lab_pin.sym} 1420 320 0 0 {name=l16 lab=dn_state}
C {lab_pin.sym} 1540 300 0 0 {name=l17 lab=both_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 300 0 0 {name=xrd1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1760 300 0 0 {name=l18 lab=both_n}
C {lab_pin.sym} 1840 300 0 0 {name=l19 lab=rst_d1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 620 0 0 {name=xrd2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 160 620 0 0 {name=l20 lab=rst_d1}
C {lab_pin.sym} 240 620 0 0 {name=l21 lab=rst_b}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 520 620 0 0 {name=xsd1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 480 620 0 0 {name=l22 lab=ref}
C {lab_pin.sym} 560 620 0 0 {name=l23 lab=ref_d1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 840 620 0 0 {name=xsd2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 800 620 0 0 {name=l24 lab=ref_d1}
C {lab_pin.sym} 880 620 0 0 {name=l25 lab=ref_d2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1160 620 0 0 {name=xsd3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1120 620 0 0 {name=l26 lab=ref_d2}
C {lab_pin.sym} 1200 620 0 0 {name=l27 lab=ref_late}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1480 620 0 0 {name=xany VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1420 600 0 0 {name=l28 lab=up}
C {lab_pin.sym} 1420 640 0 0 {name=l29 lab=dn_state}
C {lab_pin.sym} 1540 620 0 0 {name=l30 lab=busy}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1800 620 0 0 {name=xsmp VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1710 600 0 0 {name=l31 lab=ref_late}
C {lab_pin.sym} 1710 620 0 0 {name=l32 lab=busy}
C {lab_pin.sym} 1710 640 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1890 600 0 0 {name=l34 lab=lock_smp}
C {lab_pin.sym} 1890 620 0 0 {name=l35 lab=lock_smpb}
C {capa.sym} 200 940 0 0 {name=cw_dn_state value=3f}
C {lab_pin.sym} 200 910 0 0 {name=l36 lab=dn_state}
C {lab_pin.sym} 200 970 0 0 {name=l37 lab=vss}
C {capa.sym} 520 940 0 0 {name=cw_dn_stateb value=2f}
C {lab_pin.sym} 520 910 0 0 {name=l38 lab=dn_stateb}
C {lab_pin.sym} 520 970 0 0 {name=l39 lab=vss}
C {capa.sym} 840 940 0 0 {name=cw_both_n value=2f}
C {lab_pin.sym} 840 910 0 0 {name=l40 lab=both_n}
C {lab_pin.sym} 840 970 0 0 {name=l41 lab=vss}
C {capa.sym} 1160 940 0 0 {name=cw_busy value=2f}
C {lab_pin.sym} 1160 910 0 0 {name=l42 lab=busy}
C {lab_pin.sym} 1160 970 0 0 {name=l43 lab=vss}
C {capa.sym} 1480 940 0 0 {name=cw_ref_late value=3f}
C {lab_pin.sym} 1480 910 0 0 {name=l44 lab=ref_late}
C {lab_pin.sym} 1480 970 0 0 {name=l45 lab=vss}
C {capa.sym} 1800 940 0 0 {name=cw_lock_smpb value=1f}
C {lab_pin.sym} 1800 910 0 0 {name=l46 lab=lock_smpb}
C {lab_pin.sym} 1800 970 0 0 {name=l47 lab=vss}
C {capa.sym} 200 1260 0 0 {name=cw_rst_d1 value=1f}
C {lab_pin.sym} 200 1230 0 0 {name=l48 lab=rst_d1}
C {lab_pin.sym} 200 1290 0 0 {name=l49 lab=vss}
C {capa.sym} 520 1260 0 0 {name=cw_ref_d1 value=1f}
C {lab_pin.sym} 520 1230 0 0 {name=l50 lab=ref_d1}
C {lab_pin.sym} 520 1290 0 0 {name=l51 lab=vss}
C {capa.sym} 840 1260 0 0 {name=cw_ref_d2 value=1f}
C {lab_pin.sym} 840 1230 0 0 {name=l52 lab=ref_d2}
C {lab_pin.sym} 840 1290 0 0 {name=l53 lab=vss}
C {capa.sym} 1160 1260 0 0 {name=cw_rst_b value=4f}
C {lab_pin.sym} 1160 1230 0 0 {name=l54 lab=rst_b}
C {lab_pin.sym} 1160 1290 0 0 {name=l55 lab=vss}
