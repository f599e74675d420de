# trim_dac: common-centroid unit array with a dummy ring, switches below

# Coordinates are in um, with the array centred on (0, 0).
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Every via gets its own landing pads, so no enclosure rests on the wiring.
# via1 on a vertical m1 stripe, leaving on horizontal m2
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

# via1 on a stripe with a close neighbour, pads kept narrow
proc via1v {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# via1 on a horizontal gate bar
proc via1h {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via2v {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.31}] [expr {$x + 0.2}] [expr {$y + 0.31}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# horizontal metal2 track and vertical metal3 line
proc track {y x1 x2 {half 0.13}} {
    rect metal2 [expr {min($x1, $x2) - 0.13}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.13}] [expr {$y + $half}]
}

proc line {x y1 y2} {
    rect metal3 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# Draws a kit device and moves its centre to (x, y).
proc place {name x y device args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    box size 1um 1um
    lassign [box values] x1 y1 x2 y2
    set perum [expr {double($x2 - $x1)}]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0 / $perum}]] [um [expr {$y - ($y2 - $y1) / 2.0 / $perum}]]
    select clear
}

load trim_dac
drc off

# Units sit on the pitch of their guard rings, which are drawn on top of
# each other, so every unit sees the same ring on all four sides.
set pitch_x 7.43
set pitch_y 2.16
proc column {j} { return [expr {($j - 4) * $::pitch_x}] }
proc row {i} { return [expr {($i - 7.5) * $::pitch_y}] }

# unit map, top row first
# 5 to 0 are the bits, p the pedestal; h (xuh) and H (xuph) are the l = 12
# half units, each across two slots. Every slot has its mirror through the
# centre in the same bit, except that xuh mirrors xuph and bit 0 a pedestal unit.
set map {
    {4 3 5 5 4 3 2}
    {5 5 4 p 5 5 4}
    {p p p 5 p p 5}
    {p 5 5 3 p 4 p}
    {p 4 p 2 5 p p}
    {5 p 5 1 4 5 5}
    {4 5 p H H p 3}
    {3 p h h 0 5 4}
    {5 5 4 1 5 p 5}
    {p p 5 2 p 4 p}
    {p 4 p 3 5 5 p}
    {5 p p 5 p p p}
    {4 5 5 p 4 5 5}
    {2 3 4 5 5 3 4}
}
set nets {5 n5 4 n4 3 n3 2 n2 1 n1 0 n0 p np H np h nh}

set bus_order {n5 0 n4 1 n3 2 n2 3 n1 4 n0 5 np 6 nh 7}

# active slots, top row first: row, slot, centre, column of the drain, net
# and whether it holds a half unit
set slots {}
for {set r 0} {$r < 14} {incr r} {
    set i [expr {14 - $r}]
    set symbols [lindex $map $r]
    for {set c 0} {$c < 7} {incr c} {
        set symbol [lindex $symbols $c]
        set j [expr {$c + 1}]
        set x [column $j]
        set long [expr {$symbol in {h H}}]
        if {$long} {
            if {[lindex $symbols [expr {$c - 1}]] eq $symbol} {
                continue
            }
            set x [expr {$x + $pitch_x / 2}]
            incr j
        }
        lappend slots [list $i $c $x [row $i] $j [dict get $nets $symbol] $long]
    }
}

# Each column has a metal4 line for every net it holds, packed against the
# drains to keep the metal3 stubs short.
set used {}
foreach slot $slots {
    lassign $slot i c x y j net
    if {![dict exists $used $j] || $net ni [dict get $used $j]} {
        dict lappend used $j $net
    }
}
proc lane {j net} {
    set k 0
    foreach name {nh np n0 n1 n2 n3 n4 n5} {
        if {$name eq $net} {
            break
        }
        if {$name in [dict get $::used $j]} {
            incr k
        }
    }
    return [expr {[column $j] + 2.45 - 0.7 * $k}]
}

# The half units get no ring of their own, because a ring around l = 12
# does not land on the unit pitch and its contacts would clash with the
# neighbours'. The rings of the units around frame their double slots.
set unit {sky130_fd_pr__pfet_01v8 w 0.5 l 6 nf 1 guard 1 viagl 100 viagr 100}
set half {sky130_fd_pr__pfet_01v8 w 0.5 l 12 nf 1 guard 0}

