* bank_ring, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.40p ps=2.40u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.50p pd=3.00u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u
+ w=2u l=0.13u pre_layout=0
X3 a vss b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 a b cap_cmim l=5u w=5u
C0 a vss 1.5e-15
.ends cell
