# bias layout from the kit's device generators

drc off
load bias
units internal
snap internal

# Drawing helpers, in um
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via1 on a vertical m1 stripe or pad
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

# via1 on a horizontal m1 bar
proc via1h {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.26}] [expr {$y - 0.26}] [expr {$x + 0.26}] [expr {$y + 0.26}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# The generator leaves a snake resistor's ends in li.
proc contact {x1 y1 x2 y2} {
    rect mcon [expr {$x1 + 0.09}] [expr {$y1 + 0.09}] [expr {$x2 - 0.09}] [expr {$y2 - 0.09}]
    rect m1 [expr {$x1 + 0.03}] [expr {$y1 + 0.03}] [expr {$x2 - 0.03}] [expr {$y2 - 0.03}]
}

# m2 tracks and m3 risers
proc track {x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}
proc riser {x y1 y2} {
    rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# Draws a kit device and moves its centre to (x, y).
proc place {name x y angle device args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    box size 1um 1um
    lassign [box values] x1 y1 x2 y2
    set perum [expr {double($x2 - $x1)}]
    select cell $name
    if {$angle != 0} {
        rotate $angle
    }
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0 / $perum}]] [um [expr {$y - ($y2 - $y1) / 2.0 / $perum}]]
    select clear
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# PMOS mirror array
# Columns of 25 units as D A B C C B A D, for xmp0 (A), xmp1 (B) and xmp2 (C),
# so the three mirrors share one centroid. Neighbouring guard rings are drawn
# on top of each other, which sets the 7.43 um and 2.16 um pitches.
set pitchX 7.43
set pitchY 2.16
set rows 25
set kinds {D A B C C B A D}
set yTopRow [expr {($rows - 1) * $pitchY}]
for {set c 0} {$c < 8} {incr c} {
    set ring {guard 1}
    if {$c == 0} { set ring {guard 1 viagl 100} }
    if {$c == 7} { set ring {guard 1 viagr 100} }
    for {set r 0} {$r < $rows} {incr r} {
        place mp_${c}_$r [expr {$c * $pitchX}] [expr {$r * $pitchY}] 0 \
            sky130_fd_pr__pfet_01v8 w 0.5 l 6 nf 1 {*}$ring
    }
}

# Array buses
# Drains and sources rise on m2 stripes to m1 buses above the array, and
# the gates fall on m1 stripes to m2 buses below it.
set yVdd [expr {$yTopRow + 2.16}]
array set yDrain [list D $yVdd A [expr {$yVdd + 1.0}] B [expr {$yVdd + 2.0}] C [expr {$yVdd + 3.0}]]
set yVbp -2.0
set yVbpr -3.0
set xVbprRiser 57.5
set xVskrRiser 58.5
set xVcgrRiser 59.5
set xVbpRiser 60.5
set xEdge [expr {7 * $pitchX + 3.715}]

rect m1 -3.83 [expr {$yVdd - 0.2}] [expr {$xEdge + 0.115}] [expr {$yVdd + 0.2}]
rect m1 [expr {$pitchX + 2.9}] [expr {$yDrain(A) - 0.2}] [expr {$xVbprRiser + 0.2}] [expr {$yDrain(A) + 0.2}]
rect m1 [expr {2 * $pitchX + 2.9}] [expr {$yDrain(B) - 0.2}] [expr {$xVskrRiser + 0.2}] [expr {$yDrain(B) + 0.2}]
rect m1 [expr {3 * $pitchX + 2.9}] [expr {$yDrain(C) - 0.2}] [expr {$xVcgrRiser + 0.2}] [expr {$yDrain(C) + 0.2}]
track [expr {2 * $pitchX - 0.2}] [expr {$xVbpRiser + 0.2}] $yVbp
track [expr {$pitchX - 0.2}] [expr {$xVbprRiser + 0.2}] $yVbpr

