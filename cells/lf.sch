v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {18 kohm, sets the zero with C1 at 0.63 MHz} 140 350 0 0 0.2 0.2 {}
T {14 pF as 10 units of 1.4 pF, 9300 um2} 460 350 0 0 0.2 0.2 {}
T {0.7 pF, sets the 10 MHz ripple pole} 780 350 0 0 0.2 0.2 {}
T {4 kohm, with C3 the ripple pole near 260 MHz} 1100 350 0 0 0.2 0.2 {}
T {0.1 pF drawn, the varactors add 0.1 pF for 0.2 pF on vtune} 1420 350 0 0 0.2 0.2 {}
T {20f, spans the 14 pF array} 1740 350 0 0 0.2 0.2 {}
C {iopin.sym} -200 40 0 0 {name=p1 lab=cp_out}
C {iopin.sym} -200 80 0 0 {name=p2 lab=vtune}
C {iopin.sym} -200 120 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=R1 w=0.5e-6 l=35.18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 0 {name=l1 lab=cp_out}
C {lab_pin.sym} 200 330 0 0 {name=l2 lab=zero}
C {sg13g2_pr/cap_cmim.sym} 520 300 0 0 {name=C1 model=cap_cmim w=30.5e-6 l=30.5e-6 m=10 spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l3 lab=zero}
C {lab_pin.sym} 520 330 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 300 0 0 {name=C2 model=cap_cmim w=21.55e-6 l=21.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 270 0 0 {name=l5 lab=cp_out}
C {lab_pin.sym} 840 330 0 0 {name=l6 lab=vss}
C {sg13g2_pr/rppd.sym} 1160 300 0 0 {name=R3 w=0.5e-6 l=7.60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 270 0 0 {name=l7 lab=cp_out}
C {lab_pin.sym} 1160 330 0 0 {name=l8 lab=vtune}
C {sg13g2_pr/cap_cmim.sym} 1480 300 0 0 {name=C3 model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 270 0 0 {name=l9 lab=vtune}
C {lab_pin.sym} 1480 330 0 0 {name=l10 lab=vss}
C {capa.sym} 1800 300 0 0 {name=cw_zero value=20f}
C {lab_pin.sym} 1800 270 0 0 {name=l11 lab=zero}
C {lab_pin.sym} 1800 330 0 0 {name=l12 lab=vss}
