# postamp1: cross-quad input pair, common-centroid tails, interleaved loads

# Coordinates are in um, with the cell mirrored about x = 0 where it can be.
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

# horizontal metal2 track, with a via1 on each stripe listed
proc track {y x1 x2 {stripes {}}} {
    rect metal2 [expr {$x1 - 0.16}] [expr {$y - 0.13}] [expr {$x2 + 0.16}] [expr {$y + 0.13}]
    foreach x $stripes {
        via1 $x $y
    }
}

# vertical metal3 spine, with a via2 at each tap
proc spine {x y1 y2 {taps {}}} {
    rect metal3 [expr {$x - 0.25}] [expr {$y1 - 0.25}] [expr {$x + 0.25}] [expr {$y2 + 0.25}]
    foreach y $taps {
        via2 $x $y
    }
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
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

load postamp1
drc off

# spine positions
set out_x 1.89
set source_x 3.29
set in_x 4.2
set ground_x 7.3

# tails, xt1 (T1) and xt2 (T2) as T1 T2 over T2 T1
# Every half is 6 fingers of 6 um with sources on the outer stripes.
foreach {name x y} {t1a -4.44 7.57 t2a 4.44 7.57 t2b -4.44 0.0 t1b 4.44 0.0} {
    place $name $x $y 0 sky130_fd_pr__nfet_01v8 w 6 l 1 nf 6 guard 1 viagl 100 viagr 100
}

# The ring sides of the two rows stop 0.05 um apart, so they are joined.
foreach x {-8.88 0 8.88} {
    rect metal1 [expr {$x - 0.115}] 3.5 [expr {$x + 0.115}] 4.1
}

# tail sources and drains
set tail_sources {-8.31 -5.73 -3.15 -0.57 0.57 3.15 5.73 8.31}
set tail_rings {-8.88 0 8.88}
foreach y {-1.8 9.37} {
    track $y -8.88 8.88 [concat $tail_sources $tail_rings]
}
track 6.57 -7.02 -1.86 {-7.02 -4.44 -1.86}
track 6.57 1.86 7.02 {1.86 4.44 7.02}
track 0.0 -7.02 $source_x {-7.02 -4.44 -1.86}
track 1.8 -$source_x 7.02 {1.86 4.44 7.02}

# tail gates, the pads of both rows joined across the shared ring side
foreach x {-4.44 4.44} {
    rect metal1 [expr {$x - 3.705}] 3.16 [expr {$x + 3.705}] 3.39
    rect metal1 [expr {$x - 3.705}] 4.18 [expr {$x + 3.705}] 4.41
    rect metal1 [expr {$x - 0.15}] 3.16 [expr {$x + 0.15}] 4.41
}
track 3.785 -4.44 4.44 {-4.44 4.44}

# degeneration resistor, across the axis between the two sources
place xrs 0 13.92 90 sky130_fd_pr__res_high_po_2p85 l 4.59 guard 1 viagt 100 viagb 100
stack -$source_x 13.92
stack $source_x 13.92

# input pair, xm1 (A) and xm2 (B) as A1 B1 over B2 A2, halves of 5 fingers
# The generator alternates gate contacts at l = 0.15, so a poly bar on the
# side facing the gate buses joins each half's fingers. Metal1 bars join the
# gate pads on both sides, which alone fail the metal1 minimum area.
foreach {name x y side} {a1 -1.77 24.16 -1 b1 1.77 24.16 -1 b2 -1.77 18.76 1 a2 1.77 18.76 1} {
    place $name $x $y 0 sky130_fd_pr__nfet_01v8 w 3 l 0.15 nf 5 guard 1 viagl 100 viagr 100
    rect poly [expr {$x - 1.125}] [expr {$y + $side * 1.6}] [expr {$x + 1.125}] [expr {$y + $side * 1.94}]
    rect metal1 [expr {$x - 1.105}] [expr {$y - 1.89}] [expr {$x + 1.105}] [expr {$y - 1.66}]
    rect metal1 [expr {$x - 0.625}] [expr {$y + 1.66}] [expr {$x + 0.625}] [expr {$y + 1.89}]
}

# pair drains and sources, mirrored so that drains take the inner stripe
set left_drains {-2.49 -1.53 -0.57}
set left_sources {-2.97 -2.01 -1.05}
set right_drains {0.57 1.53 2.49}
set right_sources {1.05 2.01 2.97}
track 24.86 -2.49 -0.57 $left_drains
track 24.86 0.57 2.49 $right_drains
track 23.46 -$source_x -1.05 $left_sources
track 23.46 1.05 $source_x $right_sources
track 19.81 -2.49 $out_x $left_drains
track 19.11 -$out_x 2.49 $right_drains
track 18.41 -2.97 $source_x $left_sources
track 17.71 -$source_x 2.97 $right_sources

# pair gates, each half taken to its bus between the rows
foreach {x y bus} {-2.57 22.5 22.16 2.57 22.5 22.16 -1.37 20.42 21.61 1.37 20.42 21.06} {
    rect metal1 [expr {$x - 0.1}] [expr {min($y, $bus)}] [expr {$x + 0.1}] [expr {max($y, $bus)}]
    via1 $x $bus
}
track 22.16 -$in_x -2.57
track 22.16 2.57 $in_x
track 21.61 -1.37 $in_x
track 21.06 -$in_x 1.37

# pair rings to ground, their metal1 sides joined across the rows
foreach x {-3.54 0 3.54} {
    rect metal1 [expr {$x - 0.115}] 20.76 [expr {$x + 0.115}] 22.16
}
track 26.16 -$ground_x $ground_x {-3.54 0 3.54}

# loads, D A B B A D with xrl1 (A) and xrl2 (B) in two series halves
# The outputs leave from the bottom heads, next to the pair, and vdd enters
# there too, so the midpoints are joined at the top. Both outputs step the
# same 0.945 um to their spines, which keeps their loading alike.
place loads 0 32.1 0 sky130_fd_pr__res_high_po_1p41 l 4.87 nx 6 guard 1 viagl 100 viagr 100
track 28.1 -2.835 -$out_x {-2.835}
track 28.1 0.945 $out_x {0.945}
track 29.1 -0.945 2.835 {-0.945 2.835}
track 35.5 -2.835 2.835 {-2.835 2.835}
rect metal1 -0.4 35.1 0.4 35.9

# dummies shorted to the ring
foreach x {-5.95 5.3} {
    rect metal1 $x 28.1 [expr {$x + 0.65}] 28.9
    rect metal1 $x 35.3 [expr {$x + 0.65}] 36.1
}

# ground: tails, degeneration ring, pair rings and load ring
track 13.92 -$ground_x -4.94 {-4.94}
track 13.92 4.94 $ground_x {4.94}
track 32.1 -$ground_x -5.995 {-5.995}
track 32.1 5.995 $ground_x {5.995}
foreach x [list -$ground_x $ground_x] {
    spine $x -1.8 32.1 [list -1.8 9.37 13.92 26.16 32.1]
}

# signal spines, mirrored about x = 0
spine -$out_x 19.11 28.1 {19.11 24.86 28.1}
spine $out_x 19.81 28.1 {19.81 24.86 28.1}
spine -$source_x 1.8 23.46 {1.8 6.57 17.71 23.46}
spine $source_x 0.0 23.46 {0.0 6.57 18.41 23.46}
spine -$in_x 21.06 22.16 {21.06 22.16}
spine $in_x 21.06 22.16 {21.61 22.16}

# ports
pin vdd metal2 0.945 29.1
pin vss metal3 -$ground_x 15.0
pin inp metal3 -$in_x 21.61
pin inn metal3 $in_x 21.61
pin outp metal3 $out_x 27.0
pin outn metal3 -$out_x 27.0
pin vbn metal2 0 3.785

select top cell
gds write build/gds/postamp1.gds
quit -noprompt
