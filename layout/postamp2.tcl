# postamp2: cross-quad input pair, common-centroid tails, interleaved loads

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

load postamp2
drc off

# spine positions
set out_x 1.89
set source_x 3.3
set in_x 5.8
set ground_x 7.3

# tails, xt1 (T1) and xt2 (T2) as T1 T2 over T2 T1
# Every quarter is 9 fingers of 6 um. Sources take the even stripes of the
# left quarters and the mirrored ones on the right.
foreach {name x y} {t1a -6.375 7.57 t2a 6.375 7.57 t2b -6.375 0.0 t1b 6.375 0.0} {
    place $name $x $y 0 sky130_fd_pr__nfet_01v8 w 6 l 1 nf 9 guard 1 viagl 100 viagr 100
}

# The ring sides of the two rows stop 0.05 um apart, so they are joined.
foreach x {-12.75 0 12.75} {
    rect metal1 [expr {$x - 0.115}] 3.5 [expr {$x + 0.115}] 4.1
}

# tail sources and drains
set tail_sources {-12.18 -9.6 -7.02 -4.44 -1.86 1.86 4.44 7.02 9.6 12.18}
set tail_rings {-12.75 0 12.75}
set left_drains {-10.89 -8.31 -5.73 -3.15 -0.57}
set right_drains {0.57 3.15 5.73 8.31 10.89}
foreach y {-1.8 9.37} {
    track $y -12.75 12.75 [concat $tail_sources $tail_rings]
}
track 6.57 -10.89 -0.57 $left_drains
track 6.57 0.57 10.89 $right_drains
track 0.0 -10.89 $source_x $left_drains
track 1.8 -$source_x 10.89 $right_drains

# tail gates, the pads of both rows joined across the shared ring side
foreach x {-6.375 6.375} {
    rect metal1 [expr {$x - 5.64}] 3.16 [expr {$x + 5.64}] 3.39
    rect metal1 [expr {$x - 5.64}] 4.18 [expr {$x + 5.64}] 4.41
    rect metal1 [expr {$x - 0.15}] 3.16 [expr {$x + 0.15}] 4.41
}
track 3.785 -6.375 6.375 {-6.375 6.375}

# degeneration resistor, across the axis between the two sources
place xrs 0 13.92 90 sky130_fd_pr__res_high_po_2p85 l 3.06 guard 1 viagt 100 viagb 100
stack -$source_x 13.92
stack $source_x 13.92

# input pair, xm1 (A) and xm2 (B) as A1 B1 over B2 A2
# Fifteen fingers do not split evenly, so the upper halves have 8 fingers and
# the lower ones 7, which keeps the two devices mirror images. The generator
# alternates gate contacts at l = 0.15, so a poly bar on the side facing the
# gate buses joins each half's fingers, and metal1 bars join the gate pads on
# both sides.
foreach {name x y nf} {a1 -2.49 24.16 8 b1 2.49 24.16 8 b2 -2.25 18.76 7 a2 2.25 18.76 7} {
    place $name $x $y 0 sky130_fd_pr__nfet_01v8 w 3 l 0.15 nf $nf guard 1 viagl 100 viagr 100
}
foreach {x y side poly low_pads high_pads} {
    -2.49 24.16 -1 1.845 {-1.825 1.345} {-1.345 1.825}
    2.49 24.16 -1 1.845 {-1.825 1.345} {-1.345 1.825}
    -2.25 18.76 1 1.605 {-1.585 1.585} {-1.105 1.105}
    2.25 18.76 1 1.605 {-1.585 1.585} {-1.105 1.105}
} {
    rect poly [expr {$x - $poly}] [expr {$y + $side * 1.6}] [expr {$x + $poly}] [expr {$y + $side * 1.94}]
    lassign $low_pads left right
    rect metal1 [expr {$x + $left}] [expr {$y - 1.89}] [expr {$x + $right}] [expr {$y - 1.66}]
    lassign $high_pads left right
    rect metal1 [expr {$x + $left}] [expr {$y + 1.66}] [expr {$x + $right}] [expr {$y + 1.89}]
}

# pair drains and sources, mirrored so that the lower drains take the inner stripe
track 24.86 -3.93 -1.05 {-3.93 -2.97 -2.01 -1.05}
track 24.86 1.05 3.93 {1.05 2.01 2.97 3.93}
track 23.46 -4.41 -0.57 {-4.41 -3.45 -2.49 -1.53 -0.57}
track 23.46 0.57 4.41 {0.57 1.53 2.49 3.45 4.41}
track 19.81 -3.45 $out_x {-3.45 -2.49 -1.53 -0.57}
track 19.11 -$out_x 3.45 {0.57 1.53 2.49 3.45}
track 18.41 -3.93 $source_x {-3.93 -2.97 -2.01 -1.05}
track 17.71 -$source_x 3.93 {1.05 2.01 2.97 3.93}

# pair gates, each half taken to its bus between the rows
foreach {x y bus} {-3.5 22.5 22.16 3.5 22.5 22.16 -1.5 20.42 21.61 1.5 20.42 21.06} {
    rect metal1 [expr {$x - 0.1}] [expr {min($y, $bus)}] [expr {$x + 0.1}] [expr {max($y, $bus)}]
    via1 $x $bus
}
track 22.16 -$in_x -3.5
track 22.16 3.5 $in_x
track 21.61 -1.5 $in_x
track 21.06 -$in_x 1.5

# pair rings to ground, their metal1 sides joined across the rows
rect metal1 -0.115 20.76 0.115 22.16
foreach side {-1 1} {
    rect metal1 [expr {$side * 4.385}] 20.76 [expr {$side * 5.095}] 22.05
}
track 26.16 -$ground_x $ground_x {-4.98 0 4.98}

# loads, D A B B A D with xrl1 (A) and xrl2 (B) in two series halves
# The outputs leave from the bottom heads, next to the pair, and vdd enters
# there too, so the midpoints are joined at the top. Both outputs step the
# same 0.945 um to their spines, which keeps their loading alike.
place loads 0 31.18 0 sky130_fd_pr__res_high_po_1p41 l 3.03 nx 6 guard 1 viagl 100 viagr 100
track 28.1 -2.835 -$out_x {-2.835}
track 28.1 0.945 $out_x {0.945}
track 29.1 -0.945 2.835 {-0.945 2.835}
track 33.68 -2.835 2.835 {-2.835 2.835}
rect metal1 -0.4 33.28 0.4 34.08

# dummies shorted to the ring
foreach x {-5.95 5.3} {
    rect metal1 $x 28.1 [expr {$x + 0.65}] 28.9
    rect metal1 $x 33.28 [expr {$x + 0.65}] 34.08
}

# ground: tails, degeneration ring, pair rings and load ring
track 13.92 -$ground_x -4.175 {-4.175}
track 13.92 4.175 $ground_x {4.175}
track 31.18 -$ground_x -5.995 {-5.995}
track 31.18 5.995 $ground_x {5.995}
foreach x [list -$ground_x $ground_x] {
    spine $x -1.8 31.18 [list -1.8 9.37 13.92 26.16 31.18]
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
gds write build/gds/postamp2.gds
quit -noprompt
