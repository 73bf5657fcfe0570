# bank_ring layout

drc off
snap internal
set gds_out $::env(BANK_RING_GDS)

# Read the kit inverters, kept as drawn
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

# Paint one rectangle in microns
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Generate a kit device centred on (cx, cy); names with rot are turned upright
proc place {name gen cx cy args} {
    box 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$args
    select cell $name
    if {[string match "*rot*" $name]} {clockwise 90}
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$cx - ($x1 + $x2) / 2.0}]
    set dy [expr {$cy - ($y1 + $y2) / 2.0}]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select clear
}

# Stack vias on (x, y) from metal lo to metal hi, with pads of half size h
proc stack {x y lo hi {h 0.8}} {
    for {set m $lo} {$m <= $hi} {incr m} {
        set p [expr {$m >= 6 ? 1.0 : $h}]
        rect m$m [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        if {$m == 5} {
            rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        } else {
            set o [expr {min(0.35, $h - 0.25) * (($m % 2) ? -1 : 1)}]
            rect via$m [expr {$x + $o - 0.2}] [expr {$y - 0.2}] [expr {$x + $o + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# Chain nseg straight rppd bodies of length l in series, both ends on the left
proc chain {name x0 y0 nseg l} {
    set pitch 0.9
    set len [expr {$l + 0.86}]
    for {set k 0} {$k < $nseg} {incr k} {
        set y [expr {$y0 + $k * $pitch}]
        place ${name}_rot$k rppd [expr {$x0 + $len / 2.0}] $y w 0.5 l $l bar 0 guard 0 vias 0
    }
    for {set k 0} {$k < $nseg - 1} {incr k} {
        set xc [expr {($k % 2) ? $x0 + 0.15 : $x0 + $len - 0.15}]
        set y [expr {$y0 + $k * $pitch}]
        rect m1 [expr {$xc - 0.1}] [expr {$y - 0.23}] [expr {$xc + 0.1}] [expr {$y + $pitch + 0.23}]
    }
    foreach k [list 0 [expr {$nseg - 1}]] {
        set y [expr {$y0 + $k * $pitch}]
        rect m1 [expr {$x0}] [expr {$y - 0.23}] [expr {$x0 + 0.3}] [expr {$y + 0.23}]
        rect m2 [expr {$x0 - 0.05}] [expr {$y - 0.25}] [expr {$x0 + 0.35}] [expr {$y + 0.25}]
        rect via1 [expr {$x0 + 0.02}] [expr {$y - 0.2}] [expr {$x0 + 0.28}] [expr {$y + 0.2}]
    }
}

# Join the gate contacts of every finger, because the generator leaves its metal1
# pads 0.08 um apart
proc gates {x y nf} {
    set x1 [expr {$x - ($nf - 1) / 2.0 * 0.51 - 0.215}]
    set x2 [expr {$x + ($nf - 1) / 2.0 * 0.51 + 0.215}]
    foreach sign {1 -1} {
        set y1 [expr {$y + $sign * 1.115}]
        set y2 [expr {$y + $sign * 1.325}]
        rect m1 $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
        set y1 [expr {$y + $sign * 1.075}]
        set y2 [expr {$y + $sign * 1.365}]
        rect m2 [expr {$x1 + 0.115}] [expr {min($y1, $y2)}] [expr {$x2 - 0.115}] [expr {max($y1, $y2)}]
    }
}

# Tie the substrate over a strip, with metal1 a little wider than its contacts
proc tie {x1 y1 x2 y2} {
    rect ptap [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect ptapc $x1 $y1 $x2 $y2
}

# Run a metal2 track from x1 to x2 centred on y
proc track {x1 x2 y {w 0.3}} {
    rect m2 $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

# Drop a via2 from a track onto a metal3 line
proc tap {x y} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Set the quarter outline: the bottom edge faces the coil, the right edge the next cell
set qx 130.9
set qy 70.3
set xb 10.3
set xa 56.0
set xrn 63.5
set xrp 86.5
set seg_bank 20.6
set seg_ring 20.5

# Right-align the switches, so that each drain stack sits beside its CA
set xend 48.6

# List the shared nets in bus order; line n meets hub ring n. The vss lines between
# ma, mb, vring and the band lines shield them from one another.
set bus_nets {vss ma vss mb vss vring vss on0 off0 on1 off1 on2 off2 on3 off3}
proc line_x {n} {
    global qx
    if {$n == 0} {return [expr {$qx - 14.1}]}
    return [expr {$qx - 0.7 - 0.9 * (14 - $n)}]
}
proc line_w {n} { return [expr {$n == 0 ? 2.0 : 0.4}] }
proc bus_x {net} {
    global bus_nets
    return [line_x [lsearch $bus_nets $net]]
}
proc ring_r {n} { return [expr {2.0 + 0.9 * $n}] }

# Place the quarter's origin so that four turned copies leave a square hub
set half [expr {($qx + $qy) / 2.0}]

# Turn a point by k quarter turns about the block's centre
proc rotate_point {k x y} {
    switch $k {
        0 {return [list $x $y]}
        1 {return [list [expr {-$y}] $x]}
        2 {return [list [expr {-$x}] [expr {-$y}]]}
        3 {return [list $y [expr {-$x}]]}
    }
}

load bank_quarter -silent

# Draw the switched units, largest next to the coil ports. Each unit starts with a
# channel of tracks to the right (source to RP, drain to RN, gate, vss) that passes
# below its CA, so that no other net runs under a CA plate.
set units {
    3 1.8  10.39 54 9.0
    2 16.6 7.47  28 7.6
    1 28.6 5.45  15 6.6
    0 38.7 4.08  8  5.9
}
foreach {bit base side nf lift} $units {
    set ys [expr {$base + 5.7}]
    set ym [expr {$base + $lift}]
    set x0 [expr {$xend - $nf * 0.51}]
    set xs [expr {$x0 + $nf * 0.255}]
    set xr [expr {$xend + 0.15}]
    set xl [expr {$x0 - 0.15}]
    set xss [expr {$x0 - 3.05}]
    set xds [expr {$xr + 1.3}]
    set xg [expr {$xss - 1.55}]
    set ysrc [expr {$base + 0.3}]
    set ydrn [expr {$base + 0.95}]
    set ygate [expr {$base + 1.6}]

    # Place the MIMs and the switch
    place ca$bit cap_cmim $xa $ym w $side l $side
    place cb$bit cap_cmim $xb $ym w $side l $side
    place ms$bit sg13_lv_nmos $xs [expr {$ys + 0.095}] w 2 l 0.13 nf $nf \
        botc 0 viasrc 0 viagate 0

    # Take the drains (even stripes) up on metal2 and the sources (odd) down on
    # metal1, so that the two nets share a layer only along the stripes. Metal2 on
    # every stripe with straps across them coupled drain to source by 37.5 fF.
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * 0.51}]
        if {$k % 2 == 0} {
            rect m2 [expr {$x - 0.1}] [expr {$ys + 0.87}] [expr {$x + 0.1}] [expr {$ys + 1.6}]
        } else {
            rect m1 [expr {$x - 0.13}] [expr {$ys - 1.4}] [expr {$x + 0.13}] [expr {$ys - 0.9}]
        }
    }
    set xlast_src [expr {$x0 + (($nf % 2) ? $nf : $nf - 1) * 0.51}]

    # Collect the drains on a 1 um bar of metal2 and metal3 into a stack at the right end
    rect m2 [expr {$x0 - 0.1}] [expr {$ys + 1.5}] $xds [expr {$ys + 2.5}]
    rect via2 [expr {$x0}] [expr {$ys + 1.6}] [expr {$xr - 0.2}] [expr {$ys + 2.4}]
    rect m3 [expr {$x0 - 0.1}] [expr {$ys + 1.5}] $xds [expr {$ys + 2.5}]
    stack $xds [expr {$ys + 2.0}] 2 5 1.0

    # Collect the sources on a 1 um bar of metal1 and metal2 into a stack at the left end
    rect m1 $xss [expr {$ys - 2.4}] [expr {$xlast_src + 0.13}] [expr {$ys - 1.35}]
    rect m2 $xss [expr {$ys - 2.4}] [expr {$xlast_src + 0.13}] [expr {$ys - 1.45}]
    rect via1 [expr {$xl - 1.8}] [expr {$ys - 2.3}] [expr {$xlast_src}] [expr {$ys - 1.55}]
    stack $xss [expr {$ys - 1.9}] 1 6 1.0

    # Lead the drain to the bottom plate of CA on metal5
    rect m5 $xds [expr {$ys + 1.0}] [expr {$xa - $side / 2.0 + 0.3}] [expr {$ys + 3.0}]

    # Lead the source to the top plate of CB on TopMetal1
    rect m6 [expr {$xb + $side / 2.0 - 1.9}] [expr {$base + 2.8}] [expr {$xss + 1.0}] [expr {$base + 5.3}]

    # Join the bottom plate of CB to the end B trunk
    rect m5 4.0 [expr {$ym - 1.0}] [expr {$xb - $side / 2.0}] [expr {$ym + 1.0}]

    # Join the gates and take them down, left of the source stack, to the gate track
    set xg2 [expr {$xs + ($nf - 1) / 2.0 * 0.51}]
    rect m1 [expr {$xg - 0.3}] [expr {$ys + 1.14}] [expr {$xg2 + 0.13}] [expr {$ys + 1.30}]
    rect m1 [expr {$xg - 0.3}] [expr {$ys + 0.92}] [expr {$xg + 0.3}] [expr {$ys + 1.52}]
    rect via1 [expr {$xg - 0.2}] [expr {$ys + 1.02}] [expr {$xg + 0.2}] [expr {$ys + 1.42}]
    rect m2 [expr {$xg - 0.3}] [expr {$ys + 0.92}] [expr {$xg + 0.3}] [expr {$ys + 1.52}]
    rect m3 [expr {$xg - 0.3}] $ygate [expr {$xg + 0.3}] [expr {$ys + 1.52}]
    tap $xg [expr {$ys + 1.22}]
    tap $xg $ygate
    track [expr {$xg - 0.3}] [expr {[bus_x on$bit] + 0.2}] $ygate
    tap [bus_x on$bit] $ygate

    # Take the drain down to its track and over to RN
    rect m3 [expr {$xds - 0.3}] [expr {$ydrn - 0.15}] [expr {$xds + 0.3}] [expr {$ys + 2.0}]
    tap $xds $ydrn
    track [expr {$xds - 0.3}] [expr {$xrn + 0.3}] $ydrn

    # Take the source down to its track and over to RP
    rect m3 [expr {$xss - 0.3}] [expr {$ysrc - 0.15}] [expr {$xss + 0.3}] [expr {$ys - 1.9}]
    tap $xss $ysrc
    track [expr {$xss - 0.3}] [expr {$xrp + 0.35}] $ysrc

    # Draw the bias resistors and join their far ends to the off line
    chain rn$bit $xrn $ydrn 10 $seg_bank
    chain rp$bit $xrp $ysrc 10 $seg_bank
    set yoff [expr {$ydrn + 8.1}]
    track $xrn [expr {[bus_x off$bit] + 0.2}] $yoff
    tap [bus_x off$bit] $yoff
    rect m2 [expr {$xrp - 0.05}] [expr {$ysrc + 7.85}] [expr {$xrp + 0.35}] [expr {$yoff + 0.15}]

    # Ring the switch with p+ on all four sides. The bottom side lies on the vss
    # track, and the left side carries contacts only between the source bar and the
    # gate row, which cross it on metal1.
    set yt1 [expr {$base + 2.2}]
    set yt2 [expr {$ys + 3.6}]
    rect ptap [expr {$xl - 1.6}] $yt1 [expr {$xr + 1.6}] [expr {$base + 2.9}]
    rect ptap [expr {$xl - 1.6}] [expr {$ys + 3.0}] [expr {$xr + 1.6}] $yt2
    rect ptap [expr {$xl - 1.6}] $yt1 [expr {$xl - 1.0}] $yt2
    rect ptap [expr {$xr + 1.0}] $yt1 [expr {$xr + 1.6}] $yt2
    tie [expr {$xl - 1.5}] [expr {$base + 2.3}] [expr {$xr + 1.5}] [expr {$base + 2.8}]
    tie [expr {$xl - 1.5}] [expr {$ys + 3.1}] [expr {$xr + 1.5}] [expr {$ys + 3.5}]
    tie [expr {$xr + 1.1}] [expr {$base + 2.3}] [expr {$xr + 1.5}] [expr {$ys + 3.5}]
    tie [expr {$xl - 1.5}] [expr {$ys - 1.1}] [expr {$xl - 1.1}] [expr {$ys + 0.85}]
    rect via1 [expr {$xl - 1.4}] [expr {$base + 2.35}] [expr {$xr + 1.4}] [expr {$base + 2.75}]
    track [expr {$xl - 1.6}] [expr {[bus_x vss] + 1.0}] [expr {$base + 2.55}] 1.0
    rect via2 [expr {[bus_x vss] - 0.8}] [expr {$base + 2.25}] [expr {[bus_x vss] + 0.8}] [expr {$base + 2.85}]
}

# Draw the damper MIMs and lead their midpoints to the bus. The mb track runs above
# CDA, because under it the track coupled to ma.
set yd 52.4
place cdb cap_cmim $xb $yd w 8.45 l 8.45
place cda cap_cmim $xa $yd w 6.73 l 6.73
rect m6 2.0 [expr {$yd - 1.0}] $xb [expr {$yd + 1.0}]
set ymb [expr {$yd + 4.3}]
rect m5 [expr {$xb + 4.0}] [expr {$ymb - 0.5}] 18.1 [expr {$ymb + 0.5}]
stack 17.6 $ymb 2 5 0.5
track 17.1 [expr {[bus_x mb] + 0.2}] $ymb 0.4
tap [bus_x mb] $ymb
rect m5 [expr {$xa + 3.0}] [expr {$yd + 0.2}] 62.5 [expr {$yd + 1.2}]
stack 62.0 [expr {$yd + 0.7}] 2 5 0.5
track 61.5 [expr {[bus_x ma] + 0.2}] [expr {$yd + 0.7}] 0.4
tap [bus_x ma] [expr {$yd + 0.7}]

# Draw the coupling element: MIM from this tank, gate resistor, varactor on the previous tank
set yr [expr {$yd + 6.1}]
set xv 27.3
set ycr [expr {$yr + 5.8}]
place cr cap_cmim $xa $ycr w 10 l 10
set yrg [expr {$yr + 1.0}]
set ymr [expr {$yrg + 1.67}]
place rg rppd 40.0 $yrg w 7.5 l 0.5 bar 0 guard 0
place mr sg13_lv_nmos $xv $ymr w 2 l 0.13 nf 10
chain rr 64.5 [expr {$yr + 0.45}] 4 $seg_ring

# Connect the gate node from the ring MIM to both resistors
rect m5 49.0 [expr {$yr + 0.25}] [expr {$xa - 4.0}] [expr {$yr + 2.25}]
stack 48.5 [expr {$yr + 1.25}] 2 5 0.6
track 36.5 64.8 [expr {$yrg - 0.49}] 0.37
rect m2 47.9 [expr {$yrg - 0.675}] 49.1 [expr {$yr + 1.85}]

# Feed the varactor gate from the gate resistor
gates $xv $ymr 10
rect m2 [expr {$xv - 2.4}] [expr {$ymr - 1.365}] 43.5 [expr {$ymr - 1.075}]

# Join the varactor's source and drain, all on the previous tank
for {set k 0} {$k <= 10} {incr k} {
    set x [expr {$xv + ($k - 5) * 0.51}]
    rect via2 [expr {$x - 0.1}] [expr {$ymr - 0.7}] [expr {$x + 0.1}] [expr {$ymr + 0.7}]
}
rect m3 [expr {$xv - 2.65}] [expr {$ymr - 0.75}] [expr {$xv + 2.65}] [expr {$ymr + 0.75}]
stack $xv $ymr 3 6 1.0
rect m6 [expr {$xv - 1.0}] $ymr [expr {$xv + 1.0}] $qy

# Tie the varactor's substrate at both ends and bring in the ring bias
foreach xt [list [expr {$xv - 4.6}] [expr {$xv + 4.1}]] {
    tie [expr {$xt + 0.1}] [expr {$ymr - 0.9}] [expr {$xt + 0.4}] [expr {$ymr + 0.9}]
    rect via1 [expr {$xt + 0.05}] [expr {$ymr + 0.4}] [expr {$xt + 0.45}] [expr {$ymr + 0.8}]
    rect m2 $xt [expr {$ymr + 0.35}] [expr {$xt + 0.5}] [expr {$yr + 6.5}]
}
track [expr {$xv - 4.6}] [expr {[bus_x vss] + 1.0}] [expr {$yr + 6.3}] 0.4
tap [bus_x vss] [expr {$yr + 6.3}]
set yt2 [expr {$yr + 0.45 + 3 * 0.9}]
rect m2 64.45 $yt2 64.85 [expr {$yr + 5.6}]
track 64.45 [expr {[bus_x vring] + 0.2}] [expr {$yr + 5.4}] 0.4
tap [bus_x vring] [expr {$yr + 5.4}]

# Draw the end A trunk and its exit toward the next cell. The exit leaves at the
# height that a quarter turn maps onto the next quarter's varactor, so the wire from
# cell 3 to cell 0 is the same wire as the other three, and it passes between the
# resistor rows of units 2 and 1.
set xcross $xv
rect m6 53.0 0.0 59.0 [expr {$ycr + 4.0}]
rect m6 59.0 [expr {$xcross - 1.0}] $qx [expr {$xcross + 1.0}]

# Draw the end B trunk
rect m5 0.0 0.0 4.6 [expr {$yd + 1.0}]
rect m6 0.0 0.0 3.0 [expr {$yd + 1.0}]
rect via5 0.6 0.6 2.4 [expr {$yd + 0.2}]

# Draw this quarter's share of the block's guard ring along the two outer edges
rect ptap 0.0 0.1 $qx 0.7
rect ptap 0.1 0.0 0.7 $qy
rect m1 0.0 0.15 $qx 0.65
rect m1 0.15 0.0 0.65 $qy
tie 0.2 0.2 [expr {$qx - 0.3}] 0.6
tie 0.2 1.0 0.6 [expr {$qy - 0.3}]

# Run the bus lines up into the hub, then across to their rings; the vss lines also
# drop onto the guard ring
set n 0
foreach net $bus_nets {
    set x [line_x $n]
    set w [expr {[line_w $n] / 2.0}]
    set ytop [expr {$half - [ring_r $n] + 0.6}]
    rect m3 [expr {$x - $w}] 0.2 [expr {$x + $w}] [expr {$ytop + 0.2}]
    track [expr {$x + $w}] [expr {$half + [ring_r $n] + 0.2}] $ytop
    rect via2 [expr {$x - $w + 0.05}] [expr {$ytop - 0.15}] [expr {$x + $w - 0.05}] [expr {$ytop + 0.15}]
    tap [expr {$half + [ring_r $n]}] $ytop
    if {$net eq "vss"} {
        rect m2 [expr {$x - $w}] 0.2 [expr {$x + $w}] 0.6
        rect via1 [expr {$x - $w + 0.05}] 0.25 [expr {$x + $w - 0.05}] 0.55
        rect via2 [expr {$x - $w + 0.05}] 0.25 [expr {$x + $w - 0.05}] 0.55
    }
    incr n
}

# Place the four quarters, each turned a quarter more (Magic turns clockwise)
load bank_ring -silent
foreach {k orient} {0 0 1 270 2 180 3 90} {
    set p [rotate_point $k [expr {-$half}] [expr {-$half}]]
    box 0 0 0 0
    getcell bank_quarter $orient child 0 0 parent [lindex $p 0]um [lindex $p 1]um
}

# Draw the hub rings
for {set n 0} {$n < [llength $bus_nets]} {incr n} {
    set r [ring_r $n]
    rect m3 [expr {-$r - 0.2}] [expr {-$r - 0.2}] [expr {$r + 0.2}] [expr {-$r + 0.2}]
    rect m3 [expr {-$r - 0.2}] [expr {$r - 0.2}] [expr {$r + 0.2}] [expr {$r + 0.2}]
    rect m3 [expr {-$r - 0.2}] [expr {-$r - 0.2}] [expr {-$r + 0.2}] [expr {$r + 0.2}]
    rect m3 [expr {$r - 0.2}] [expr {-$r - 0.2}] [expr {$r + 0.2}] [expr {$r + 0.2}]
}

# Feed ring n from the west at its own height
proc feed {n x} {
    set y [expr {0.6 - 0.56 * $n}]
    track $x [expr {-[ring_r $n] + 0.2}] $y
    tap [expr {-[ring_r $n]}] $y
    return $y
}

# Place the band drivers, an inverter then a buffer for each bit
set xrow -29.2
set yrow -12.0
for {set j 0} {$j < 8} {incr j} {
    set x [expr {$xrow + 1.44 * $j}]
    box 0 0 0 0
    getcell sg13g2_inv_1 child 0 0 parent ${x}um ${yrow}um
}
set xvdd [expr {$xrow + 12.1}]
set xvss [expr {$xrow + 13.2}]
rect m1 [expr {$xrow + 11.52}] [expr {$yrow - 0.22}] [expr {$xvss + 0.4}] [expr {$yrow + 0.22}]
rect m1 [expr {$xrow + 11.52}] [expr {$yrow + 3.56}] [expr {$xvdd + 0.4}] [expr {$yrow + 4.0}]
for {set bit 0} {$bit < 4} {incr bit} {
    set xi [expr {$xrow + 1.44 * 2 * $bit}]
    set xo [expr {$xi + 1.44}]

    # Connect the inverter output to the buffer input
    rect m1 [expr {$xi + 0.855}] [expr {$yrow + 1.52}] [expr {$xo + 0.625}] [expr {$yrow + 1.85}]

    # Bring the band input up to its port pad
    set xa_pin [expr {$xi + 0.4675}]
    set ya_pin [expr {$yrow + 1.685}]
    rect via1 [expr {$xa_pin - 0.13}] [expr {$ya_pin - 0.13}] [expr {$xa_pin + 0.13}] [expr {$ya_pin + 0.13}]
    rect m2 [expr {$xa_pin - 0.2}] [expr {$ya_pin - 0.2}] [expr {$xa_pin + 0.2}] [expr {$ya_pin + 0.2}]
    rect via2 [expr {$xa_pin - 0.15}] [expr {$ya_pin - 0.15}] [expr {$xa_pin + 0.15}] [expr {$ya_pin + 0.15}]
    rect m3 [expr {$xa_pin - 0.2}] [expr {$ya_pin - 0.2}] [expr {$xa_pin + 0.2}] [expr {$ya_pin + 0.2}]
    rect via3 [expr {$xa_pin - 0.15}] [expr {$ya_pin - 0.15}] [expr {$xa_pin + 0.15}] [expr {$ya_pin + 0.15}]
    rect m4 [expr {$xa_pin - 0.3}] [expr {$ya_pin - 0.3}] [expr {$xa_pin + 0.3}] [expr {$ya_pin + 0.3}]
    box [expr {$xa_pin}]um [expr {$ya_pin}]um [expr {$xa_pin}]um [expr {$ya_pin}]um
    label band$bit c m4
    port make

    # Take both outputs up to their rings
    foreach {net xc} [list on$bit [expr {$xi + 0.97}] off$bit [expr {$xo + 0.97}]] {
        set yp [expr {$yrow + 2.6}]
        rect via1 [expr {$xc - 0.1}] [expr {$yp - 0.2}] [expr {$xc + 0.1}] [expr {$yp + 0.2}]
        set yf [feed [lsearch $bus_nets $net] [expr {$xc - 0.2}]]
        rect m2 [expr {$xc - 0.2}] [expr {$yp - 0.25}] [expr {$xc + 0.2}] [expr {$yp + 0.25}]
        rect m3 [expr {$xc - 0.2}] [expr {$yp - 0.2}] [expr {$xc + 0.2}] [expr {$yf + 0.2}]
        tap $xc $yp
        tap $xc $yf
    }
}

# Bring out the supply
stack $xvdd [expr {$yrow + 3.78}] 1 4 0.4
box ${xvdd}um [expr {$yrow + 3.78}]um ${xvdd}um [expr {$yrow + 3.78}]um
label vdd c m4
port make

# Bring out vss and feed every vss ring from one riser
stack $xvss $yrow 1 3 0.4
rect m4 [expr {$xvss - 0.4}] [expr {$yrow - 0.4}] [expr {$xvss + 0.4}] [expr {$yrow + 0.4}]
rect via3 [expr {$xvss - 0.15}] [expr {$yrow - 0.15}] [expr {$xvss + 0.15}] [expr {$yrow + 0.15}]
box ${xvss}um ${yrow}um ${xvss}um ${yrow}um
label vss c m4
port make
rect m3 [expr {$xvss - 0.2}] $yrow [expr {$xvss + 0.2}] 1.6
for {set n 0} {$n < [llength $bus_nets]} {incr n} {
    if {[lindex $bus_nets $n] ne "vss"} continue
    tap $xvss [feed $n [expr {$xvss - 0.2}]]
}

# Bring out the ring bias
set yf [feed [lsearch $bus_nets vring] $xvdd]
stack $xvdd $yf 2 4 0.35
box ${xvdd}um ${yf}um ${xvdd}um ${yf}um
label vring c m4
port make

# Draw the damper resistors from the midpoints to vss; their heads sit 0.185 um
# beyond each body end
place rda rppd 17.0 7.0 w 4 l 1.13 bar 0 guard 0
place rdb rppd 23.0 7.0 w 4 l 0.62 bar 0 guard 0
foreach {net x} {ma 15.5 mb 21.5 vss 18.5 vss 24.5} {
    set yf [expr {$net eq "vss" ? 0.5 : ($net eq "ma" ? 1.1 : 1.7)}]
    set ring [lsearch $bus_nets $net]
    track [expr {[ring_r $ring] - 0.2}] [expr {$x + 0.2}] $yf
    tap [ring_r $ring] $yf
    tap $x $yf
}
rect m3 15.3 0.3 15.7 [expr {7.0 - 0.565 - 0.185 + 0.2}]
tap 15.5 [expr {7.0 - 0.565 - 0.185}]
rect m3 21.3 0.3 21.7 [expr {7.0 - 0.31 - 0.185 + 0.2}]
tap 21.5 [expr {7.0 - 0.31 - 0.185}]
rect m3 18.3 0.3 18.7 [expr {7.0 + 0.565 + 0.185 + 0.2}]
tap 18.5 [expr {7.0 + 0.565 + 0.185}]
rect m3 24.3 0.3 24.7 [expr {7.0 + 0.31 + 0.185 + 0.2}]
tap 24.5 [expr {7.0 + 0.31 + 0.185}]

# Label the coil ports at the outer edge of each quarter
foreach {name x1 y1 x2 y2} {a 55.5 0.0 56.5 1.0 b 1.0 0.0 2.0 1.0} {
    for {set k 0} {$k < 4} {incr k} {
        lassign [rotate_point $k [expr {$x1 - $half}] [expr {$y1 - $half}]] ux1 uy1
        lassign [rotate_point $k [expr {$x2 - $half}] [expr {$y2 - $half}]] ux2 uy2
        rect m6 [expr {min($ux1, $ux2)}] [expr {min($uy1, $uy2)}] [expr {max($ux1, $ux2)}] [expr {max($uy1, $uy2)}]
        box [expr {($ux1 + $ux2) / 2.0}]um [expr {($uy1 + $uy2) / 2.0}]um [expr {($ux1 + $ux2) / 2.0}]um [expr {($uy1 + $uy2) / 2.0}]um
        label $name$k c m6
        port make
    }
}

# Write the stream
select top cell
gds write $gds_out
quit -noprompt
