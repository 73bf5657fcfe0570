.option method=trap
.param fclk=6.4g

* supply and reference current
vsup vdd 0 {vdd}
iref vdd iref 50u

* tank pair through the source resistance
vinp srcp 0 dc 0.7 ac 1 sin(0.7 0.35 {fclk} 0 0 0)
vinn srcn 0 dc 0.7 ac 0 sin(0.7 0.35 {fclk} 0 0 180)
rsp srcp inp 50
rsn srcn inn 50

xbuf inp inn outp outn iref vdd 0 cml_buffer

* PHY load
cloadp outp 0 150f
cloadn outn 0 150f

.control
set num_threads=1
tran 0.78125p 8n 0 0.78125p
meas tran isup avg i(vsup) from=6n to=8n
let current_ma = -1000 * isup
echo buf_current_ma = $&current_ma
wrdata out.txt v(inp) v(inn) v(outp) v(outn)

* input capacitance of each side at the clock frequency
ac lin 1 6.4g 6.4g
let cin_p = imag(-i(vinp) / v(inp)) / (2 * pi * 6.4e9) * 1e15
echo buf_cin_p_ff = $&cin_p
alter vinp ac = 0
alter vinn ac = 1
ac lin 1 6.4g 6.4g
let cin_n = imag(-i(vinn) / v(inn)) / (2 * pi * 6.4e9) * 1e15
echo buf_cin_n_ff = $&cin_n
.endc
