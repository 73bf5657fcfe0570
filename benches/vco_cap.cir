* supply, band code and the oscillator's biases from the bias cell
vdd vdd 0 {vdd}
vtune vtune 0 {vt}
xbias vdd vdd bias_cp bias_d1 bias_d2 bias_twin bias_cc bias_b0 bias_b1 ref_lo ref_mid ref_hi
+ vvar vring vbn vtail vdd 0 bias
xlcp bias_cp bias_cp 0 0 sg13_lv_nmos w=10u l=2u ng=1
xld1 bias_d1 bias_d1 0 0 sg13_lv_nmos w=10u l=2u ng=1
xld2 bias_d2 bias_d2 0 0 sg13_lv_nmos w=10u l=2u ng=1
xltw bias_twin bias_twin 0 0 sg13_lv_nmos w=10u l=2u ng=1
xlcc bias_cc bias_cc 0 0 sg13_lv_nmos w=10u l=2u ng=1
xlb0 bias_b0 bias_b0 0 0 sg13_lv_nmos w=10u l=2u ng=1
xlb1 bias_b1 bias_b1 0 0 sg13_lv_nmos w=10u l=2u ng=1
vband0 band0 0 {bit0*vdd}
vband1 band1 0 {bit1*vdd}
vband2 band2 0 {bit2*vdd}
vband3 band3 0 {bit3*vdd}

* the oscillator's leaves, wired as in qvco
xcell0 vdd end3 tank0 end0 tank3 vvar vtune s02 vtail vbn 0 colpitts_cell
xcell1 vdd end0 tank1 end1 tank0 vvar vtune s13 vtail vbn 0 colpitts_cell
xcell2 vdd end1 tank2 end2 tank1 vvar vtune s02 vtail vbn 0 colpitts_cell
xcell3 vdd end2 tank3 end3 tank2 vvar vtune s13 vtail vbn 0 colpitts_cell
xbank tank0 end0 tank1 end1 tank2 end2 tank3 end3 band0 band1 band2 band3 vring vdd 0 bank_ring
xamp tank0 tank1 tank2 tank3 vtail vbn vdd 0 amp_detector

* The coils are replaced by 10 uH chokes: they keep the PMOS gates biased and leave only
* the node's own load at 6.4 GHz (0.06 fF error).
lchoke0 tank0 end0 10u
lchoke1 tank1 end1 10u
lchoke2 tank2 end2 10u
lchoke3 tank3 end3 10u

* the loads on the tanks: both first divider stages and both output buffers
xdiv tank0 tank1 tank2 tank3 fb iref_d1 iref_d2 iref_twin iref_cc vdd 0 divider
xbuf0 tank0 tank2 clk0_p clk0_n iref_b0 vdd 0 cml_buffer
xbuf90 tank1 tank3 clk90_p clk90_n iref_b1 vdd 0 cml_buffer
iref_d1 vdd iref_d1 50u
iref_d2 vdd iref_d2 25u
iref_twin vdd iref_twin 50u
iref_cc vdd iref_cc 50u
iref_b0 vdd iref_b0 50u
iref_b1 vdd iref_b1 50u
cl0p clk0_p 0 150f
cl0n clk0_n 0 150f
cl90p clk90_p 0 150f
cl90n clk90_n 0 150f

* 1 A probes, one switched on at a time
iprobe0 0 tank0 dc 0 ac 1
iprobe1 0 tank1 dc 0 ac 0
iprobe2 0 tank2 dc 0 ac 0
iprobe3 0 tank3 dc 0 ac 0

* KLU, because the extracted bank_ring holds thousands of coupling capacitors
.option klu

.control
set num_threads=1
let omega = 2*pi*6.4e9

ac lin 1 6.4e9 6.4e9
let cap = imag(1/v(tank0))/omega*1e15
echo tank0_cap_ff = $&cap

alter iprobe0 acmag = 0
alter iprobe1 acmag = 1
ac lin 1 6.4e9 6.4e9
let cap = imag(1/v(tank1))/omega*1e15
echo tank1_cap_ff = $&cap

alter iprobe1 acmag = 0
alter iprobe2 acmag = 1
ac lin 1 6.4e9 6.4e9
let cap = imag(1/v(tank2))/omega*1e15
echo tank2_cap_ff = $&cap

alter iprobe2 acmag = 0
alter iprobe3 acmag = 1
ac lin 1 6.4e9 6.4e9
let cap = imag(1/v(tank3))/omega*1e15
echo tank3_cap_ff = $&cap
.endc