# well ties down the outer ring sides
foreach x [list -3.715 $xEdge] {
    rect m1 [expr {$x - 0.115}] -1.055 [expr {$x + 0.115}] [expr {$yVdd + 0.2}]
}

for {set c 0} {$c < 8} {incr c} {
    set x [expr {$c * $pitchX}]
    set kind [lindex $kinds $c]
    for {set r 0} {$r < $rows} {incr r} {
        via1 [expr {$x - 3.145}] [expr {$r * $pitchY}]
        via1 [expr {$x + 3.145}] [expr {$r * $pitchY}]
    }
    # source stripe to vdd, drain stripe to its own bus
    rect m2 [expr {$x - 3.295}] -0.13 [expr {$x - 2.995}] $yVdd
    via1 [expr {$x - 3.145}] $yVdd
    rect m2 [expr {$x + 2.995}] -0.13 [expr {$x + 3.295}] $yDrain($kind)
    via1 [expr {$x + 3.145}] $yDrain($kind)
    # gate stripe
    switch $kind {
        D { rect m1 [expr {$x - 0.15}] -0.685 [expr {$x + 0.15}] [expr {$yVdd + 0.2}] }
        A {
            rect m1 [expr {$x - 0.15}] [expr {$yVbpr - 0.18}] [expr {$x + 0.15}] [expr {$yTopRow + 0.685}]
            via1 $x $yVbpr
        }
        default {
            rect m1 [expr {$x - 0.15}] [expr {$yVbp - 0.18}] [expr {$x + 0.15}] [expr {$yTopRow + 0.685}]
            via1 $x $yVbp
        }
    }
}

# NMOS rows
# Single fingers with shared ring sides, as in the PMOS array. Rail contacts
# stay at 90% to keep mcon.2 where two rings overlap.
set yS 37.0
set yB 44.3

# bench current row: xmcg, then dummy, xmb0 (A), xmb1 (B), xmb2 (C), C, B, A, dummy
set xCg 63.0
place mcg $xCg $yB 0 sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 1 guard 1 viagb 90
set xsB {}
set x0 [expr {$xCg + 0.79 + 1.215}]
set names {mb_dl mb0_a mb1_a mb2_a mb2_b mb1_b mb0_b mb_dr}
for {set k 0} {$k < 8} {incr k} {
    set x [expr {$x0 + $k * 2.43}]
    lappend xsB $x
    place [lindex $names $k] $x $yB 0 sky130_fd_pr__nfet_01v8 w 4 l 1 nf 1 guard 1 viagb 90
}

# sink reference row: dummy, xmsh (H) and xmsr (S) as H S H H H S H, dummy
set xsS {}
set kindsS {D H S H H H S H D}
for {set k 0} {$k < 9} {incr k} {
    set x [expr {64.0 + $k * 1.93}]
    lappend xsS $x
    place ms_$k $x $yS 0 sky130_fd_pr__nfet_01v8 w 4 l 0.5 nf 1 guard 1 viagb 90
}

# Rails
set xRailEnd 81.0
set xRowEnd [expr {[lindex $xsB 7] + 1.215}]
rect m1 [expr {$xCg - 0.6}] [expr {$yB - 2.9}] $xRowEnd [expr {$yB - 2.67}]
rect m1 62.5 [expr {$yS - 2.9}] $xRailEnd [expr {$yS - 2.67}]
rect m1 [expr {$xRailEnd - 0.4}] [expr {$yS - 2.9}] $xRailEnd [expr {$yB - 2.67}]

# Dummies tied to the rail
foreach {x half y} [list [lindex $xsB 0] 0.76 $yB [lindex $xsB 7] 0.76 $yB [lindex $xsS 0] 0.51 $yS [lindex $xsS 8] 0.51 $yS] {
    rect m1 [expr {$x - $half}] [expr {$y - 2.9}] [expr {$x + $half}] [expr {$y - 2.0}]
}

