* supply and bias currents
vdd vdd 0 {vdd}
vd1 vdd vdd_xd1 0
vtwin vdd vdd_xtwin 0
vd2 vdd vdd_xd2 0
vcc vdd vdd_xcc 0
vd8 vdd vdd_xd8 0
iref_d1 vdd iref_d1 50u
iref_twin vdd iref_twin 50u
iref_d2 vdd iref_d2 25u
iref_cc vdd iref_cc 50u

* tank drive, quadrature sines through the source resistance
vt0 s0 0 dc 0.7 ac 1 0 sin(0.7 {amp} {fin} 0 0 0)
vt1 s1 0 dc 0.7 ac 1 -90 sin(0.7 {amp} {fin} 0 0 -90)
vt2 s2 0 dc 0.7 ac 1 180 sin(0.7 {amp} {fin} 0 0 180)
vt3 s3 0 dc 0.7 ac 1 90 sin(0.7 {amp} {fin} 0 0 90)
rt0 s0 tank0 {rsource}
rt1 s1 tank1 {rsource}
rt2 s2 tank2 {rsource}
rt3 s3 tank3 {rsource}

xdiv tank0 tank1 tank2 tank3 fb iref_d1 iref_d2 iref_twin iref_cc vdd 0
+ vdd_xd1 vdd_xtwin vdd_xd2 vdd_xcc vdd_xd8 divider

* fb load, one kit gate
xload fb_buf fb vdd 0 sg13g2_buf_1

.csparam fin={fin}
.csparam rsource={rsource}
.csparam tstop={tstop}
.option method=trap

.control
set num_threads=1

* tank load in the running mode, each tank driven with its own phase
ac lin 1 $&fin $&fin
let omega = 2*pi*fin
let cap0 = imag((v(s0)-v(tank0))/rsource/v(tank0))/omega*1e15
let cap1 = imag((v(s1)-v(tank1))/rsource/v(tank1))/omega*1e15
let cap2 = imag((v(s2)-v(tank2))/rsource/v(tank2))/omega*1e15
let cap3 = imag((v(s3)-v(tank3))/rsource/v(tank3))/omega*1e15
echo tank0_cap_ff = $&cap0
echo tank1_cap_ff = $&cap1
echo tank2_cap_ff = $&cap2
echo tank3_cap_ff = $&cap3

let tstep = 1/fin/50
tran $&tstep $&tstop
let half = v(vdd)[0]/2

* feedback period, from the second to the fourth rising edge
meas tran edge2 when v(fb)=$&half rise=2
meas tran edge3 when v(fb)=$&half rise=3
meas tran edge4 when v(fb)=$&half rise=4
let cycles_a = (edge3-edge2)*fin
let cycles_b = (edge4-edge3)*fin
echo cycles_a = $&cycles_a
echo cycles_b = $&cycles_b
meas tran fb_high max v(fb) from=edge2 to=edge4
meas tran fb_low min v(fb) from=edge2 to=edge4
echo fb_high_v = $&fb_high
echo fb_low_v = $&fb_low

* stage currents over whole feedback periods
meas tran idd_d1 avg i(vd1) from=edge2 to=edge4
meas tran idd_twin avg i(vtwin) from=edge2 to=edge4
meas tran idd_d2 avg i(vd2) from=edge2 to=edge4
meas tran idd_cc avg i(vcc) from=edge2 to=edge4
meas tran idd_d8 avg i(vd8) from=edge2 to=edge4
let i_d1_ma = 1e3*idd_d1
let i_twin_ma = 1e3*idd_twin
let i_d2_ma = 1e3*idd_d2
let i_cc_ma = 1e3*idd_cc
let i_d8_ma = 1e3*idd_d8
echo i_d1_ma = $&i_d1_ma
echo i_twin_ma = $&i_twin_ma
echo i_d2_ma = $&i_d2_ma
echo i_cc_ma = $&i_cc_ma
echo i_d8_ma = $&i_d8_ma
.endc
