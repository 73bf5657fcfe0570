* Coil pi model
* The kit has no inductor model. The series resistance sets Q at 6.4 GHz; the oxide
* capacitance and substrate resistance at each end stand for a 2 nH octagonal spiral
* on the top metal.
.subckt coil a b vss l=2n q=11
lseries a mid {l}
rseries mid b {2*3.14159265*6.4e9*l/q}
* oxide and substrate, end A
coxa a suba 12f
rsuba suba vss 600
* oxide and substrate, end B
coxb b subb 12f
rsubb subb vss 600
.ends
