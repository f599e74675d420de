# rx_pair layout from the kit's device generators

drc off
load rx_pair
units internal
snap internal

# Drawing helpers, in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via1 on a vertical m1 finger or pad
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

# via1 on a horizontal m1 bar
proc via1h {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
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

# Kit device centred on (x, y)
proc device {name x y type args} {
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    set b [sky130::getbox]
    set llx [expr {round(($x - ([lindex $b 2] - [lindex $b 0]) / 2.0) / 0.005) * 0.005}]
    set lly [expr {round(($y - ([lindex $b 3] - [lindex $b 1]) / 2.0) / 0.005) * 0.005}]
    move to ${llx}um ${lly}um
    select clear
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# Resistor halves at the schematic's lengths, heads included
set lRipple 1.5
set lDegen 4.22
set lLoad 8.54
set hDegen [expr {$lDegen / 2}]
set hLoad [expr {$lLoad / 2}]

# Row centres, bottom to top
# The degeneration's upper heads and the load's lower heads face the
# transistor rows and stay put, so only the outer ends move with the length.
set yD [expr {2.41 - $hDegen}]
set yS 9.51
set yC 17.25
set yL [expr {24.85 + $hLoad}]

# Every row runs dummy, a, b, b, a, dummy, with the signal arm outside.
proc column {pitch k} { return [expr {($k - 2.5) * $pitch}] }

# Common-gate row
# Neighbouring guard rings are drawn on top of each other, which sets the
# 2.1 um and 4.3 um cell pitches.
set ring {guard 1 viagb 100 viagt 100}
set names {dcg_l mcs_a mcr_a mcr_b mcs_b dcg_r}
for {set k 0} {$k < 6} {incr k} {
    device [lindex $names $k] [column 2.1 $k] $yC sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 2 {*}$ring
}

# Sink row
# Rail contacts are cut back to 90% because full ones land 0.1 um from
# the neighbour's where the rings overlap (mcon.2).
set names {dsk_l msks_a mskr_a mskr_b msks_b dsk_r}
for {set k 0} {$k < 6} {incr k} {
    device [lindex $names $k] [column 4.3 $k] $yS sky130_fd_pr__nfet_01v8 w 4 l 0.5 nf 4 guard 1 viagb 90 viagt 90
}

# Loads and degeneration
# Each is two series halves, drawn as separate resistors that the
# schematic lists one by one.
device rload 0 $yL sky130_fd_pr__res_high_po_1p41 l $lLoad nx 6 {*}$ring
device rdegen 0 $yD sky130_fd_pr__res_high_po_1p41 l $lDegen nx 6 {*}$ring

# Low-pass resistor
# A snake avoids the extra heads of series segments. Magic extracts a snake
# 0.91 um short per bend at 0.35 um wide, so the legs are drawn long enough
# to extract as 52.9 um.
set xF 10.065
set yF 27.775
device rfilter $xF $yF sky130_fd_pr__res_high_po_0p35 l 11.31 nx 5 snake 1 {*}$ring

set xM 32.0
set yM 21.2
device cfilter $xM $yM sky130_fd_pr__cap_mim_m3_1 w 30 l 30

# Ripple path of the low-pass capacitor
# The capacitor's plate takes vdd through xrr and xcr, whose time constant
# matches the pole of vfs, so that vfr_lp lags the supply as vfs does.
set yCr -0.4
device cripple $xM $yCr sky130_fd_pr__cap_mim_m3_1 w 10 l 9.4
set xRr -10.5
set yRr 29.1
device rripple $xRr $yRr sky130_fd_pr__res_high_po_1p41 l $lRipple {*}$ring

# vss spine and rails
set xSpine -14.5
rect m1 $xSpine [expr {$yD - $hDegen - 2.76}] [expr {$xSpine + 1.0}] [expr {$yL + $hLoad + 2.76}]
foreach {y half rail} [list $yD $hDegen 5.97 $yL $hLoad 5.97] {
    rect m1 $xSpine [expr {$y - $half - 2.76}] $rail [expr {$y - $half - 2.53}]
    rect m1 $xSpine [expr {$y + $half + 2.53}] $rail [expr {$y + $half + 2.76}]
}
rect m1 $xSpine [expr {$yS - 2.9}] 12.875 [expr {$yS - 2.67}]
rect m1 $xSpine [expr {$yS + 2.67}] 12.875 [expr {$yS + 2.9}]
rect m1 $xSpine [expr {$yC - 3.4}] 6.275 [expr {$yC - 3.17}]
rect m1 $xSpine [expr {$yC + 3.17}] 6.275 [expr {$yC + 3.4}]

# side rings to the sink rails
rect m1 9.815 [expr {$yS + 2.67}] 10.315 [expr {$yF - 6.105}]

# MOS dummies tied to vss
foreach k {0 5} {
    set x [column 2.1 $k]
    rect m1 [expr {$x - 0.595}] [expr {$yC - 3.4}] [expr {$x + 0.595}] [expr {$yC + 3.4}]
    set x [column 4.3 $k]
    rect m1 [expr {$x - 1.695}] [expr {$yS - 2.9}] [expr {$x + 1.695}] [expr {$yS + 2.9}]
}

# Common-gate gates
# At l = 0.15 the generator alternates gate contacts between bottom and
# top, so both bars are needed.
set xA [column 2.1 1]
set xB [column 2.1 4]
rect m1 [expr {$xA - 0.385}] [expr {$yC - 2.89}] [expr {$xB - 0.095}] [expr {$yC - 2.66}]
rect m1 [expr {$xA + 0.095}] [expr {$yC + 2.66}] [expr {$xB + 0.385}] [expr {$yC + 2.89}]
set xVcg -7.5
foreach k {1 2 3 4} {
    set x [column 2.1 $k]
    via1h [expr {$x - 0.24}] [expr {$yC - 2.775}]
    via1h [expr {$x + 0.24}] [expr {$yC + 2.775}]
}
track [expr {$xVcg - 0.2}] [expr {$xB - 0.06}] [expr {$yC - 2.775}]
track [expr {$xVcg - 0.2}] [expr {$xB + 0.42}] [expr {$yC + 2.775}]
via2 $xVcg [expr {$yC - 2.775}]
via2 $xVcg [expr {$yC + 2.775}]
riser $xVcg [expr {$yC - 2.975}] [expr {$yC + 2.975}]

# Common-gate drains and sources
track [expr {$xA - 0.2}] [expr {$xB + 0.2}] [expr {$yC + 1.6}]
track -1.25 1.25 [expr {$yC + 0.55}]
track -1.73 1.73 [expr {$yC - 0.55}]
track -3.83 3.83 [expr {$yC - 1.6}]
foreach k {1 4} {
    set x [column 2.1 $k]
    via1 $x [expr {$yC + 1.6}]
    via1 [expr {$x - 0.48}] [expr {$yC - 1.6}]
    via1 [expr {$x + 0.48}] [expr {$yC - 1.6}]
}
foreach k {2 3} {
    set x [column 2.1 $k]
    via1 $x [expr {$yC + 0.55}]
    via1 [expr {$x - 0.48}] [expr {$yC - 0.55}]
    via1 [expr {$x + 0.48}] [expr {$yC - 0.55}]
}

# Sink gates
set xA [column 4.3 1]
set xB [column 4.3 4]
rect m1 [expr {$xA - 1.415}] [expr {$yS - 2.39}] [expr {$xB + 1.415}] [expr {$yS - 2.16}]
foreach k {1 2 3 4} {
    via1h [expr {[column 4.3 $k] + 0.395}] [expr {$yS - 2.275}]
}
track -14.0 [expr {$xB + 0.575}] [expr {$yS - 2.275}]

# Sink drains and sources
track -7.44 7.44 [expr {$yS + 1.5}]
track -3.14 16.04 [expr {$yS + 0.5}]
track -3.93 3.93 [expr {$yS - 0.5}]
track -8.23 8.23 [expr {$yS - 1.5}]
foreach k {1 2 3 4} {
    set x [column 4.3 $k]
    if {$k == 1 || $k == 4} {
        set drain [expr {$yS + 1.5}]
        set source [expr {$yS - 1.5}]
    } else {
        set drain [expr {$yS + 0.5}]
        set source [expr {$yS - 0.5}]
    }
    foreach dx {-0.79 0.79} { via1 [expr {$x + $dx}] $drain }
    foreach dx {-1.58 0 1.58} { via1 [expr {$x + $dx}] $source }
}

# Load wiring
set top [expr {$yL + $hLoad - 0.055}]
set bottom [expr {$yL - $hLoad + 0.055}]
foreach k {0 5} {
    set x [column 1.89 $k]
    rect m1 [expr {$x - 0.655}] [expr {$top + 1.0}] [expr {$x + 0.655}] [expr {$top + 2.68}]
    rect m1 [expr {$x - 0.655}] [expr {$bottom - 2.68}] [expr {$x + 0.655}] [expr {$bottom - 1.0}]
}
set ms [expr {$top + 1.68}]
set mr [expr {$top + 0.48}]
track [expr {[column 1.89 1] - 0.2}] [expr {[column 1.89 4] + 0.2}] $ms
track [expr {[column 1.89 2] - 0.2}] [expr {[column 1.89 3] + 0.2}] $mr
foreach k {1 4} { via1 [column 1.89 $k] $ms }
foreach k {2 3} { via1 [column 1.89 $k] $mr }

set yVdd 23.2
track -7.7 [expr {[column 1.89 2] + 0.2}] $yVdd
via1 [column 1.89 1] $yVdd
via1 [column 1.89 2] $yVdd

# vfr
set x [column 1.89 3]
via1 $x $yVdd
via2 $x $yVdd
riser $x [expr {$yC + 0.35}] [expr {$yVdd + 0.2}]
via2 $x [expr {$yC + 0.55}]
track [expr {$x - 0.2}] [expr {$xF - 1.66 + 0.2}] $yVdd

# vfs
set x [column 1.89 4]
via1 $x 24.4
via2 $x 24.4
riser $x [expr {$yC + 1.4}] 24.6
via2 $x [expr {$yC + 1.6}]

# Degeneration wiring
set top [expr {$yD + $hDegen - 0.055}]
set bottom [expr {$yD - $hDegen + 0.055}]
foreach k {0 5} {
    set x [column 1.89 $k]
    rect m1 [expr {$x - 0.655}] [expr {$top + 1.0}] [expr {$x + 0.655}] [expr {$top + 2.645}]
    rect m1 [expr {$x - 0.655}] [expr {$bottom - 2.645}] [expr {$x + 0.655}] [expr {$bottom - 1.0}]
}
foreach k {3 4} {
    set x [column 1.89 $k]
    rect m1 [expr {$x - 0.655}] [expr {$top + 1.0}] [expr {$x + 0.655}] [expr {$top + 2.645}]
}
set ms [expr {$bottom - 1.645}]
set mr [expr {$bottom - 0.545}]
track [expr {[column 1.89 1] - 0.2}] [expr {[column 1.89 4] + 0.2}] $ms
track [expr {[column 1.89 2] - 0.2}] [expr {[column 1.89 3] + 0.2}] $mr
foreach k {1 4} { via1 [column 1.89 $k] $ms }
foreach k {2 3} { via1 [column 1.89 $k] $mr }

foreach {k y} [list 1 [expr {$yS - 1.5}] 2 [expr {$yS - 0.5}]] {
    set x [column 1.89 $k]
    via1 $x [expr {$top + 1.045}]
    via2 $x [expr {$top + 1.045}]
    riser $x [expr {$top + 0.845}] [expr {$y + 0.2}]
    via2 $x $y
}

# pd and vinr risers
riser -0.5 [expr {$yS + 1.3}] [expr {$yC - 1.4}]
via2 -0.5 [expr {$yS + 1.5}]
via2 -0.5 [expr {$yC - 1.6}]
riser 0.5 [expr {$yS + 0.3}] [expr {$yC - 0.35}]
via2 0.5 [expr {$yS + 0.5}]
via2 0.5 [expr {$yC - 0.55}]

# Ripple resistor, vdd below and the capacitor plates above
rect m2 [expr {$xRr - 0.2}] [expr {$yVdd - 0.2}] -7.7 [expr {$yVdd + 0.2}]
rect m2 [expr {$xRr - 0.2}] [expr {$yVdd - 0.2}] [expr {$xRr + 0.2}] [expr {$yRr - 1.6}]
via1 $xRr [expr {$yRr - 1.8}]
set y [expr {$yRr + 1.75}]
via1 $xRr $y
via2 $xRr $y
rect m3 [expr {$xRr - 0.2}] [expr {$y - 0.2}] -7.3 [expr {$y + 0.2}]
rect m1 [expr {$xSpine + 0.5}] [expr {$yRr + 3.28}] [expr {$xRr - 1.0}] [expr {$yRr + 3.51}]

# Over the top of the cell to both bottom plates
set yTop 38.0
riser -7.5 [expr {$yRr + 1.55}] $yTop
rect m3 -7.7 [expr {$yTop - 0.4}] $xM $yTop
rect m3 [expr {$xM - 0.3}] 35.5 [expr {$xM + 0.3}] $yTop

# The two bottom plates must stand 1.2 um apart in metal3, so they are joined
# in metal4 from the contact strips on their right edges.
set y [expr {$yCr + 4.9}]
rect m4 [expr {$xM + 5.45}] [expr {$y - 0.2}] [expr {$xM + 15.87}] [expr {$y + 0.2}]
rect m4 [expr {$xM + 15.47}] [expr {$y - 0.2}] [expr {$xM + 15.87}] [expr {$yM - 14.0}]

# Ripple capacitor's top plate to vss
set x [expr {$xM - 8.2}]
set y [expr {$yCr - 3.4}]
via1 $x $y
via2 $x $y
via3 $x $y
rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$xM - 4.5}] [expr {$y + 0.2}]
rect m1 [expr {$x - 0.13}] [expr {$yD - $hDegen - 2.76}] [expr {$x + 0.13}] $y
rect m1 5.97 [expr {$yD - $hDegen - 2.76}] [expr {$x + 0.13}] [expr {$yD - $hDegen - 2.53}]

# Low-pass resistor ends
set x [expr {$xF - 1.835}]
contact $x [expr {$yF - 5.655}] [expr {$x + 0.35}] [expr {$yF - 3.495}]
via1 [expr {$xF - 1.66}] $yVdd
set x [expr {$xF + 1.485}]
contact $x [expr {$yF + 3.495}] [expr {$x + 0.35}] [expr {$yF + 5.655}]
set x [expr {$xF + 1.66}]
set y [expr {$yF + 4.575}]
via1 $x $y
via2 $x $y
via3 $x $y
rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$xM - 15.0}] [expr {$y + 0.2}]

# Ports
pin vss metal1 [expr {$xSpine + 0.5}] 15.0
pin vdd metal2 -7.5 $yVdd
pin pd metal3 -0.5 13.3
pin vinr metal2 14.675 [expr {$yS + 0.5}]
pin vcg metal3 $xVcg $yC
pin vsink metal2 -13.8 [expr {$yS - 2.275}]
pin vfs metal3 [column 1.89 4] 21.4
pin vfr_lp metal4 14.0 [expr {$yF + 4.575}]

gds write build/gds/rx_pair.gds
quit -noprompt
