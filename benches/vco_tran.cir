* supply, optionally stepped off the corner's, with an optional ramp from 0, and the oscillator enable with an optional late rise
.param supply={vdd+supply_step}
vdd vdd 0 pwl(0 {supply*(1-supply_ramp)} {tramp} {supply})
ven en 0 pwl(0 {supply*(1-tail_ramp)} {tramp} {supply})
vtune vtune 0 {vt}

* the oscillator's biases from the bias cell, the other blocks' currents into diode loads
xbias vdd en iref_cp iref_d1 iref_d2 iref_twin iref_cc iref_b0 iref_b1 ref_lo ref_mid ref_hi
+ vvar vring vbn vtail vdd 0 bias
xlcp iref_cp iref_cp 0 0 sg13_lv_nmos w=10u l=2u ng=1
xld1 iref_d1 iref_d1 0 0 sg13_lv_nmos w=10u l=2u ng=1
xld2 iref_d2 iref_d2 0 0 sg13_lv_nmos w=10u l=2u ng=1
xltw iref_twin iref_twin 0 0 sg13_lv_nmos w=10u l=2u ng=1
xlcc iref_cc iref_cc 0 0 sg13_lv_nmos w=10u l=2u ng=1
xlb0 iref_b0 iref_b0 0 0 sg13_lv_nmos w=10u l=2u ng=1
xlb1 iref_b1 iref_b1 0 0 sg13_lv_nmos w=10u l=2u ng=1

* band code as CMOS levels
vband0 band0 0 {bit0*supply}
vband1 band1 0 {bit1*supply}
vband2 band2 0 {bit2*supply}
vband3 band3 0 {bit3*supply}

* the oscillator on its own supply branch, so its current reads alone
vosc vdd vddo 0
xvco tank0 tank1 tank2 tank3 vtune band0 band1 band2 band3 vvar vring vbn vtail vddo 0 qvco

* divider and buffer inputs on every tank, at their small-signal value (27.0 and 21.8 fF)
cload0 tank0 0 49f
cload1 tank1 0 49f
cload2 tank2 0 49f
cload3 tank3 0 49f

* start-up kicks, one 30 ps current pulse per tank, delayed to set the pattern
ikick0 0 tank0 pwl(0 0 {delay0} 0 {delay0+10p} {sign0*kick} {delay0+40p} {sign0*kick} {delay0+50p} 0)
ikick1 0 tank1 pwl(0 0 {delay1} 0 {delay1+10p} {sign1*kick} {delay1+40p} {sign1*kick} {delay1+50p} 0)
ikick2 0 tank2 pwl(0 0 {delay2} 0 {delay2+10p} {sign2*kick} {delay2+40p} {sign2*kick} {delay2+50p} 0)
ikick3 0 tank3 pwl(0 0 {delay3} 0 {delay3+10p} {sign3*kick} {delay3+40p} {sign3*kick} {delay3+50p} 0)

.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam tstore={tstore}

* KLU, because the extracted bank_ring holds thousands of coupling capacitors
.option klu method=trap

.control
set num_threads=1
save all @n.xvco.xcell0.xmpc.nsg13_lv_pmos[ids] @n.xvco.xcell0.xmnc.nsg13_lv_nmos[ids]
tran $&tstep $&tstop $&tstore $&tstep
wrdata out.txt v(tank0) v(tank1) v(tank2) v(tank3) v(xvco.end0) v(xvco.end1) v(xvco.end2) v(xvco.end3) v(xvco.s02) v(xvco.s13) i(vosc) @n.xvco.xcell0.xmpc.nsg13_lv_pmos[ids] @n.xvco.xcell0.xmnc.nsg13_lv_nmos[ids]
.endc
