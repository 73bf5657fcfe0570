* supplies, biases and band code
vdd vdd 0 {vdd}
vtail vtail 0 {vtail}
vbn vbn 0 {vbn}
vvar vvar 0 {vvar}
vring vring 0 {vring}
vband0 band0 0 {bit0*vdd}
vband1 band1 0 {bit1*vdd}
vband2 band2 0 {bit2*vdd}
vband3 band3 0 {bit3*vdd}

* tuning voltage through a high resistance, probed with 1 A
vt vt_src 0 {vt}
rt vt_src vtune 1e9
iprobe 0 vtune dc 0 ac 1

xvco tank0 tank1 tank2 tank3 vtune band0 band1 band2 band3 vvar vring vbn vtail vdd 0 qvco

* KLU, because the extracted bank_ring holds thousands of coupling capacitors
.option klu

.control
set num_threads=1
ac lin 1 3e6 3e6
let cap = imag(1/v(vtune))/(2*pi*3e6)
echo vtune_load_f = $&cap
.endc
