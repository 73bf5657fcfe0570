.option method=trap

* supply ramp from zero, enable dropped and raised again
vsup vdd 0 pwl(0 0 1u {vdd})
ven ensrc 0 pwl(0 0 1u {vdd} 6u {vdd} 6.05u 0 8u 0 8.05u {vdd})
xenbuf en ensrc vdd 0 sg13g2_buf_1

xbias en en iref_cp iref_d1 iref_d2 iref_twin iref_cc iref_b0 iref_b1 ref_lo ref_mid ref_hi
+ vvar vring vbn vtail vdd 0 bias

* consuming diodes held at their typical input voltages
vload_cp iref_cp 0 0.6
vload_d1 iref_d1 0 0.78
vload_d2 iref_d2 0 0.68
vload_twin iref_twin 0 0.78
vload_cc iref_cc 0 0.55
vload_b0 iref_b0 0 0.65
vload_b1 iref_b1 0 0.65

* oscillator gate loads: bias resistors into the cell NMOS, the four tails on a 0.19 V node
xrg0 vbn gn0 0 rppd w=0.5e-6 l=20e-6 m=1 b=3
xrg1 vbn gn1 0 rppd w=0.5e-6 l=20e-6 m=1 b=3
xrg2 vbn gn2 0 rppd w=0.5e-6 l=20e-6 m=1 b=3
xrg3 vbn gn3 0 rppd w=0.5e-6 l=20e-6 m=1 b=3
xmg0 0 gn0 0 0 sg13_lv_nmos w=60u l=0.13u ng=30
xmg1 0 gn1 0 0 sg13_lv_nmos w=60u l=0.13u ng=30
xmg2 0 gn2 0 0 sg13_lv_nmos w=60u l=0.13u ng=30
xmg3 0 gn3 0 0 sg13_lv_nmos w=60u l=0.13u ng=30
vtailnode tail 0 0.19
xmt0 tail vtail 0 0 sg13_lv_nmos w=80u l=0.3u ng=16
xmt1 tail vtail 0 0 sg13_lv_nmos w=80u l=0.3u ng=16
xmt2 tail vtail 0 0 sg13_lv_nmos w=80u l=0.3u ng=16
xmt3 tail vtail 0 0 sg13_lv_nmos w=80u l=0.3u ng=16
cvvar vvar 0 1p
cvring vring 0 1p

.control
set num_threads=1
tran 1n 12u
foreach name cp d1 d2 twin cc b0 b1
  meas tran on_$name avg i(vload_$name) from=4.5u to=5.5u
  meas tran off_$name avg i(vload_$name) from=7.5u to=7.9u
  meas tran again_$name avg i(vload_$name) from=11.5u to=12u
end
meas tran isup avg i(vsup) from=4.5u to=5.5u
meas tran isup_off avg i(vsup) from=7.5u to=7.9u
meas tran itail avg i(vtailnode) from=4.5u to=5.5u
meas tran replica_tail avg v(xbias.rep) from=4.5u to=5.5u
foreach name ref_lo ref_mid ref_hi vvar vring vbn vtail
  meas tran {$name}_on avg v($name) from=4.5u to=5.5u
end
meas tran vtail_off avg v(vtail) from=7.5u to=7.9u
meas tran vtail_again avg v(vtail) from=11.5u to=12u

* check every current against half its nominal value
let half_cp = 25
let half_d1 = 25
let half_d2 = 12.5
let half_twin = 25
let half_cc = 25
let half_b0 = 25
let half_b1 = 25
let start_ok = 1
let off_max = 0
foreach name cp d1 d2 twin cc b0 b1
  let on = 1e6 * on_$name
  let again = 1e6 * again_$name
  let off = abs(1e6 * off_$name)
  echo iref_{$name}_ua = $&on
  if on < half_$name or again < half_$name
    let start_ok = 0
  end
  if off > off_max
    let off_max = off
  end
end
if vtail_again < 0.3
  let start_ok = 0
end

foreach name ref_lo ref_mid ref_hi vvar vring vbn vtail
  let value = {$name}_on
  echo {$name}_v = $&value
end
let total_ma = -1000 * isup
let off_ua = -1e6 * isup_off
let tail_ma = -1000 * itail
let tail_off_mv = 1000 * vtail_off
let replica_v = replica_tail
echo tail_ma = $&tail_ma
echo replica_tail_v = $&replica_v
echo vtail_off_mv = $&tail_off_mv
echo bias_total_ma = $&total_ma
echo bias_off_ua = $&off_ua
echo iref_off_max_ua = $&off_max
echo start_ok = $&start_ok
.endc
