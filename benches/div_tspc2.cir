* supply
vdd vdd 0 {vdd}
vdiv vdd vdd_div 0

* 200 MHz reference with 50 ps edges, through a kit buffer
vref ref 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)
xbuf clk ref vdd 0 sg13g2_buf_1

xdiv clk out vdd_div 0 tspc_div2

* the output drives kit gates
xload out_buf out vdd 0 sg13g2_buf_1

.option method=trap

.control
set num_threads=1
tran 10p 52n
let half = v(vdd)[0]/2

* output period from the second to the fourth rising edge
meas tran edge2 when v(out)=$&half rise=2
meas tran edge4 when v(out)=$&half rise=4
let f_div2_mhz = 2e-6/(edge4-edge2)
echo f_div2_mhz = $&f_div2_mhz
meas tran out_high max v(out) from=edge2 to=edge4
meas tran out_low min v(out) from=edge2 to=edge4
echo out_high_v = $&out_high
echo out_low_v = $&out_low
meas tran idd avg i(vdiv) from=edge2 to=edge4
let i_div2_ua = 1e6*idd
echo i_div2_ua = $&i_div2_ua
.endc