# ring sides, joined from row to row, carry vdd to the sources
proc sides {x y reach} {
    foreach side {-1 1} {
        set xs [expr {$x + $side * $reach}]
        rect metal1 [expr {$xs - 0.115}] [expr {$y - 1.195}] [expr {$xs + 0.115}] [expr {$y + 1.195}]
    }
}

# dummy ring, all terminals on vdd
for {set i 0} {$i < 16} {incr i} {
    for {set j 0} {$j < 9} {incr j} {
        if {$i > 0 && $i < 15 && $j > 0 && $j < 8} {
            continue
        }
        set x [column $j]
        set y [row $i]
        place dummy_${i}_$j $x $y {*}$unit
        sides $x $y 3.715
        rect metal1 [expr {$x - 3.83}] [expr {$y - 0.685}] [expr {$x + 3.83}] [expr {$y + 0.685}]
    }
}

# The bit nodes reach pd, so their wires over the array run above a metal2
# plate on vss. Each fF from a bit to vdd or vbp puts about 0.33 mV of
# 100 MHz supply ripple on the output. The plate also gives vbp about 170 fF
# to vss, which adds some ripple at 1 MHz, but bands cut to the lines let
# the bits see the gate bars again.
set shield_top [expr {[row 14] + 0.64}]
set shield_bottom [expr {[row 0] - 2.75}]
set ring_right [expr {[column 8] + 5.2}]
rect metal2 [expr {[column 0] - 3.98}] $shield_bottom [expr {$ring_right + 0.3}] $shield_top
foreach i {0 7 14} {
    via1 [expr {$ring_right + 0.085}] [row $i]
}

# The plate is wide metal2, so it keeps 0.28 um from every pad.
proc hole {x y} {
    box [um [expr {$x - 0.42}]] [um [expr {$y - 0.47}]] [um [expr {$x + 0.42}]] [um [expr {$y + 0.47}]]
    erase metal2
}

# active units: source to the ring side, gate to the column's vbp strip,
# drain up through a hole in the shield and by metal3 to its net's line
set lane_net {}
set lane_top {}
foreach slot $slots {
    lassign $slot i c x y j net long
    if {$long} {
        set reach $pitch_x
        set stripe 6.145
        place unit_${i}_$c $x $y {*}$half
    } else {
        set reach 3.715
        set stripe 3.145
        place unit_${i}_$c $x $y {*}$unit
    }
    sides $x $y $reach
    rect metal1 [expr {$x - $reach + 0.115}] [expr {$y - 0.25}] [expr {$x - $stripe + 0.115}] [expr {$y + 0.25}]
    set drain [expr {$x + $stripe}]
    set lane [lane $j $net]
    hole $drain $y
    via1v $drain $y
    via2v $drain $y
    rect metal3 [expr {min($drain, $lane)}] [expr {$y - 0.2}] [expr {max($drain, $lane)}] [expr {$y + 0.2}]
    via3 $lane $y
    if {![dict exists $lane_top $lane] || [dict get $lane_top $lane] < $y} {
        dict set lane_top $lane $y
        dict set lane_net $lane $net
    }
}

# vbp runs in metal1 down each column, across the gate bars and the ring's
# li, and leaves over the top dummy row to the spine. The strip sits left of
# the lines and clears the sources of the half units.
set spine [expr {[column 0] - 5.0}]
set rise [expr {[row 14] + 1.1}]
set feed [row 15]
for {set j 1} {$j < 8} {incr j} {
    set x [expr {[column $j] - 1.9}]
    rect metal1 [expr {$x - 0.115}] [expr {[row 1] - 0.685}] [expr {$x + 0.115}] [expr {$rise + 0.18}]
    via1v $x $rise
    rect metal2 [expr {$x - 0.13}] $rise [expr {$x + 0.13}] $feed
}
track $feed $spine [expr {[column 7] + 0.13}]
via2 $spine $feed
line $spine [expr {[row 1] + 0.37}] [expr {$feed + 0.2}]

# vdd rails over the top and bottom rings
set left [expr {[column 0] - 3.83}]
set right [expr {[column 8] + 3.83}]
set top [expr {[row 15] + 1.08}]
set bottom [expr {[row 0] - 1.08}]
rect metal1 $left [expr {$top - 0.115}] $right [expr {$top + 0.115}]
rect metal1 $left [expr {$bottom - 0.115}] $right [expr {$bottom + 0.115}]

# one nwell under the whole array
rect nwell [expr {[column 0] - 3.98}] [expr {[row 0] - 1.345}] [expr {[column 8] + 3.98}] [expr {[row 15] + 1.345}]

