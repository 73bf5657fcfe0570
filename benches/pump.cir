
* supply and clocks
vdd vdd 0 {vdd}
vref refs 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)

* move the feedback edge early for two cycles, late for one, then to the locked offset
vfbearly fbs fbm pulse(0 {vdd} {1n+early} 50p 50p 2.45n 5n 2)
vfblate fbm fbn pulse(0 {vdd} {11n+late} 50p 50p 2.45n 5n 1)
vfblock fbn 0 pulse(0 {vdd} {16n+locked} 50p 50p 2.45n 5n 1)

* hold the pump node until the release, then let the filter run free
vrelease release 0 pwl(0 {vdd} 15n {vdd} 15.05n 0)
.model hold sw vt={vdd/2} vh=0 ron=1m roff=1e12

* pfd, cp and lf at vtune 0.3 V
xbufref1 ref1 refs vdd 0 sg13g2_buf_1
xbuffb1 fb1 fbs vdd 0 sg13g2_buf_1
xpfd1 ref1 fb1 up1 upb1 dn1 dnb1 smp1 vdd 0 pfd
csmp1 smp1 0 5f
iref1 vdd bias1 50u
xcp1 up1 upb1 dn1 dnb1 pump1 bias1 vdd 0 cp
xlf1 pump1 vtune1 0 lf
cvar1 vtune1 0 1p  $ varactor load, 0.9 to 1.06 pF measured
vhold1 hold1 0 {vt1}
shold1 hold1 pump1 release 0 hold

* pfd, cp and lf at vtune 0.575 V
xbufref2 ref2 refs vdd 0 sg13g2_buf_1
xbuffb2 fb2 fbs vdd 0 sg13g2_buf_1
xpfd2 ref2 fb2 up2 upb2 dn2 dnb2 smp2 vdd 0 pfd
csmp2 smp2 0 5f
iref2 vdd bias2 50u
xcp2 up2 upb2 dn2 dnb2 pump2 bias2 vdd 0 cp
xlf2 pump2 vtune2 0 lf
cvar2 vtune2 0 1p
vhold2 hold2 0 {vt2}
shold2 hold2 pump2 release 0 hold

* pfd, cp and lf at vtune 0.85 V
xbufref3 ref3 refs vdd 0 sg13g2_buf_1
xbuffb3 fb3 fbs vdd 0 sg13g2_buf_1
xpfd3 ref3 fb3 up3 upb3 dn3 dnb3 smp3 vdd 0 pfd
csmp3 smp3 0 5f
iref3 vdd bias3 50u
xcp3 up3 upb3 dn3 dnb3 pump3 bias3 vdd 0 cp
xlf3 pump3 vtune3 0 lf
cvar3 vtune3 0 1p
vhold3 hold3 0 {vt3}
shold3 hold3 pump3 release 0 hold

* start every detector idle
* The flip-flops keep their state on y, which nothing drives while the clock is low, and a nodeset
* left y near mid-supply in some mismatch samples with one pump side on from the start. Hold the
* detector's nodes with .ic, which sets them for the operating point only.
.ic v(xpfd1.up_state)=0 v(xpfd1.dn_state)=0 v(xpfd1.up_y)={vdd} v(xpfd1.dn_y)={vdd}
+ v(xpfd1.up_x)={vdd} v(xpfd1.dn_x)={vdd} v(xpfd1.rst)=0 v(xpfd1.up_pass)=0 v(xpfd1.dn_pass)=0
+ v(xpfd1.up_stateb)={vdd} v(xpfd1.dn_stateb)={vdd}
.ic v(xpfd2.up_state)=0 v(xpfd2.dn_state)=0 v(xpfd2.up_y)={vdd} v(xpfd2.dn_y)={vdd}
+ v(xpfd2.up_x)={vdd} v(xpfd2.dn_x)={vdd} v(xpfd2.rst)=0 v(xpfd2.up_pass)=0 v(xpfd2.dn_pass)=0
+ v(xpfd2.up_stateb)={vdd} v(xpfd2.dn_stateb)={vdd}
.ic v(xpfd3.up_state)=0 v(xpfd3.dn_state)=0 v(xpfd3.up_y)={vdd} v(xpfd3.dn_y)={vdd}
+ v(xpfd3.up_x)={vdd} v(xpfd3.dn_x)={vdd} v(xpfd3.rst)=0 v(xpfd3.up_pass)=0 v(xpfd3.dn_pass)=0
+ v(xpfd3.up_stateb)={vdd} v(xpfd3.dn_stateb)={vdd}
* Dump and the pump node start at the held voltage, because some mismatch samples find no operating point otherwise.
.nodeset v(xcp1.dump)={vt1} v(xcp2.dump)={vt2} v(xcp3.dump)={vt3} v(pump1)={vt1} v(pump2)={vt2} v(pump3)={vt3}

.option method=trap

.control
set num_threads=1
tran 25p 20.5n
wrdata out.txt i(vhold1) i(vhold2) i(vhold3) v(vtune1) v(vtune2) v(vtune3) v(ref2) v(fb2) v(up2) v(xpfd2.dn_state) v(xpfd2.up_state) v(xpfd2.rst) v(smp1) v(smp2) v(smp3) v(xpfd2.ref_late)
.endc
