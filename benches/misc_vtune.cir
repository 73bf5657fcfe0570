.option method=trap

* supply
vsup vdd 0 {vdd}

* 100 MHz clock through a kit buffer
vclk clksrc 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
xclkbuf clk clksrc vdd 0 sg13g2_buf_1

* references with the ladder's source resistance and decoupling
vlo reflo_src 0 0.35
vmid refmid_src 0 0.575
vhi refhi_src 0 0.8
rlo reflo_src ref_lo 20k
rmid refmid_src ref_mid 20k
rhi refhi_src ref_hi 20k
clo ref_lo 0 1p
cmid ref_mid 0 1p
chi ref_hi 0 1p

* vtune held, then ramped 1 mV a clock past each threshold
vtsrc vtsrc 0 pwl(0 0.335 100n 0.335 400n 0.365 420n 0.56 720n 0.59 740n 0.785 1040n 0.815)
rtune vtsrc vtune 4k
ctune vtune 0 0.2p

xwin vtune clk ref_lo ref_mid ref_hi vt_lo vt_mid vt_hi vdd 0 vtune_window

* next-stage loads
xldlo nlo vt_lo vdd 0 sg13g2_inv_1
xldmid nmid vt_mid vdd 0 sg13g2_inv_1
xldhi nhi vt_hi vdd 0 sg13g2_inv_1

.control
set num_threads=1
tran 20p 1040n
meas tran isup avg i(vsup) from=50n to=100n
let current_ua = -1e6 * isup
echo vtune_current_ua = $&current_ua
wrdata out.txt v(vtune) v(vtsrc) v(vt_lo) v(vt_mid) v(vt_hi)
.endc
