v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2.0 pF, holds cp_out through each pump pulse, pole with C1 and R1 near 20 MHz} 275 -150 0 0 0.2 0.2 {}
T {4.1 kohm, zero with C1 at 0.57 MHz} 475 -160 0 0 0.2 0.2 {}
T {67 pF as 24 units of 2.8 pF, 44,800 um2} 475 -50 0 0 0.2 0.2 {}
T {72f, spans the 67 pF array} 580 -75 0 0 0.15 0.15 {}
T {2 kohm, with the varactor load the ripple pole near 80 MHz} 640 -260 0 0 0.2 0.2 {}
T {10f} 200 -150 0 0 0.15 0.15 {}
T {10f, to the oscillator} 840 -150 0 0 0.15 0.15 {}
C {iopin.sym} -200 -320 0 0 {name=p1 lab=cp_out}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=vtune}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=vss}
C {lab_pin.sym} 100 -200 0 0 {name=l1 lab=cp_out}
C {sg13g2_pr/cap_cmim.sym} 250 -140 0 0 {name=C2 model=cap_cmim w=36.1e-6 l=36.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 -110 0 1 {name=l2 lab=vss}
C {sg13g2_pr/rppd.sym} 450 -150 0 0 {name=R1 w=0.5e-6 l=7.90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 450 -40 0 0 {name=C1 model=cap_cmim w=43.2e-6 l=43.2e-6 m=24 spiceprefix=X}
C {lab_pin.sym} 450 -10 0 1 {name=l3 lab=vss}
C {capa.sym} 560 -65 0 0 {name=cw_zero value=72f}
C {lab_pin.sym} 560 -35 0 1 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 700 -200 3 0 {name=R3 w=0.5e-6 l=3.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 100 -200 180 -200 {}
N 180 -200 250 -200 {}
N 250 -200 450 -200 {}
N 450 -200 670 -200 {}
N 250 -200 250 -170 {}
N 450 -200 450 -180 {}
N 450 -120 450 -95 {}
N 450 -95 450 -70 {}
N 450 -95 560 -95 {}
C {lab_pin.sym} 560 -95 0 1 {name=l5 lab=zero}
C {capa.sym} 180 -140 0 0 {name=cw_cp_out value=10f}
C {lab_pin.sym} 180 -110 0 1 {name=l6 lab=vss}
N 180 -200 180 -170 {}
N 730 -200 820 -200 {}
N 820 -200 900 -200 {}
C {capa.sym} 820 -140 0 0 {name=cw_vtune value=10f}
C {lab_pin.sym} 820 -110 0 1 {name=l7 lab=vss}
N 820 -200 820 -170 {}
C {lab_pin.sym} 900 -200 0 1 {name=l8 lab=vtune}
