bank_ring capacitance on each coil end at 6.4 GHz, over band codes

* Hold the supply, vring at the bias cell's level and the band bits at logic levels
vdd vdd 0 {vdd}
vring vring 0 1.0
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0

* Hold every coil end at the tank's DC level of 0.6 V. One end at a time carries the
* 1 V AC drive, and the other seven stay at AC ground through their own sources, so
* each reading is the capacitance from that end to everything else.
va0 a0 0 dc 0.6 ac 0
vb0 b0 0 dc 0.6 ac 0
va1 a1 0 dc 0.6 ac 0
vb1 b1 0 dc 0.6 ac 0
va2 a2 0 dc 0.6 ac 0
vb2 b2 0 dc 0.6 ac 0
va3 a3 0 dc 0.6 ac 0
vb3 b3 0 dc 0.6 ac 0

xdut a0 b0 a1 b1 a2 b2 a3 b3 band0 band1 band2 band3 vring vdd 0 bank_ring

.control
set num_threads=1

* Read the supply from the operating point, for the high band bits
op
let supply = v(vdd)
set vsup = "$&supply"
echo supply $vsup V

* Run one AC point per code and coil end. Each run opens a new plot, so the readings
* are kept in the shell list caps, in the order code, end A then B, cell 0 to 3.
set caps = ( )
foreach code 0 5 10 15
  set even = 0
  set odd = 0
  if $code = 5
    set even = $vsup
  end
  if $code = 10
    set odd = $vsup
  end
  if $code = 15
    set even = $vsup
    set odd = $vsup
  end
  alter vband0 dc = $even
  alter vband2 dc = $even
  alter vband1 dc = $odd
  alter vband3 dc = $odd
  foreach side a b
    foreach cell 0 1 2 3
      alter v{$side}{$cell} acmag = 1
      ac lin 1 6.4e9 6.4e9
      let cap = -imag(i(v{$side}{$cell})) / (2 * pi * 6.4e9) * 1e15
      alter v{$side}{$cell} acmag = 0
      echo code $code end $side$cell cap $&cap fF
      set caps = ( $caps $&cap )
    end
  end
end

* Take the spread among the four cells for each code and end, and its largest value
let values = vector(32)
let k = 0
foreach c $caps
  let values[k] = $c
  let k = k + 1
end
let spread = 0
let group = 0
while group < 8
  let first = 4 * group
  let part = values[first, first + 3]
  let range = vecmax(part) - vecmin(part)
  if range > spread
    let spread = range
  end
  let group = group + 1
end
if k <> 32
  echo bank: $&k readings where 32 were expected
  let spread = 1e9
end
echo cap_spread_ff = $&spread
.endc
.end
