.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.4x ps=2.40u w=2u l=0.13u
.ends cell
