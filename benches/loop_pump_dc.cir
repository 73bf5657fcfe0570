* supplies and the pump's reference from the bias block
vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vdd iref_cp iref_d1 iref_d2 iref_twin iref_cc iref_b0 iref_b1 ref_lo ref_mid ref_hi
+ vvar vring vbn vtail vdd vss bias
xdummy iref_d1 iref_d2 iref_twin iref_cc iref_b0 iref_b1 vss bias_loads

* switch levels, UP on first
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
xcp up upb dn dnb out iref_cp vdd vss cp

* pump node held at the tuning voltage through an ammeter
vout hold 0 0.575
vmeter out hold 0
.csparam supply={vdd}

.subckt bias_loads a b c d e f vss
xma a a vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmb b b vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmc c c vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmd d d vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xme e e vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmf f f vss vss sg13_lv_nmos w=2u l=0.5u ng=1
.ends

.control
set num_threads=1
dc vout 0.3 0.85 0.275
let up_current = i(vmeter)
wrdata up.txt up_current

* DN on, UP off
alter vup dc=0
alter vupb dc=$&supply
alter vdn dc=$&supply
alter vdnb dc=0
dc vout 0.3 0.85 0.275
let dn_current = -i(vmeter)
wrdata dn.txt dn_current
.endc
