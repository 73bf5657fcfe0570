* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* reference through a kit buffer, 50 ps edges
vref ref_src 0 pulse(0 {vdd} {tref} 50p 50p 2.45n 5n)
xrefbuf ref ref_src vdd vss sg13g2_buf_1

* feedback at the reference frequency, stepped late by {step} at {tstep} while it is low
bfb fb_src 0 v = {vdd}/2 * (1 + tanh(50 * sin(6.283185307 * (2e8*time - {tref}/5n - {step}/5n * u(time - {tstep})))))
xfbbuf fb fb_src vdd vss sg13g2_buf_1

* detector, pump, filter and bias of the settling run, the pump's charge through a probe
xpfd ref fb up upb dn dnb lock_smp vdd vss pfd
xcp up upb dn dnb cp_pump iref_cp vdd vss cp
vprobe cp_pump cp_out 0
xlf cp_out vtune vss lf
xbias vdd vdd iref_cp iref_d1 iref_d2 iref_twin iref_cc iref_b0 iref_b1 ref_lo ref_mid ref_hi
+ vvar vring vbn vtail vdd vss bias
xdummy iref_d1 iref_d2 iref_twin iref_cc iref_b0 iref_b1 vss bias_loads
cvar vtune vss {cvtune}

.subckt bias_loads a b c d e f vss
xma a a vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmb b b vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmc c c vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmd d d vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xme e e vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmf f f vss vss sg13_lv_nmos w=2u l=0.5u ng=1
.ends

.ic v(vtune)={vt0} v(cp_out)={vt0}
.csparam tstop={tstop}
* the settling run's integration settings
.option method=gear rshunt=1e9
.control
set num_threads=1
tran 2p $&tstop 0 20p
wrdata pump_step.txt i(vprobe) v(ref) v(vtune)
.endc
