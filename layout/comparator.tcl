# comparator: StrongARM with cross-quad pair, mirrored halves and NAND latch

# Coordinates are in um, with the sb side on the left of x = 0 and the rb
# side its mirror image on the right.
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Every via gets its own landing pads, long along dir (h or v).
proc pad {layer x y half long dir} {
    if {$dir eq "h"} {
        rect $layer [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]
    } else {
        rect $layer [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
    }
}

proc via1 {x y {dir v}} {
    pad metal1 $x $y 0.13 0.16 $dir
    pad metal2 $x $y 0.13 0.16 $dir
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via1 on a gate pad, whose metal1 alone is under the minimum area
proc gate {x y} {
    pad metal1 $x $y 0.13 0.18 h
    pad metal2 $x $y 0.13 0.16 h
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y {dir h}} {
    pad metal2 $x $y 0.14 0.19 $dir
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y v
}

# horizontal metal2 track
proc track {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 0.13}] [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.13}] [expr {$y + 0.13}]
}

# vertical metal3 spine
proc spine {x y1 y2} {
    rect metal3 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# vertical metal1 line of width w
proc line {x y1 y2 {w 0.29}} {
    rect metal1 [expr {$x - $w / 2}] [expr {min($y1, $y2)}] [expr {$x + $w / 2}] [expr {max($y1, $y2)}]
}

# metal1 from a source stripe to its guard ring
proc strap {x1 x2 y} {
    rect metal1 [expr {min($x1, $x2)}] [expr {$y - 0.115}] [expr {max($x1, $x2)}] [expr {$y + 0.115}]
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

load comparator
drc off

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# Guard rings stand 0.3 um apart and are joined in metal1, because rings
# drawn on top of each other put their contacts too close (mcon.2). Only
# their vertical sides get metal1, since contacts on all four sides collide
# at the corners.

# row centres, bottom to top, with the tail between the pair rows
set pair_low 4.49
set tail_y 8.98
set pair_high 13.47
set nlatch_y 18.21
set platch_y 22.195
set plogic_y 25.445
set nlogic_y 30.07

# device columns and spines, as distances from the axis
set pair_x 1.795
set latch_x 1.595
set charge_x 4.29
set pair_charge_x 6.49
set tail_x 0.8
set clock_x 3.9
set in_x 4.65
set drain_x 6.195
set ground_x 7.965

# input pair, xm1 (A) and xm2 (B) as A1 B1 over B2 A2, halves of 2 fingers
foreach {name side y} [list a1 -1 $pair_high b1 1 $pair_high b2 -1 $pair_low a2 1 $pair_low] {
    place $name [expr {$side * $pair_x}] $y $nfet w 4 l 0.7 nf 2 guard 1 viagl 100 viagr 100
}

# tail, its drain taken up and down to both rows of pair sources
place tail 0 $tail_y $nfet w 0.5 l 1 nf 1 guard 1 viagl 100 viagr 100
strap -0.645 -1.215 $tail_y
via1 0.645 $tail_y
track $tail_y -$tail_x $tail_x
foreach y [list $pair_low [expr {$pair_high - 0.8}]] {
    track $y -2.785 2.785
    foreach x {-2.785 -0.805 0.805 2.785} {
        via1 $x $y
    }
}
foreach x [list -$tail_x $tail_x] {
    foreach y [list $pair_low $tail_y [expr {$pair_high - 0.8}]] {
        via2 $x $y
    }
    spine $x [expr {$pair_low - 1.0}] [expr {$pair_high - 0.8}]
}

# pair drains, dp to the left spine and dn to the right
# Each side has one short track in the upper row and one crossing in the
# lower, where the two stand equally far from the source track.
foreach {side y end} [list -1 [expr {$pair_high + 0.8}] -1 1 [expr {$pair_high + 0.8}] 1 \
        1 [expr {$pair_low + 0.8}] -1 -1 [expr {$pair_low - 0.8}] 1] {
    set x [expr {$side * $pair_x}]
    via1 $x $y
    track $y $x [expr {$end * $drain_x}]
    via2 [expr {$end * $drain_x}] $y
}

# pair gates, each half's finger pads joined by a bar
# The upper halves take their gates at the top. The lower halves take
# theirs from the outer finger, away from the drain stripe, and run below
# the rings at two levels.
set top [expr {$pair_high + 2.275}]
set bottom [expr {$pair_low - 2.275}]
foreach x [list -$pair_x $pair_x] {
    foreach y [list $top $bottom] {
        rect metal1 [expr {$x - 0.825}] [expr {$y - 0.115}] [expr {$x + 0.825}] [expr {$y + 0.115}]
    }
    gate $x $top
    track $top $x [expr {$x < 0 ? -$in_x : $in_x}]
    via2 [expr {$x < 0 ? -$in_x : $in_x}] $top
}
foreach {side y} {-1 0.85 1 1.3} {
    set x [expr {$side * ($pair_x + 0.495)}]
    line $x $bottom $y 0.3
    gate $x $y
    track $y $x [expr {-$side * $in_x}]
    via2 [expr {-$side * $in_x}] $y
}
spine -$in_x 1.3 $top
spine $in_x 0.85 $top

# vss rings of the pair, tail and NMOS latch joined
foreach side {-1 1} {
    rect metal1 [expr {$side * 1.1}] [expr {$tail_y - 0.115}] [expr {$side * 3.47}] [expr {$tail_y + 0.115}]
    set x [expr {$side * 3.355}]
    rect metal1 [expr {$x - 0.115}] [expr {$pair_low + 2.3}] [expr {$x + 0.115}] [expr {$pair_high - 2.3}]
    set x [expr {$side * 0.235}]
    rect metal1 [expr {$x - 0.115}] [expr {$pair_high + 2.47}] [expr {$x + 0.115}] [expr {$nlatch_y - 0.97}]
}
foreach y [list $pair_low $pair_high [expr {$nlatch_y - 1.0}]] {
    rect metal1 -0.35 [expr {$y - 0.15}] 0.35 [expr {$y + 0.15}]
}

# NMOS latch, xm3 and xm4
place xm3 -$latch_x $nlatch_y $nfet w 1 l 0.5 nf 2 guard 1 viagl 100 viagr 100
place xm4 $latch_x $nlatch_y $nfet w 1 l 0.5 nf 2 guard 1 viagl 100 viagr 100
set y [expr {$nlatch_y - 0.25}]
foreach side {-1 1} {
    foreach x {2.385 0.805} {
        via1 [expr {$side * $x}] $y
    }
    track $y [expr {$side * 0.805}] [expr {$side * $drain_x}]
    via2 [expr {$side * $drain_x}] $y
    stack [expr {$side * $latch_x}] [expr {$nlatch_y + 0.25}]
}

# PMOS latch, xm5 and xm6, with precharge xm7 to xm10 outside them
place xm5 -$latch_x $platch_y $pfet w 1 l 0.5 nf 2 guard 1 viagl 100 viagr 100
place xm6 $latch_x $platch_y $pfet w 1 l 0.5 nf 2 guard 1 viagl 100 viagr 100
place xm7 -$charge_x $platch_y $pfet w 1 l 0.3 nf 1 guard 1 viagl 100 viagr 100
place xm8 $charge_x $platch_y $pfet w 1 l 0.3 nf 1 guard 1 viagl 100 viagr 100
place xm9 -$pair_charge_x $platch_y $pfet w 1 l 0.3 nf 1 guard 1 viagl 100 viagr 100
place xm10 $pair_charge_x $platch_y $pfet w 1 l 0.3 nf 1 guard 1 viagl 100 viagr 100

# sources to their rings, and the rings to each other
set y [expr {$platch_y - 0.2}]
strap -0.805 0.805 $y
foreach side {-1 1} {
    foreach {x1 x2} {2.385 3.54 4.585 5.74 6.785 7.47} {
        strap [expr {$side * $x1}] [expr {$side * $x2}] $y
    }
}

foreach side {-1 1} {
    set y [expr {$platch_y + 0.25}]
    stack [expr {$side * $latch_x}] $y
    via1 [expr {$side * 3.995}] $y
    track $y [expr {$side * $latch_x}] [expr {$side * 3.995}]
    stack [expr {$side * $drain_x}] $platch_y
    spine [expr {$side * $drain_x}] [expr {$pair_low - 0.8}] $platch_y

    # Unused gate pads of the precharge devices are stretched to the
    # metal1 minimum area.
    foreach x [list $charge_x $pair_charge_x] {
        rect metal1 [expr {$side * $x - 0.145}] [expr {$platch_y - 1.055}] [expr {$side * $x + 0.145}] [expr {$platch_y - 0.705}]
    }
}

# latch gates, xm3 to xm5 and xm4 to xm6 on two strips each, with the
# finger pads of each device joined by a bar
foreach x [list -$latch_x $latch_x] {
    foreach dx {-0.395 0.395} {
        line [expr {$x + $dx}] [expr {$nlatch_y + 0.66}] [expr {$platch_y - 0.705}] 0.46
    }
    rect metal1 [expr {$x - 0.625}] [expr {$nlatch_y + 0.66}] [expr {$x + 0.625}] [expr {$nlatch_y + 0.89}]
    rect metal1 [expr {$x - 0.625}] [expr {$platch_y - 0.935}] [expr {$x + 0.625}] [expr {$platch_y - 0.705}]
}

# cross-coupling, sb to the xm4 and xm6 gates and rb to the xm3 and xm5 gates
# The two swap levels at x = 0, with sb crossing over on metal3, because
# the upper track picks up more coupling from the clock track above, and
# on one level each that alone offset the comparator by about 0.4 mV.
set inner [expr {$latch_x - 0.395}]
set lower [expr {$nlatch_y + 1.7}]
set upper [expr {$nlatch_y + 2.15}]
via2 -$latch_x $lower
track $lower -$latch_x -0.8
via2 -0.8 $lower
rect metal3 -0.8 [expr {$lower - 0.2}] 0.5 [expr {$lower + 0.2}]
rect metal3 0.1 [expr {$lower - 0.2}] 0.5 $upper
via2 0.3 $upper
track $upper 0.3 $inner
gate $inner $upper
via2 $latch_x $lower
track $lower $latch_x -0.3
rect metal2 -0.43 $lower -0.17 $upper
track $upper -0.3 -$inner
gate -$inner $upper

# clock, up the axis to below the latch, then on two spines clear of the
# cross-coupling
set y [expr {$platch_y + 0.82}]
track $y -$pair_charge_x $pair_charge_x
foreach x [list -$pair_charge_x -$charge_x $charge_x $pair_charge_x] {
    gate $x $y
}
set low [expr {$tail_y + 0.525}]
set split [expr {$nlatch_y - 1.76}]
gate 0 $low
via2 0 $low
spine 0 $low $split
via2 0 $split
track $split -$clock_x $clock_x
foreach x [list -$clock_x $clock_x] {
    via2 $x $split
    via2 $x $y
    spine $x $split $y
}

# vdd across the gap between the PMOS rows
foreach x {-0.235 0.235} {
    rect metal1 [expr {$x - 0.115}] [expr {$platch_y + 1.295}] [expr {$x + 0.115}] [expr {$platch_y + 2.045}]
}

# logic columns, outward from the axis: inverter on sb (D), inverter (C),
# NAND input on setb (A) and NAND input on qb (B)
# Each column has its PMOS under its NMOS, with one gate line between them.
set columns {1.025 3.075 5.125 7.175}
set sb_level [expr {$plogic_y + 1.635}]
set set_level [expr {$sb_level + 0.45}]
set q_level [expr {$sb_level + 0.9}]
set qb_level [expr {$sb_level + 1.35}]
foreach side {-1 1} {
    set names [expr {$side < 0 ? {xm12 xm11 xm16 xm15 xm19 xm21 xm20 xm22} : {xm14 xm13 xm18 xm17 xm23 xm25 xm24 xm26}}]
    foreach u $columns {p n} $names width {0.42 0.42 0.84 0.84} {
        set x [expr {$side * $u}]
        place $p $x $plogic_y $pfet w 0.84 l 0.15 nf 1 guard 1 viagl 100 viagr 100
        place $n $x $nlogic_y $nfet w $width l 0.15 nf 1 guard 1 viagl 100 viagr 100
        set pad [expr {$width / 2 + 0.16}]
        line $x [expr {$plogic_y + 0.625}] [expr {$nlogic_y - $pad - 0.1}]
        rect metal1 [expr {$x - 0.145}] [expr {$plogic_y - 0.975}] [expr {$x + 0.145}] [expr {$plogic_y - 0.625}]
        rect metal1 [expr {$x - 0.145}] [expr {$nlogic_y + $pad}] [expr {$x + 0.145}] [expr {$nlogic_y + $pad + 0.35}]
    }

    # sources to the rings, and the rings to each other
    foreach {x1 x2} {1.245 2.4 3.295 4.45 5.345 6.5 7.395 7.965} {
        strap [expr {$side * $x1}] [expr {$side * $x2}] $plogic_y
    }
    foreach {x1 x2} {1.245 2.4 3.295 4.45 7.395 7.965} {
        strap [expr {$side * $x1}] [expr {$side * $x2}] $nlogic_y
    }
    strap [expr {$side * 5.8}] [expr {$side * 6.5}] [expr {$nlogic_y + 0.7}]

    # inverter outputs
    foreach u {0.805 2.855} {
        stack [expr {$side * $u}] $plogic_y
        stack [expr {$side * $u}] $nlogic_y
        spine [expr {$side * $u}] $plogic_y $nlogic_y
    }

    # NAND output, and the series node between its NMOS
    set q [expr {$side * 4.905}]
    stack $q $plogic_y
    via1 [expr {$side * 6.955}] $plogic_y
    track $plogic_y $q [expr {$side * 6.955}]
    stack $q [expr {$nlogic_y + 0.24}]
    spine $q $plogic_y [expr {$nlogic_y + 0.24}]
    set y [expr {$nlogic_y - 0.24}]
    via1 [expr {$side * 5.345}] $y
    via1 [expr {$side * 6.955}] $y
    track $y [expr {$side * 5.345}] [expr {$side * 6.955}]

    # sb or rb in, then set and setb along the row
    set sb [expr {$side * $latch_x}]
    spine $sb [expr {$nlatch_y + 0.25}] $sb_level
    via2 $sb $sb_level
    gate [expr {$side * 1.025}] $sb_level
    track $sb_level $sb [expr {$side * 1.025}]
    via2 [expr {$side * 0.805}] $set_level
    gate [expr {$side * 3.075}] $set_level
    track $set_level [expr {$side * 0.805}] [expr {$side * 3.075}]
    via2 [expr {$side * 2.855}] $sb_level
    gate [expr {$side * 5.125}] $sb_level
    track $sb_level [expr {$side * 2.855}] [expr {$side * 5.125}]

    # vss from the logic rings down to the NMOS latch
    set x [expr {$side * $ground_x}]
    set y [expr {$nlatch_y + 0.9}]
    stack $x $nlogic_y
    spine $x $y $nlogic_y
    via2 $x $y
    via1 [expr {$side * ($latch_x + 1.36)}] $y
    track $y [expr {$side * ($latch_x + 1.36)}] $x
}
foreach y [list $plogic_y $nlogic_y] {
    strap -0.35 0.35 $y
}

# NAND cross-coupling, q to the right B gate and qb to the left one
via2 -4.905 $q_level
gate 7.175 $q_level
track $q_level -4.905 7.175
via2 4.905 $qb_level
gate -7.175 $qb_level
track $qb_level 4.905 -7.175

# PMOS wells joined over their gaps
rect nwell -8.25 [expr {$platch_y - 1.595}] 8.25 [expr {$plogic_y + 1.515}]

# ports
pin vdd metal1 -0.235 [expr {$platch_y + 1.67}]
pin vss metal3 -$ground_x $platch_y
pin inp metal3 -$in_x 7.5
pin inn metal3 $in_x 7.5
pin ck metal3 -$clock_x $nlatch_y
pin q metal3 -4.905 $nlogic_y
pin qb metal3 4.905 $nlogic_y

select top cell
gds write build/gds/comparator.gds
quit -noprompt
