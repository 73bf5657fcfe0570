* bank_ring, a bias resistor drawn as five bodies and one drawn as three
.subckt cell sw off vss
X0 sw j1 vss rppd l=20.6u w=0.5u
X1 j1 j2 vss rppd l=20.6u w=0.5u
X2 j3 j2 vss rppd l=20.6u w=0.5u
X3 j3 j4 vss rppd l=20.6u w=0.5u
X4 j4 off vss rppd l=20.6u w=0.5u
X5 off k1 vss rppd l=10u w=0.5u
X6 k1 k2 vss rppd l=10u w=0.5u
X7 k2 sw vss rppd l=10u w=0.5u
X8 sw off vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
C0 j2 vss 2e-15
C1 j2 sw 1e-15
C2 j3 j1 3e-15
C3 j1 vss 4e-15
C4 k1 vss 5e-15
Rfloat0 j2 0 1e15
Rfloat1 j1 0 1e15
.ends cell
