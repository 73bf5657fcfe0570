* supply, ramped from 0 in the supply start
vdd vdd 0 pwl(0 {vdd*(1-supply_ramp)} 2n {vdd})

* oscillator enable from the controller, 50 ps edge, late in the tail start; the bias is
* enabled with the supply, so in the tail start it runs from the operating point
ven en_src 0 pwl(0 {vdd*(1-tail_start)} 1n {vdd*(1-tail_start)} 1.05n {vdd})
xenbuf en_osc en_src vdd 0 sg13g2_buf_1

* tuning voltage held, band code as CMOS levels
vtune vtune 0 {vt}
vband0 band0 0 {bit0*vdd}
vband1 band1 0 {bit1*vdd}
vband2 band2 0 {bit2*vdd}
vband3 band3 0 {bit3*vdd}

xvco tank0 tank1 tank2 tank3 vtune band0 band1 band2 band3 vvar vring vbn vtail vdd 0 qvco
xdiv tank0 tank1 tank2 tank3 fb iref_d1 iref_d2 iref_twin iref_cc vdd 0 divider
xbuf0 tank0 tank2 clk0_p clk0_n iref_b0 vdd 0 cml_buffer
xbuf90 tank1 tank3 clk90_p clk90_n iref_b1 vdd 0 cml_buffer
xbias vdd en_osc iref_cp iref_d1 iref_d2 iref_twin iref_cc iref_b0 iref_b1 ref_lo ref_mid ref_hi
+ vvar vring vbn vtail vdd 0 bias

* pump input in place of the pump, and the feedback into a kit gate
xcpload iref_cp iref_cp 0 0 sg13_lv_nmos w=10u l=2u ng=1
xfbload fbl fb vdd 0 sg13g2_buf_1

* PHY load, 5 % heavier on one pair in the loads starts
cl0p clk0_p 0 {load0}
cl0n clk0_n 0 {load0}
cl90p clk90_p 0 {load90}
cl90n clk90_n 0 {load90}

* Thermal noise of each tank's loss (about 3 mS), so the starts without a kick grow from noise
* rather than from round-off. Each draw is a breakpoint that cuts the step to a tenth, so the draws
* are 50 ps apart, and 0.846 uA rms gives the same density at 6.4 GHz as 1.6 uA in 10 ps steps
* (about 4kTG). trrandom follows the header's seed, so every run repeats.
inoise0 0 tank0 dc 0 trrandom(2 50p 0 0.846u 0)
inoise1 0 tank1 dc 0 trrandom(2 50p 0 0.846u 0)
inoise2 0 tank2 dc 0 trrandom(2 50p 0 0.846u 0)
inoise3 0 tank3 dc 0 trrandom(2 50p 0 0.846u 0)

* start-up kicks, one 30 ps current pulse per tank, delayed to set the pattern
ikick0 0 tank0 pwl(0 0 {delay0} 0 {delay0+10p} {sign0*kick} {delay0+40p} {sign0*kick} {delay0+50p} 0)
ikick1 0 tank1 pwl(0 0 {delay1} 0 {delay1+10p} {sign1*kick} {delay1+40p} {sign1*kick} {delay1+50p} 0)
ikick2 0 tank2 pwl(0 0 {delay2} 0 {delay2+10p} {sign2*kick} {delay2+40p} {sign2*kick} {delay2+50p} 0)
ikick3 0 tank3 pwl(0 0 {delay3} 0 {delay3+10p} {sign3*kick} {delay3+40p} {sign3*kick} {delay3+50p} 0)

* With the tail off the shared source nodes float, so a 1 Gohm shunt on every node lets the
* operating point converge.
* KLU, because the extracted bank_ring holds thousands of coupling capacitors
.option klu method=trap rshunt=1e9

.control
set num_threads=1
.endc