# Bench current diode and its copies
set yTrackVss [expr {$yB - 1.0}]
set yTrackVbpr $yB
set yTrackVcgr [expr {$yB + 1.0}]
set yTrackIla [expr {$yB + 1.6}]
set xA1 [lindex $xsB 1]
set xA2 [lindex $xsB 6]
foreach side {-1 1} {
    set y [expr {$yB + $side * 2.275}]
    rect m1 [expr {$xA1 - 0.48}] [expr {$y - 0.115}] [expr {$xA2 + 0.48}] [expr {$y + 0.115}]
}
foreach x [list $xA1 $xA2] {
    rect m1 [expr {$x + 0.48}] [expr {$yB + 2.0}] [expr {$x + 0.76}] [expr {$yB + 2.39}]
}
foreach k {1 2 3 4 5 6} {
    via1 [expr {[lindex $xsB $k] - 0.645}] $yTrackVss
}
foreach k {2 5} {
    via1 [expr {[lindex $xsB $k] + 0.645}] $yTrackVbpr
}
foreach k {3 4} {
    via1 [expr {[lindex $xsB $k] + 0.645}] $yTrackIla
}
track [expr {[lindex $xsB 0] - 0.2}] [expr {[lindex $xsB 7] + 0.2}] $yTrackVss
foreach k {0 7} {
    set x [lindex $xsB $k]
    via1h $x [expr {$yB - 2.785}]
    rect m2 [expr {$x - 0.13}] [expr {$yB - 2.785}] [expr {$x + 0.13}] $yTrackVss
}

# Common-gate replica diode
# The single l = 0.15 gate pads fail the metal1 minimum area alone, so
# both are widened.
rect m1 [expr {$xCg - 0.145}] [expr {$yB + 2.16}] [expr {$xCg + 0.335}] [expr {$yB + 2.39}]
rect m1 [expr {$xCg + 0.105}] [expr {$yB + 2.0}] [expr {$xCg + 0.335}] [expr {$yB + 2.39}]
rect m1 [expr {$xCg - 0.6}] [expr {$yB - 2.39}] [expr {$xCg + 0.145}] [expr {$yB - 2.16}]
via1 [expr {$xCg + 0.22}] $yTrackVcgr
via1 [expr {$xCg - 0.22}] [expr {$yB - 1.0}]
via2 [expr {$xCg - 0.22}] [expr {$yB - 1.0}]

# Sink reference and shunt
set yTrackSrr [expr {$yS - 1.5}]
set yTrackShh [expr {$yS - 0.5}]
set yTrackVskr [expr {$yS + 0.5}]
set yTrackShunt [expr {$yS + 1.5}]
set yTrackVbp [expr {$yS + 2.55}]
set yTrackVsink [expr {$yS + 3.6}]
for {set k 1} {$k < 8} {incr k} {
    set x [lindex $xsS $k]
    if {[lindex $kindsS $k] eq "S"} {
        rect m1 [expr {$x + 0.23}] [expr {$yS + 2.0}] [expr {$x + 0.51}] [expr {$yS + 2.39}]
        via1 [expr {$x + 0.395}] $yTrackVskr
        via1 [expr {$x - 0.395}] $yTrackSrr
    } else {
        rect m1 [expr {$x - 0.115}] [expr {$yS + 2.39}] [expr {$x + 0.115}] [expr {$yTrackVsink + 0.18}]
        via1 $x $yTrackVsink
        via1 [expr {$x + 0.395}] $yTrackShunt
        via1 [expr {$x - 0.395}] $yTrackShh
    }
}

# Resistors
# Snakes avoid the extra heads of series pieces, and all are turned over so
# that both ends face the rows, with the ring rail on top. Magic extracts the
# two-leg 0.35 um snakes about 4 um short, and its length for the 1.41 um
# ones moves by up to 0.3 um for a 5 nm change of leg, so every leg length
# here is the one that extracts within 0.2% of the schematic.
set yRing 33.0
proc resistor {name x legs length width} {
    global yRing
    if {$width eq "1p41"} {
        set half [expr {$length / 2.0 + 1.99}]
    } else {
        set half [expr {$length / 2.0 + 0.6525}]
    }
    place $name $x [expr {$yRing - $half}] 180 sky130_fd_pr__res_high_po_$width \
        l $length nx $legs snake 1 guard 1 viagb 90
}