# Bit buses run below the array, 2 um clear of it, because nearer the bottom
# vdd rail each bus picks up a few tenths of a fF.
proc bus {net} {
    return [expr {$::bottom - 2.1 - 0.6 * [dict get $::bus_order $net]}]
}

# Switches sit below the bit buses, each group centred on a gap between
# columns, where its riser clears the lines.
proc gap {j} { return [expr {[column $j] + $::pitch_x / 2}] }
set groups {np 0 n5 1 n4 2 n3 3 n2 4 n1 5 n0 6 nh 7}

# bus extents: the lines of the net and its switch riser
foreach {net j} $groups {
    set xs [list [gap $j]]
    dict for {lane name} $lane_net {
        if {$name eq $net} {
            lappend xs $lane
        }
    }
    track [bus $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.15
}

# lines from the top unit of their net down to the bus
dict for {lane net} $lane_net {
    rect metal4 [expr {$lane - 0.15}] [expr {[bus $net] - 0.2}] [expr {$lane + 0.15}] [expr {[dict get $lane_top $lane] + 0.2}]
    via3 $lane [bus $net]
    via2 $lane [bus $net]
}

# switch row, guard rings aligned at the bottom
set ring_y [expr {[bus nh] - 3.6}]
set vins_y [expr {$ring_y - 1.0}]
set vinr_y [expr {$ring_y - 1.6}]
set vss_y [expr {$ring_y - 2.2}]
set switch {sky130_fd_pr__pfet_01v8 l 0.15 nf 1 guard 1 viagl 100 viagr 100}

# riser shield, open round the two wide groups' lower riser pads; it
# reaches vss through the pedestal switch's gate line
rect metal3 [expr {[gap 0] - 1.8}] [expr {$ring_y + 1.65}] [expr {[gap 7] + 1.8}] [expr {$ring_y + 2.9}]
foreach j {0 1} {
    box [um [expr {[gap $j] - 0.5}]] [um [expr {$ring_y + 1.6}]] [um [expr {[gap $j] + 0.5}]] [um [expr {$ring_y + 2.1}]]
    erase metal3
}

proc drop {x y rail} {
    via1v $x $y
    via2v $x $y
    line $x $y $rail
    via2 $x $rail
}

# The unused lower gate pad alone fails the metal1 minimum area.
proc pad {x y} {
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.115}] [expr {$x + 0.19}] [expr {$y + 0.115}]
}

# Risers climb in metal4 over a metal3 plate on vss, which keeps them off
# the switch rings.
proc riser {x y net} {
    via2 $x $y
    via3 $x $y
    rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [bus $net]
    via3 $x [bus $net]
    via2 $x [bus $net]
}

# small pairs: on to the left with its drain on the right, off mirrored
foreach {net j on off into} {n4 2 s4b s4 vins n3 3 s3b s3 vins n2 4 s2b s2 vins n1 5 s1b s1 vins n0 6 s0b s0 vins nh 7 hsb hs vinr} {
    set x [gap $j]
    set y [expr {$ring_y + 1.04}]
    place xon_$net [expr {$x - 0.79}] $y {*}$switch w 0.42
    place xoff_$net [expr {$x + 0.79}] $y {*}$switch w 0.42
    via1v [expr {$x - 0.57}] $y
    via1v [expr {$x + 0.57}] $y
    track $y [expr {$x - 0.57}] [expr {$x + 0.57}]
    riser $x $y $net
    drop [expr {$x - 1.01}] $y [set ${into}_y]
    drop [expr {$x + 1.01}] $y $vss_y
    foreach {dx name} [list -0.79 $on 0.79 $off] {
        pad [expr {$x + $dx}] [expr {$y - 0.53}]
        via1h [expr {$x + $dx}] [expr {$y + 0.53}]
        pin $name metal2 [expr {$x + $dx}] [expr {$y + 0.53}]
    }
}

