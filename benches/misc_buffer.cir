.option method=trap
.param fclk=6.4g

* supply, and the bias cell enabled from the start
vsup vdd 0 {vdd}
xbias vdd vdd iref_cp iref_d1 iref_d2 iref_twin iref_cc iref iref_b1 ref_lo ref_mid ref_hi
+ vvar vring vbn vtail vdd 0 bias

* other bias outputs held at their typical input voltages
vload_cp iref_cp 0 0.6
vload_d1 iref_d1 0 0.78
vload_d2 iref_d2 0 0.68
vload_twin iref_twin 0 0.78
vload_cc iref_cc 0 0.55
vload_b1 iref_b1 0 0.65
rvbn vbn 0 100k
rvtail vtail 0 100k
cvvar vvar 0 1p
cvring vring 0 1p

* tank pair through the source resistance
vinp srcp 0 dc 0.7 ac 1 sin(0.7 0.35 {fclk} 0 0 0)
vinn srcn 0 dc 0.7 ac 1 180 sin(0.7 0.35 {fclk} 0 0 180)
rsp srcp inp 50
rsn srcn inn 50

* buffer on its own supply branch, so its current excludes the bias cell
vbuf vdd vdd_buf 0
xbuf inp inn outp outn iref vdd_buf 0 cml_buffer

* PHY load
cloadp outp 0 150f
cloadn outn 0 150f

.control
set num_threads=1
save all @n.xbuf.xm4.nsg13_lv_nmos[vdss]
tran 0.78125p 8n 0 0.78125p
meas tran ibuf avg i(vbuf) from=6n to=8n
let current_ma = 1000 * ibuf
echo buf_current_ma = $&current_ma
wrdata out.txt v(inp) v(inn) v(outp) v(outn)

* tail drain over its saturation voltage, both averaged over the last cycles
meas tran tail_v avg v(xbuf.tail) from=6n to=8n
meas tran tail_vdss avg @n.xbuf.xm4.nsg13_lv_nmos[vdss] from=6n to=8n
meas tran gate_v avg v(xbuf.vb) from=6n to=8n
let headroom_mv = 1000 * (tail_v - tail_vdss)
echo buf_tail_v = $&tail_v
echo buf_tail_vdsat = $&tail_vdss
echo buf_tail_headroom_mv = $&headroom_mv
echo buf_vb = $&gate_v

* input pair at the crossing point
op
let pair_headroom_mv = 1000 * (v(outp) - v(xbuf.tail) - @n.xbuf.xm2.nsg13_lv_nmos[vdss])
echo buf_pair_headroom_mv = $&pair_headroom_mv

* load pole, from the differential gain of the gates into the PHY load
ac dec 50 100meg 100g
let gain_db = db(v(outp) - v(outn)) - db(v(xbuf.gp) - v(xbuf.gn))
meas ac gain_mid max gain_db
let droop_db = gain_db - gain_mid
meas ac buf_pole_hz when droop_db=-3 fall=last
let pole_ghz = buf_pole_hz / 1e9
echo buf_pole_ghz = $&pole_ghz

* input capacitance of each side at the clock frequency
alter vinn acmag = 0
ac lin 1 6.4g 6.4g
let cin_p = imag(-i(vinp) / v(inp)) / (2 * pi * 6.4e9) * 1e15
echo buf_cin_p_ff = $&cin_p
alter vinp acmag = 0
alter vinn acmag = 1
ac lin 1 6.4g 6.4g
let cin_n = imag(-i(vinn) / v(inn)) / (2 * pi * 6.4e9) * 1e15
echo buf_cin_n_ff = $&cin_n
.endc