set xRsr2 67.505
resistor rsr2 $xRsr2 6 15.775 1p41
set xRsh 76.485
resistor rsh $xRsh 2 9.36 1p41
set xRsr 81.685
resistor rsr $xRsr 2 20.94 1p41
set xRsk 85.825
resistor rsk $xRsk 2 12.42 0p35
set xRbp 88.905
resistor rbp $xRbp 2 7.03 0p35
set xRcg 91.985
resistor rcg $xRcg 2 4.33 0p35

# Resistor ends
# Signal ends go up on m3 from a stack, vss ends join the ring rail.
set yEnd [expr {$yRing - 1.2}]
proc end {x half net} {
    global yRing yEnd
    contact [expr {$x - $half}] [expr {$yRing - 2.81}] [expr {$x + $half}] [expr {$yRing - 0.65}]
    if {$net eq "vss"} {
        rect m1 [expr {$x - $half + 0.03}] [expr {$yRing - 0.7}] [expr {$x + $half - 0.03}] [expr {$yRing - 0.1}]
    } else {
        stack $x $yEnd
    }
}
foreach {x half net top} [list \
    [expr {$xRsr2 - 4.725}] 0.705 vsr [expr {$yB - 1.0}] \
    [expr {$xRsr2 + 4.725}] 0.705 vss 0 \
    [expr {$xRsh - 0.945}] 0.705 shh $yTrackShh \
    [expr {$xRsh + 0.945}] 0.705 vss 0 \
    [expr {$xRsr - 0.945}] 0.705 srr $yTrackSrr \
    [expr {$xRsr + 0.945}] 0.705 vss 0 \
    [expr {$xRsk - 0.415}] 0.175 vskr $yTrackVskr \
    [expr {$xRsk + 0.415}] 0.175 vsink $yTrackVsink \
    [expr {$xRbp - 0.415}] 0.175 vbpr $yTrackVbpr \
    [expr {$xRbp + 0.415}] 0.175 vbp $yTrackVbp \
    [expr {$xRcg - 0.415}] 0.175 vcgr $yTrackVcgr \
    [expr {$xRcg + 0.415}] 0.175 vcg 0] {
    end $x $half $net
    if {$net ne "vss" && $net ne "vcg"} {
        riser $x [expr {$yEnd - 0.2}] [expr {$top + 0.2}]
        via2 $x $top
    }
}
set xVcg [expr {$xRcg + 0.415}]

# resistor rails to the row rails
rect m1 61.5 [expr {$yRing - 0.2}] 93.2 [expr {$yRing + 0.03}]
foreach x [list 70.2 $xRailEnd] {
    rect m1 [expr {$x - 0.4}] [expr {$yRing - 0.2}] $x [expr {$yS - 2.67}]
}

# Row tracks and their ends
track 67.265 80.94 $yTrackSrr
track 65.335 77.315 $yTrackShh
track [expr {$xVskrRiser - 0.2}] 85.61 $yTrackVskr
track 66.125 77.905 $yTrackShunt
track [expr {$xVbpRiser - 0.2}] 89.52 $yTrackVbp
track 65.73 86.44 $yTrackVsink
track [expr {$xVbprRiser - 0.2}] 88.69 $yTrackVbpr
track [expr {$xVcgrRiser - 0.2}] 91.77 $yTrackVcgr
set xIla 93.4
track [expr {[lindex $xsB 3] + 0.465}] $xIla $yTrackIla

