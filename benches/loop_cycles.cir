* supplies: the IP on vdd, bench gates on vddb
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* reference through a kit buffer, 50 ps edges at the times the bench sets
vref ref_src 0 pwl({ref_pwl})
xrefbuf ref_in ref_src vddb 0 sg13g2_buf_1

* the same buffer on its own, to read its delay
vprobe probe_src 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
xprobebuf probe probe_src vddb 0 sg13g2_buf_1

* the probe loaded as ref_in is inside the IP: a detector's reference input and the reference
* divider, both on the bench supply so that the IP's current reads alone
xprobepfd probe 0 probe_up probe_upb probe_dn probe_dnb probe_smp vddb 0 pfd
xprobediv probe probe_div vddb 0 tspc_div2

xq ref_in clk0_p clk0_n clk90_p clk90_n clk_ctl clk_fbd band0 band1 band2 band3
+ en en vt_lo vt_mid vt_hi lock_smp vdd 0 quadclock

* PHY load
cl0p clk0_p 0 150f
cl0n clk0_n 0 150f
cl90p clk90_p 0 150f
cl90n clk90_n 0 150f

* controller pins, held; its inputs as kit gate loads
vband0 band0 0 {bit0*vdd}
vband1 band1 0 {bit1*vdd}
vband2 band2 0 {bit2*vdd}
vband3 band3 0 {bit3*vdd}
ven en 0 {vdd}
xl1 l1 vt_lo vddb 0 sg13g2_buf_1
xl2 l2 vt_mid vddb 0 sg13g2_buf_1
xl3 l3 vt_hi vddb 0 sg13g2_buf_1
xl4 l4 lock_smp vddb 0 sg13g2_buf_1
xl5 l5 clk_ctl vddb 0 sg13g2_buf_1
xl6 l6 clk_fbd vddb 0 sg13g2_buf_1

* start-up kicks in the +90 degree pattern, 30 ps each
ikick0 0 xq.tank0 pwl(0 0 1p 0 11p {kick} 41p {kick} 51p 0)
ikick1 0 xq.tank1 pwl(0 0 {1p+qp} 0 {11p+qp} {kick} {41p+qp} {kick} {51p+qp} 0)
ikick2 0 xq.tank2 pwl(0 0 {1p+2*qp} 0 {11p+2*qp} {kick} {41p+2*qp} {kick} {51p+2*qp} 0)
ikick3 0 xq.tank3 pwl(0 0 {1p+3*qp} 0 {11p+3*qp} {kick} {41p+3*qp} {kick} {51p+3*qp} 0)

* Start the detector idle, unarmed and with its reset released. Its flip-flops keep their state on
* y, which nothing drives while the clock is low, so the operating point holds y high and x low.
* Each x charges in the first low half of its clock, and a clock that starts high sets nothing.
.ic v(xq.xpfd.up_state)=0 v(xq.xpfd.dn_state)=0 v(xq.xpfd.up_y)={vdd} v(xq.xpfd.dn_y)={vdd}
+ v(xq.xpfd.up_x)=0 v(xq.xpfd.dn_x)=0 v(xq.xpfd.rst)=0 v(xq.xpfd.up_pass)=0 v(xq.xpfd.dn_pass)=0
+ v(xq.xpfd.up_stateb)={vdd} v(xq.xpfd.dn_stateb)={vdd}
.ic v(xq.vtune)={vt0} v(xq.cp_out)={vt0} v(xq.xlf.zero)={vt0}
.csparam tstop={tstop}
.csparam tmax={tmax}
* The kit's RF varactor model stalls trap integration at the default reltol. With the bias's
* start-up kick the whole deck at the fast corner found no operating point, which a 1 Gohm shunt
* on every node mends.
* KLU, because the extracted bank_ring holds thousands of coupling capacitors
.option klu method=trap reltol=5e-4 rshunt=1e9

.control
set num_threads=1
tran $&tmax $&tstop 0 $&tmax
wrdata cycles.txt v(ref_in) v(xq.fb) v(xq.tank0) v(xq.tank2) i(vdd) v(xq.xlf.zero) v(xq.cp_out) v(xq.vtune) v(probe)
.endc
