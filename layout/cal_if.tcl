# cal_if: seven trim-bit drivers in a row, then the comparator clock gate and buffer

# Coordinates are in um. Every column is an inverter, its NMOS standing on the
# vss rail at y = 0 and its PMOS hanging from the vdd rail at y = top.
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Every via gets its own landing pads, so no enclosure rests on the wiring.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.16}] [expr {$x + 0.25}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# horizontal metal2 net, with a via1 at each gate and a via2 at each drain
proc net {y gates drains} {
    set xs [concat $gates $drains]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y - 0.13}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y + 0.13}]
    foreach x $gates {
        via1 $x $y
    }
    foreach x $drains {
        via2 $x $y
    }
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# Draws a kit device centred on x, with its bottom or top edge at y.
proc device {name x y edge type args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    box size 1um 1um
    lassign [box values] x1 y1 x2 y2
    set perum [expr {double($x2 - $x1)}]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set left [expr {$x - ($x2 - $x1) / 2.0 / $perum}]
    if {$edge eq "bottom"} {
        move to [um $left] [um $y]
    } else {
        move to [um $left] [um [expr {$y - ($y2 - $y1) / $perum}]]
    }
    select clear
}

load cal_if
drc off

set top 8.9
set level1 3.4
set level2 4.1

# NMOS with its gate contact on top and its ring on vss
# The kit's NMOS sits 0.055 um high in its bounding box, so it is placed that
# much lower to land its ring on the rail.
# Two fingers get one gate contact each, top and bottom, so a poly bar joins
# them at the top. The unused bottom pad is widened to the metal1 minimum area,
# and the left source steps round it on its way to the rail.
proc nmos {name x w nf} {
    device $name $x -0.055 bottom sky130_fd_pr__nfet_01v8 w $w l 0.15 nf $nf guard 1 \
        topc 1 botc 0 viagb 100
    if {$nf == 1} {
        rect metal1 [expr {$x - 0.335}] 0.2 [expr {$x - 0.105}] 0.7
        return [list [expr {$x + 0.22}] [expr {0.685 + $w / 2.0}]]
    }
    rect poly [expr {$x - 0.405}] [expr {1.095 + $w}] [expr {$x + 0.405}] [expr {1.435 + $w}]
    rect metal1 [expr {$x - 0.385}] 0.5 [expr {$x - 0.095}] 0.835
    rect metal1 [expr {$x - 0.8}] 0.2 [expr {$x - 0.54}] 1.195
    rect metal1 [expr {$x + 0.365}] 0.2 [expr {$x + 0.595}] 1.095
    return [list $x [expr {0.995 + $w / 2.0}]]
}

# PMOS with its gate contact below and its ring on vdd, drawn like the NMOS
# Its sources are left open when tie is 0.
proc pmos {name x w nf {tie 1}} {
    global top
    device $name $x $top top sky130_fd_pr__pfet_01v8 w $w l 0.15 nf $nf guard 1 \
        topc 0 botc 1 viagt 100
    if {$nf == 1} {
        rect metal1 [expr {$x - 0.335}] [expr {$top - 0.8}] [expr {$x - 0.105}] [expr {$top - 0.2}]
        return [list [expr {$x + 0.22}] [expr {$top - 0.74 - $w / 2.0}]]
    }
    rect poly [expr {$x - 0.405}] [expr {$top - 1.58 - $w}] [expr {$x + 0.405}] [expr {$top - 1.195 - $w}]
    rect metal1 [expr {$x + 0.095}] [expr {$top - 0.89}] [expr {$x + 0.385}] [expr {$top - 0.55}]
    if {$tie} {
        rect metal1 [expr {$x - 0.595}] [expr {$top - 1.195}] [expr {$x - 0.365}] [expr {$top - 0.2}]
        rect metal1 [expr {$x + 0.54}] [expr {$top - 1.295}] [expr {$x + 0.8}] [expr {$top - 0.2}]
    }
    return [list $x [expr {$top - 1.095 - $w / 2.0}]]
}

# metal1 from the NMOS gate pad up to the PMOS gate pad
proc gate {x wn nfn wp nfp} {
    global top
    if {$nfn == 1} {
        set bottom [expr {0.845 + $wn}]
        set right 0.145
    } else {
        set bottom [expr {1.155 + $wn}]
        set right 0.385
    }
    if {$nfp == 1} {
        set upper [expr {$top - 0.945 - $wp}]
        set left -0.145
    } else {
        set upper [expr {$top - 1.3 - $wp}]
        set left -0.385
    }
    rect metal1 [expr {$x + min($left, -$right)}] $bottom [expr {$x + max($right, -$left)}] $upper
}