# Risers between the array and the rows
riser $xVbprRiser [expr {$yVbpr - 0.2}] [expr {$yDrain(A) + 0.2}]
via2 $xVbprRiser $yVbpr
via2 $xVbprRiser $yTrackVbpr
stack $xVbprRiser $yDrain(A)
riser $xVskrRiser [expr {$yTrackVskr - 0.2}] [expr {$yDrain(B) + 0.2}]
via2 $xVskrRiser $yTrackVskr
stack $xVskrRiser $yDrain(B)
riser $xVcgrRiser [expr {$yTrackVcgr - 0.2}] [expr {$yDrain(C) + 0.2}]
via2 $xVcgrRiser $yTrackVcgr
stack $xVcgrRiser $yDrain(C)
riser $xVbpRiser [expr {$yVbp - 0.2}] [expr {$yTrackVbp + 0.2}]
via2 $xVbpRiser $yVbp
via2 $xVbpRiser $yTrackVbp

# Common-gate capacitor over the array
# The generator stops at 30 um, so 50 x 50 um is four 25 um units. It joins
# the plates of each column of units only, so the top plates are joined
# above the array and the bottom plates below it.
set xC 26.0
set yC 25.92
place ccg $xC $yC 0 sky130_fd_pr__cap_mim_m3_1 w 25 l 25 nx 2 ny 2
set yCgBar [expr {$yC + 27.43}]
foreach x [list [expr {$xC - 15.02}] [expr {$xC + 13.04}]] {
    rect m4 $x [expr {$yC + 26.5}] [expr {$x + 0.52}] [expr {$yCgBar + 0.25}]
}
rect m4 [expr {$xC - 15.02}] [expr {$yCgBar - 0.25}] [expr {$xVcg + 0.2}] [expr {$yCgBar + 0.25}]
riser $xVcg [expr {$yEnd - 0.2}] [expr {$yCgBar + 0.26}]
via3 $xVcg $yCgBar

# Sink capacitor over the resistors
# Its plate stays 1.5 um below the resistor end risers (capm.2b, 1.2 um).
set xCsk 77.93
set yCsk 14.9
place csk $xCsk $yCsk 0 sky130_fd_pr__cap_mim_m3_1 w 30 l 30
set xVsink [expr {$xRsk + 0.415}]
rect m4 [expr {$xVsink - 0.2}] [expr {$yCsk + 14.0}] [expr {$xVsink + 0.2}] [expr {$yEnd + 0.9}]
via3 $xVsink [expr {$yEnd + 0.7}]

# Bottom plates to vss
# The array's plates reach vss through the sink capacitor's bottom plate
# contact on its right side, so no m3 runs beside either plate.
set yVssBar [expr {$yC - 27.77}]
set xVssStrip [expr {$xCsk + 15.43}]
foreach x [list [expr {$xC - 1.12}] [expr {$xC + 26.94}]] {
    rect m4 $x [expr {$yVssBar - 0.25}] [expr {$x + 0.52}] [expr {$yC - 26.5}]
}
rect m4 [expr {$xC - 1.12}] [expr {$yVssBar - 0.25}] [expr {$xVssStrip + 0.48}] [expr {$yVssBar + 0.25}]
rect m4 $xVssStrip [expr {$yVssBar - 0.25}] [expr {$xVssStrip + 0.48}] [expr {$yCsk - 14.0}]
rect m3 69.7 [expr {$yCsk + 15.0}] 70.3 [expr {$yRing + 0.1}]
stack 70.0 [expr {$yRing - 0.085}]

# Ports
pin vdd metal1 26.0 $yVdd
pin vss metal1 70.0 [expr {$yS - 2.785}]
pin ibias metal1 [expr {$xA1 + 1.2}] [expr {$yB + 2.275}]
pin vbp metal3 $xVbpRiser 10.0
pin vsink metal2 70.0 $yTrackVsink
pin vcg metal3 $xVcg 50.0
pin shunt metal2 70.0 $yTrackShunt
pin ila metal2 [expr {$xIla - 0.2}] $yTrackIla

select top cell
gds write build/gds/bias.gds
quit -noprompt
