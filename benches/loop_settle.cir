* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* reference through a kit buffer, 50 ps edges
vref ref_src 0 pulse(0 {vdd} {tref} 50p 50p 2.45n 5n)
xrefbuf ref ref_src vdd vss sg13g2_buf_1

* detector, pump, filter and bias on transistors
xpfd ref fb up upb dn dnb lock_smp vdd vss pfd
xcp up upb dn dnb cp_out iref_cp vdd vss cp
xlf cp_out vtune vss lf
xbias vdd vdd iref_cp iref_d1 iref_d2 iref_twin iref_cc iref_b0 iref_b1 ref_lo ref_mid ref_hi
+ vvar vring vbn vtail vdd vss bias
* unused bias outputs into diode loads like the blocks they feed
xdummy iref_d1 iref_d2 iref_twin iref_cc iref_b0 iref_b1 vss bias_loads

* varactor load on vtune, from the oscillator bench
cvar vtune vss {cvtune}

* oscillator and divider, behavioural, fitted to the oscillator bench at this corner
* ph is the feedback phase in cycles relative to an ideal 200 MHz clock
bphase 0 ph i = 1e-9 * ({f0} + {k1}*(v(vtune)-{v0}) + {k2}*(v(vtune)-{v0})*(v(vtune)-{v0}) - 6.4e9) / 32
cphase ph 0 1n
rphase ph 0 1e12
bfb fb_src 0 v = {vdd}/2 * (1 + tanh(50 * sin(6.283185307 * (2e8*time + v(ph) + {phi0}))))
xfbbuf fb fb_src vdd vss sg13g2_buf_1

.subckt bias_loads a b c d e f vss
* diode-connected loads standing for the divider, converter and buffer inputs
xma a a vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmb b b vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmc c c vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmd d d vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xme e e vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmf f f vss vss sg13_lv_nmos w=2u l=0.5u ng=1
.ends

.ic v(ph)=0 v(vtune)={vt0} v(cp_out)={vt0}
* start the detector idle and unarmed, as in the ten-cycle deck
.ic v(xpfd.up_state)=0 v(xpfd.dn_state)=0 v(xpfd.up_y)={vdd} v(xpfd.dn_y)={vdd} v(xpfd.up_x)=0 v(xpfd.dn_x)=0
+ v(xpfd.rst)=0 v(xpfd.up_pass)=0 v(xpfd.dn_pass)=0 v(xpfd.up_stateb)={vdd} v(xpfd.dn_stateb)={vdd}
.csparam tstop={tstop}
.csparam tmax={tmax}
* Gear integration and a 1 Gohm shunt on every node, because trap stopped on a timestep too small
* at the supply at reference edges with the regulated varactor bias, at typical with the default
* reltol and at slow with 5e-4.
.option method=gear rshunt=1e9
.control
set num_threads=1
* the kit cells' edges are not held by the truncation error, so the largest step sets the accuracy
tran 1p $&tstop 0 $&tmax
wrdata settle.txt v(ref) v(fb) v(vtune) v(up) v(dn)
.endc
