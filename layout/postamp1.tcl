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

# horizontal metal2 track and vertical metal3 spine
proc track {y x1 x2} {
    rect metal2 [expr {$x1 - 0.16}] [expr {$y - 0.13}] [expr {$x2 + 0.16}] [expr {$y + 0.13}]
}

proc spine {x y1 y2} {
    rect metal3 [expr {$x - 0.25}] [expr {$y1 - 0.25}] [expr {$x + 0.25}] [expr {$y2 + 0.25}]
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

# tails, xt1 and xt2 as T1 T2 T2 T1
# Each half is 4 fingers of 6 um. The guard rings share their sides, and
# the outer stripes of every half are sources.
set tails {t1a -9.45 t2a -3.15 t2b 3.15 t1b 9.45}
foreach {name x} $tails {
    place $name $x 0 0 sky130_fd_pr__nfet_01v8 w 6 l 1 nf 4 guard 1 viagl 100 viagr 100
}
track -2.0 -12.6 12.6
foreach {name x} $tails {
    foreach dx {-2.58 0 2.58} {
        via1 [expr {$x + $dx}] -2.0
    }
}
foreach x {-12.6 -6.3 0 6.3 12.6} {
    via1 $x -2.0
}
track 0.0 -10.74 10.74
foreach x {-10.74 -8.16 8.16 10.74} {
    via1 $x 0.0
}
track 2.0 -4.44 4.75
foreach x {-4.44 -1.86 1.86 4.44} {
    via1 $x 2.0
}

# tail gates
track 4.3 -9.45 9.45
foreach {name x} $tails {
    rect metal1 [expr {$x - 2.415}] 3.16 [expr {$x + 2.415}] 3.39
    rect metal1 [expr {$x - 0.1}] 3.16 [expr {$x + 0.1}] 4.43
    via1 $x 4.3
}

# degeneration resistor, across the axis between the two sources
place xrs 0 7.0 90 sky130_fd_pr__res_high_po_2p85 l 7.51 guard 1 viagt 100 viagb 100
stack -4.75 7.0
stack 4.75 7.0

# input pair, xm1 (A) and xm2 (B) as a cross-quad of 3-finger halves
set pair {a1 -1.29 19.0 b1 1.29 19.0 b2 -1.29 13.0 a2 1.29 13.0}
foreach {name x y} $pair {
    place $name $x $y 0 sky130_fd_pr__nfet_01v8 w 3.335 l 0.15 nf 3 guard 1 viagl 100 viagr 100
    # The generator alternates gate contacts at this length, so a poly bar
    # joins the fingers below the diffusion.
    rect poly [expr {$x - 0.645}] [expr {$y - 2.11}] [expr {$x + 0.645}] [expr {$y - 1.78}]
    rect metal1 [expr {$x - 0.625}] [expr {$y - 2.06}] [expr {$x + 0.625}] [expr {$y - 1.83}]
    rect metal1 [expr {$x - 0.145}] [expr {$y + 1.83}] [expr {$x + 0.145}] [expr {$y + 2.15}]
}

# pair drains and sources, stripes S D S D in every half
foreach {y x1 x2 vias} {
    17.8 -4.75 -1.05 {-2.01 -1.05}
    19.2 -2.835 -0.57 {-1.53 -0.57}
    17.8 0.57 4.75 {0.57 1.53}
    19.2 1.05 2.835 {1.05 2.01}
    11.8 -4.75 1.53 {0.57 1.53}
    13.2 -2.835 2.01 {1.05 2.01}
    12.5 -2.01 4.75 {-2.01 -1.05}
    13.9 -1.53 2.835 {-1.53 -0.57}
} {
    track $y $x1 $x2
    foreach x $vias {
        via1 $x $y
    }
}

# pair gates, each taken from one bottom contact
foreach {x y bus} {-1.77 19.0 16.1 1.77 19.0 16.1 -0.81 13.0 10.1 0.81 13.0 9.6} {
    rect metal1 [expr {$x - 0.1}] [expr {$y - 2.06}] [expr {$x + 0.1}] [expr {$bus + 0.13}]
    via1 $x $bus
}
track 16.1 -3.8 -1.77
track 16.1 1.77 3.8
track 10.1 -0.81 3.8
track 9.6 -3.8 0.81

# pair rings to ground, their metal1 sides joined across the rows
track 21.9 -7.3 7.3
foreach x {-2.58 0 2.58} {
    rect metal1 [expr {$x - 0.115}] 15.4 [expr {$x + 0.115}] 16.6
    rect metal1 [expr {$x - 0.115}] 21.4 [expr {$x + 0.115}] 22.03
    via1 $x 21.9
}

# loads, D A B B A D with each of xrl1 (A) and xrl2 (B) in two series halves
place loads 0 29.7 0 sky130_fd_pr__res_high_po_1p41 l 8.51 nx 6 guard 1 viagl 100 viagr 100
stack -2.835 34.4
# outp steps over to x = 2.835, so the two outputs run as mirror images
via1 1.05 34.4
track 34.4 1.05 2.835
via2 2.835 34.4
via1 -0.945 35.5
via1 2.835 35.5
rect metal2 -1.2 35.3 3.1 35.7
via1 -2.835 24.0
via1 2.835 24.0
track 24.0 -2.835 2.835
rect metal1 -0.3 24.6 0.3 25.2
foreach x {-5.9 5.37} {
    rect metal1 $x 24.0 [expr {$x + 0.53}] 24.8
    rect metal1 $x 34.6 [expr {$x + 0.53}] 35.4
}

# ground: tails, degeneration ring, pair rings and load ring
track 7.0 6.4 7.3
track 7.0 -7.3 -6.4
track 29.7 5.995 7.3
track 29.7 -7.3 -5.995
foreach x {-6.4 6.4} {
    via1 $x 7.0
}
foreach x {-5.995 5.995} {
    via1 $x 29.7
}
foreach x {-7.3 7.3} {
    spine $x -2.0 29.7
    foreach y {-2.0 7.0 21.9 29.7} {
        via2 $x $y
    }
}

# signal spines
foreach {x y1 y2 taps} {
    -4.75 0.0 17.8 {0.0 11.8 17.8}
    4.75 2.0 17.8 {2.0 12.5 17.8}
    -3.8 9.6 16.1 {9.6 16.1}
    3.8 10.1 16.1 {10.1 16.1}
    -2.835 13.2 34.4 {13.2 19.2}
    2.835 13.9 34.4 {13.9 19.2}
} {
    spine $x $y1 $y2
    foreach y $taps {
        via2 $x $y
    }
}

# ports
pin vdd metal2 0.9 35.5
pin vss metal3 -7.3 15.0
pin inp metal3 -3.8 12.85
pin inn metal3 3.8 12.85
pin outp metal3 2.835 30.0
pin outn metal3 -2.835 30.0
pin vbn metal2 -6.3 4.3

select top cell
gds write build/gds/postamp1.gds
quit -noprompt