# Bit 5 switches are 4x the minimum, two fingers of 0.84 um each drawn
# as its own device: on, on, off, off.
set x [gap 1]
set y [expr {$ring_y + 1.25}]
foreach {name dx} {xon5a -2.37 xon5b -0.79 xoff5b 0.79 xoff5a 2.37} {
    place $name [expr {$x + $dx}] $y {*}$switch w 0.84
    pad [expr {$x + $dx}] [expr {$y - 0.74}]
}
foreach dx {-2.15 -0.57 0.57 2.15} {
    via1v [expr {$x + $dx}] [expr {$y + 0.24}]
}
track [expr {$y + 0.24}] [expr {$x - 2.15}] [expr {$x + 2.15}]
riser $x [expr {$y + 0.24}] n5
foreach {dx rail} [list -2.59 $vins_y -1.01 $vins_y 1.01 $vss_y 2.59 $vss_y] {
    drop [expr {$x + $dx}] [expr {$y - 0.24}] $rail
}
foreach {dx1 dx2 name} {-2.37 -0.79 s5b 0.79 2.37 s5} {
    via1h [expr {$x + $dx1}] [expr {$y + 0.74}]
    via1h [expr {$x + $dx2}] [expr {$y + 0.74}]
    track [expr {$y + 0.74}] [expr {$x + $dx1}] [expr {$x + $dx2}]
    pin $name metal2 [expr {$x + ($dx1 + $dx2) / 2}] [expr {$y + 0.74}]
}

# pedestal switch, always on with its gate on vss
set x [gap 0]
place xonp_a [expr {$x - 0.79}] $y {*}$switch w 0.84
place xonp_b [expr {$x + 0.79}] $y {*}$switch w 0.84
pad [expr {$x - 0.79}] [expr {$y - 0.74}]
pad [expr {$x + 0.79}] [expr {$y - 0.74}]
via1v [expr {$x - 0.57}] [expr {$y + 0.24}]
via1v [expr {$x + 0.57}] [expr {$y + 0.24}]
track [expr {$y + 0.24}] [expr {$x - 0.57}] [expr {$x + 0.57}]
riser $x [expr {$y + 0.24}] np
drop [expr {$x - 1.01}] [expr {$y - 0.24}] $vinr_y
drop [expr {$x + 1.01}] [expr {$y - 0.24}] $vinr_y
via1h [expr {$x - 0.79}] [expr {$y + 0.74}]
via1h [expr {$x + 0.79}] [expr {$y + 0.74}]
track [expr {$y + 0.74}] [expr {$x - 0.79}] [expr {$x + 1.9}]
via2 [expr {$x + 1.9}] [expr {$y + 0.74}]
line [expr {$x + 1.9}] [expr {$y + 0.74}] $vss_y
via2 [expr {$x + 1.9}] $vss_y

# switch wells and rings, tied to the array's vdd down the left side
set first [expr {[gap 0] - 1.8}]
set last [expr {[gap 7] + 1.8}]
rect nwell $first [expr {$ring_y - 0.265}] $last [expr {$ring_y + 2.765}]
rect metal1 [expr {$left + 0.23}] [expr {$ring_y - 0.115}] $last [expr {$ring_y + 0.2}]
rect metal1 [expr {$left + 0.23}] [expr {$ring_y - 0.115}] [expr {$left + 0.53}] $bottom

# input and vss rails
foreach y [list $vins_y $vinr_y $vss_y] {
    track $y [expr {$first - 0.5}] [expr {$last + 0.5}] 0.15
}

# substrate ring on vss, so that wiring over the substrate sees vss
proc tap {x1 y1 x2 y2} {
    rect psubdiff [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] [expr {$x2 + 0.12}] [expr {$y2 + 0.12}]
    rect locali [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    rect psubdiffcont $x1 $y1 $x2 $y2
    rect mcon $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}
set ring_left [expr {$spine - 1.2}]
set ring_bottom [expr {$vss_y - 0.9}]
set ring_top [expr {$top + 1.4}]
tap $ring_left $ring_bottom [expr {$ring_left + 0.17}] [expr {$ring_top + 0.17}]
tap $ring_right $ring_bottom [expr {$ring_right + 0.17}] [expr {$ring_top + 0.17}]
tap $ring_left $ring_bottom [expr {$ring_right + 0.17}] [expr {$ring_bottom + 0.17}]
tap $ring_left $ring_top [expr {$ring_right + 0.17}] [expr {$ring_top + 0.17}]
via1 [expr {$first - 0.3}] $vss_y
rect metal1 [expr {$first - 0.43}] [expr {$ring_bottom + 0.085}] [expr {$first - 0.17}] $vss_y

# ports
pin vdd metal1 0 $top
pin vbp metal3 $spine 0
pin vins metal2 $first $vins_y
pin vinr metal2 $first $vinr_y
pin vss metal2 $first $vss_y

select top cell
gds write build/gds/trim_dac.gds
quit -noprompt
