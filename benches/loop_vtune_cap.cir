* supply and band code
vdd vdd 0 {vdd}
vband0 band0 0 {bit0*vdd}
vband1 band1 0 {bit1*vdd}
vband2 band2 0 {bit2*vdd}
vband3 band3 0 {bit3*vdd}

* the oscillator's biases from the bias cell, the other blocks' currents into diode loads
xbias vdd vdd iref_cp iref_d1 iref_d2 iref_twin iref_cc iref_b0 iref_b1 ref_lo ref_mid ref_hi
+ vvar vring vbn vtail vdd 0 bias
xlcp iref_cp iref_cp 0 0 sg13_lv_nmos w=10u l=2u ng=1
xld1 iref_d1 iref_d1 0 0 sg13_lv_nmos w=10u l=2u ng=1
xld2 iref_d2 iref_d2 0 0 sg13_lv_nmos w=10u l=2u ng=1
xltw iref_twin iref_twin 0 0 sg13_lv_nmos w=10u l=2u ng=1
xlcc iref_cc iref_cc 0 0 sg13_lv_nmos w=10u l=2u ng=1
xlb0 iref_b0 iref_b0 0 0 sg13_lv_nmos w=10u l=2u ng=1
xlb1 iref_b1 iref_b1 0 0 sg13_lv_nmos w=10u l=2u ng=1

* tuning voltage through a high resistance, probed with 1 A
vt vt_src 0 {vt}
rt vt_src vtune 1e9
iprobe 0 vtune dc 0 ac 1

xvco tank0 tank1 tank2 tank3 vtune band0 band1 band2 band3 vvar vring vbn vtail vdd 0 qvco

* KLU, because the extracted bank_ring holds thousands of coupling capacitors
.option klu

.control
set num_threads=1
{sweep}
.endc