# metal3 riser between two drains, with the jog on level 1 where they differ
proc riser {lower upper} {
    global level1
    lassign $lower x1 y1
    lassign $upper x2 y2
    stack $x1 $y1
    stack $x2 $y2
    rect metal3 [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x1 + 0.25}] [expr {$level1 + 0.25}]
    rect metal3 [expr {$x2 - 0.25}] [expr {$level1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
}

# One inverter column; returns the x of its output riser.
proc inverter {name x wn wp nf} {
    set lower [nmos ${name}n $x $wn $nf]
    set upper [pmos ${name}p $x $wp $nf]
    gate $x $wn $nf $wp $nf
    riser $lower $upper
    return [lindex $lower 0]
}

# Columns stand apart, their rings 0.3 um apart, because rings of different
# heights would put their contacts on top of each other.
proc half {nf} {
    return [expr {$nf == 1 ? 0.875 : 1.135}]
}
set x -1.175
set last 1
proc next {nf} {
    global x last
    set x [expr {$x + [half $last] + [half $nf] + 0.3}]
    set last $nf
    return $x
}

# bit drivers: a inverts the input, b drives the bit, c restores polarity
# and d drives the complement
foreach {bit input output complement wn wp nf} {
    5 t5 s5 s5b 1 2 2
    4 t4 s4 s4b 1 2 1
    3 t3 s3 s3b 0.5 1 1
    2 t2 s2 s2b 0.42 0.84 1
    1 t1 s1 s1b 0.42 0.84 1
    0 t0 s0 s0b 0.42 0.84 1
    h search hs hsb 0.42 0.84 1
} {
    set xa [next 1]
    set oa [inverter d${bit}a $xa 0.42 0.84 1]
    set xb [next $nf]
    set ob [inverter d${bit}b $xb $wn $wp $nf]
    set xc [next 1]
    set oc [inverter d${bit}c $xc 0.42 0.84 1]
    set xd [next $nf]
    set od [inverter d${bit}d $xd $wn $wp $nf]
    net $level1 [list $xb $xc] [list $oa]
    net $level2 [list $xd] [list $oc]
    pin $input metal1 $xa 3.75
    pin $output metal3 $ob 3.75
    pin $complement metal3 $od 3.75
}

# clock gate, ck = nor(clk, not cmp_en)
# The enable PMOS (xmpg1) sits next to the supply, under enb, and the clk
# PMOS (xmpg2) joins it through the stack net on metal2 in the PMOS row.
set xe [next 1]
set oe [inverter enable $xe 0.42 0.84 1]
set xg2 [next 2]
set g2n [nmos g2n $xg2 0.42 1]
pmos g1p $xg2 0.84 2
gate $xg2 0.42 1 0.84 2
stack {*}$g2n
rect metal3 [expr {[lindex $g2n 0] - 0.25}] [expr {[lindex $g2n 1] - 0.25}] \
    [expr {[lindex $g2n 0] + 0.25}] [expr {$level1 + 0.25}]
set xg1 [next 2]
set g1n [nmos g1n $xg1 0.42 1]
pmos g2p $xg1 0.84 2 0
gate $xg1 0.42 1 0.84 2
set stack_y [expr {$top - 1.295}]
riser $g1n [list $xg1 [expr {$top - 1.735}]]
rect metal2 [expr {$xg2 - 0.16}] [expr {$stack_y - 0.13}] [expr {$xg1 + 0.64}] [expr {$stack_y + 0.13}]
foreach sx [list $xg2 [expr {$xg1 - 0.48}] [expr {$xg1 + 0.48}]] {
    via1 $sx $stack_y
}

# clock buffer
set xc1 [next 1]
set oc1 [inverter buffer1 $xc1 0.5 1 1]
set xc2 [next 2]
set oc2 [inverter buffer2 $xc2 1 2 2]

net $level2 [list $xg2] [list $oe]
net $level1 [list $xc1] [list [lindex $g2n 0] [lindex $g1n 0]]
net $level2 [list $xc2] [list $oc1]
pin cmp_en metal1 $xe 3.75
pin clk metal1 $xg1 3.75
pin ck metal3 $oc2 3.75

# rails across every ring, with an n-well over the whole PMOS row
set right [expr {$x + [half $last]}]
rect metal1 -0.2 0.095 [expr {$right + 0.2}] 0.325
rect metal1 -0.2 [expr {$top - 0.38}] [expr {$right + 0.2}] [expr {$top - 0.15}]
rect nwell -0.5 [expr {$top - 4.19}] [expr {$right + 0.5}] $top
pin vss metal1 -0.1 0.21
pin vdd metal1 -0.1 [expr {$top - 0.265}]

select top cell
gds write build/gds/cal_if.gds
quit -noprompt
