# ==============================================================================
# ota1.tcl    layout of the first-integrator OTA
# ==============================================================================

drc off
if {[file exists ota1.mag]} {file delete ota1.mag}
load ota1
box 0 0 0 0
set my 1

# ------------------------------------------------------------------------------
# Drawing units
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] units.tcl]

# substrate or well tie ring on the rectangle's outline, contacts clear of the corners
proc ring {type x1 y1 x2 y2} {
    set tap [dict get {psc psd nsc nsd} $type]
    foreach layer [list $tap li] {
        r $layer [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y1 + 0.085}]
        r $layer [expr {$x1 - 0.085}] [expr {$y2 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
        r $layer [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x1 + 0.085}] [expr {$y2 + 0.085}]
        r $layer [expr {$x2 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    }
    r $type [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}]
    r $type [expr {$x1 + 0.3}] [expr {$y2 - 0.085}] [expr {$x2 - 0.3}] [expr {$y2 + 0.085}]
    r $type [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}]
    r $type [expr {$x2 - 0.085}] [expr {$y1 + 0.3}] [expr {$x2 + 0.085}] [expr {$y2 - 0.3}]
}

# kit poly resistor centred on (xc, yc), its ends along y
proc res {name w l xc yc} {
    global my
    set hw [expr {$w / 2.0}]
    set hl [expr {($l - 0.16) / 2.0 + 2.16}]
    set yc [expr {$my * $yc}]
    box values [format %.3fum [expr {$xc - $hw}]] [format %.3fum [expr {$yc - $hl}]] \
        [format %.3fum [expr {$xc + $hw}]] [format %.3fum [expr {$yc + $hl}]]
    set dev [format sky130_fd_pr__res_high_po_%sp%02d [expr {int($w)}] [expr {int(round(fmod($w, 1) * 100))}]]
    magic::gencell sky130::$dev $name w $w l $l nx 1 guard 0
}

# ------------------------------------------------------------------------------
# Input pair and tail on the axis
# ------------------------------------------------------------------------------
# The pair is one diffusion of ten fingers: a dummy, two of MINP, four of MINN,
# two of MINP and a dummy, so both devices share one centroid and see the same
# neighbours. The dummies are shorted to TAIL, gate included. The tail halves
# flank the pair.
ring psc 1.4 -6.5 27.21 6.5
mos nmos 3.4 -2.5 5 1 2
mos nmoslvt 7.71 -5 10 1 10
mos nmos 22.34 -2.5 5 1 2

foreach i {0 1 6 7} { set g [expr {9.29 + 1.29 * $i}]; bar $g [expr {$g + 1}] 5 1 }
foreach i {2 3 4 5} { set g [expr {9.29 + 1.29 * $i}]; bar $g [expr {$g + 1}] -5 -1 }
r li 1.85 5.235 19.32 5.405
r li 1.85 -5.405 16.74 -5.235
foreach y {5.32 -5.32} { via li 2.1 $y; via v1 2.1 $y; hw m2 0 2.26 $y }
foreach {g x} {8.0 7.855 19.61 20.755} {
    r poly $g 5 [expr {$g + 1}] 6.2
    r pc [expr {$g + 0.08}] 5.82 [expr {$g + 0.92}] 5.99
    r li $g 5.82 [expr {$g + 1}] 5.99
    via li [expr {$g + 0.5}] 5.905
    r m1 [expr {min($x, $g + 0.5) - 0.115}] 4.9 [expr {max($x, $g + 0.5) + 0.115}] 6.05
}

bar 2.7 5.98 -2.5 -1
bar 22.63 25.91 -2.5 -1
foreach x {2.9 25.71} { via li $x -2.82; vw m1 $x -3.5 -2.82; via v1 $x -3.5 }
hw m2 2.74 164.5 -3.5

hw m2 4.6 24.0 0
foreach x {4.835 7.855 9.145 11.725 14.305 16.885 19.465 20.755 23.775} { via v1 $x 0 }
foreach x {1.4 27.21} { stack $x 0 {li v1 v2} }
r m3 1.0 -0.9 182 0.9

# ------------------------------------------------------------------------------
# One half of the OTA
# ------------------------------------------------------------------------------
proc half {s} {
    global my
    # pair drains and tail sources
    foreach x [expr {$s eq "P" ? {10.435 18.175} : {13.015 15.595}}] {
        r m1 [expr {$x - 0.115}] 5 [expr {$x + 0.115}] 7.69
        via v1 $x 7.5
    }
    foreach x {3.545 6.125 22.485 25.065} {
        r m1 [expr {$x - 0.115}] 2.5 [expr {$x + 0.115}] 6.645
        sq viali $x 6.5 0.085
    }
    hw m2 10.2 44.5 7.5

    # CMFB sink
    ring psc 7.5 9 17.5 16.3
    mos nmos 9 10 5 1 5
    bar 9.29 16.45 15 1
    foreach x {9.145 11.725 14.305} {
        r m1 [expr {$x - 0.115}] 6.355 [expr {$x + 0.115}] 10
        sq viali $x 9 0.085
        sq viali $x 6.5 0.085
    }
    hw m2 0 46.5 13.5
    foreach x {10.435 13.015 15.595} { via v1 $x 13.5 }
    via li 16.3 15.32
    vw m1 16.3 15.32 17.3
    via v1 16.3 17.3
    hw m2 16.1 167.3 17.3

    # load and second-stage PMOS on one diffusion, sources shared
    r nwell 7.1 18.4 21.9 37
    ring nsc 7.5 18.8 21.5 36.6
    mos pmos 9 20 15 0.5 14
    bar 7.9 12.16 35 1
    bar 12.45 20.95 20 -1
    for {set i 0} {$i <= 14} {incr i 2} {
        set x [expr {9.145 + 0.79 * $i}]
        r m1 [expr {$x - 0.115}] 35 [expr {$x + 0.115}] 39.19
        sq viali $x 36.6 0.085
        stack $x 39 {v1 v2}
    }
    hw m2 9.7 20.95 22
    foreach x {9.935 11.515} { via v1 $x 22 }
    hw m2 12.9 22.2 27.5
    foreach i {5 7 9 11 13} { via v1 [expr {9.145 + 0.79 * $i}] 27.5 }

    # stage-one output and output verticals
    via li 20.75 19.68
    vw m1 20.75 7.3 22.2
    via v1 20.75 7.5
    via v1 20.75 22
    vw m1 22 13.3 27.7
    via v1 22 13.5
    via v1 22 27.5

    # load gate to the common-mode resistors
    via li 8.19 35.32
    vw m1 8.19 35.32 37.4
    via v1 8.19 37.4
    hw m2 8.0 42.65 37.4
    via v1 42.5 37.4
    vw m1 42.5 0 37.4

    # common-mode sense resistor, ten 20 um segments in series
    for {set k 0} {$k < 10} {incr k} {
        res RCM$s$k 0.35 20 [expr {29.0 + 1.4 * $k}] 22
    }
    for {set k 0} {$k < 9} {incr k} {
        set x [expr {29.0 + 1.4 * $k}]
        set y [expr {$k % 2 ? 11.0 : 33.0}]
        r m1 [expr {$x - 0.125}] [expr {$y - 0.2}] [expr {$x + 1.525}] [expr {$y + 0.2}]
    }
    r m1 28.875 7.3 29.125 11
    via v1 29.0 7.5
    r m1 41.475 10.8 42.65 11.2

    # nulling resistor to the Miller capacitors
    res RZ$s 1.41 6 44.3 14.5
    vw m1 44.3 7.3 10.5
    via v1 44.3 7.5
    vw m1 44.3 18.5 20.5
    stack 44.3 20.5 {v1 v2 v3}
    r m4 44.1 20.2 47.3 20.8

    # Miller and common-mode sense capacitors on one m3 bottom plate, OUT
    r m3 45.9 12.8 156.7 35.41
    via v2 46.3 13.5
    for {set k 0} {$k < 4} {incr k} { mim [expr {47 + 23.21 * $k}] 13 22.21 }
    for {set k 0} {$k < 3} {incr k} {
        set x [expr {47 + 23.21 * $k + 22}]
        r m4 $x 23 [expr {$x + 1.5}] 24
    }
    mim 140.84 13 15.66
    r m4 156.2 17.0 158.75 17.6
    stack 158.5 17.3 {v1 v2 v3}

    # common-mode reference capacitor
    r m3 160.8 11.6 172.2 24.2
    mim 161 13 11
    r m4 171.8 18 174.2 18.6
    stack 174 18.3 {v3 v2 v1}

    # CMFB switches: S1T, S1B on P1 and S2B, S2T on P2, the NMOS gates of S1T
    # and S2T taken from the bootstrapped nets
    set tgs [list [list RT$s VCM 1 BT1] [list RB$s VBN 1 P1] [list RB$s CMC 2 P2] [list RT$s OUT$s 2 BO]]
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {161 + 2.8 * $k}]
        set phase [lindex $tgs $k 2]
        mos nmoslvt $x 2.5 0.42 0.15 1
        mos pmos $x 6 0.84 0.15 1
        bar [expr {$x - 0.6}] [expr {$x + 0.615}] 2.5 -1
        bar [expr {$x - 0.6}] [expr {$x + 0.615}] 6.84 1
        set a [expr {$x + 0.145}]
        set b [expr {$x + 0.585}]
        r m1 [expr {$a - 0.115}] 2.92 [expr {$a + 0.115}] 6
        r m1 [expr {$b - 0.115}] 2.92 [expr {$b + 0.115}] 6
        set g [expr {$x - 0.35}]
        via li $g 2.18
        via li $g 7.16
        switch [lindex $tgs $k 3] {
            BT1 { vw m1 $g 2.18 3.0; via v1 $g 3.0 }
            P1  { vw m1 $g 1.6 2.18; via v1 $g 1.6 }
            P2  { via v1 $g 2.1 }
            BO  { vw m1 $g 2.18 3.5; via v1 $g 3.5 }
        }
        if {$phase == 1} {
            vw m1 $g 7.16 7.9
            via v1 $g 7.9
        } else {
            vw m1 $g 7.16 8.5
            via v1 $g 8.5
        }
        via v1 $a [expr {[string match RB* [lindex $tgs $k 0]] ? 4.0 : 5.0}]
    }
    hw m2 163.3 176.15 1.6
    hw m2 165.9 176.95 2.1
    hw m2 160.5 179.35 3.0
    hw m2 168.9 [expr {$s eq "P" ? 180.15 : 180.95}] 3.5
    hw m2 160.5 177.75 7.9
    hw m2 165.9 178.55 8.5
    hw m2 163.78 174.15 4.0
    hw m2 160.98 169.705 5.0

    # switch nodes to the rest
    foreach x {161.585 164.385 167.185} { r m1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] 2.92 }
    r m1 167.07 6.84 167.3 17.3
    via v1 167.185 17.3
    r m1 169.43 6.84 169.66 12.1
    stack 169.545 12.1 {v1 v2}
    r m1 169.87 6.84 170.1 10.5
    via v1 169.985 10.5
    hw m2 156.1 170.15 10.5
    via v2 156.3 10.5
    r m3 156.1 10.3 156.5 12.9
    vw m1 174 4.0 18.3
    via v1 174 4.0

    # switch ties
    foreach layer {psd li} { r $layer 160.2 0.915 171.4 1.085 }
    r psc 160.35 0.915 171.25 1.085
    foreach x {162.5 165.3 168.1} { stack $x 1.0 {li v1 v2} }
    r nwell 159.8 5.4 171.7 9.6
    foreach layer {nsd li} { r $layer 160.2 9.115 171.4 9.285 }
    r nsc 160.35 9.115 171.25 9.285
    stack 160.3 9.2 {li v1}
    hw m2 160.1 181.3 9.2
    stack 181.1 9.2 {v2 v3}

    # supply rail
    r m3 0 38.2 182 40
    stack 181.1 39.1 {v3}

    # inner nets named for probes
    net X1$s m2 30 7.5
    net Z$s m4 45 20.5
    net RT$s m3 166 23
    net RB$s m4 166 22
}

half P
set my -1
half N
set my 1

# ------------------------------------------------------------------------------
# Shared nets, bottom pins and the supply strap
# ------------------------------------------------------------------------------
foreach x {161.585 164.385} { r m1 [expr {$x - 0.115}] -40 [expr {$x + 0.115}] -6.84 }
foreach x {176.0 176.8 177.6 178.4} { vw m1 $x -40 40 }
foreach {x y} {176.0 1.6 176.8 2.1 177.6 7.9 178.4 8.5 179.2 3.0} {
    via v1 $x $y
    via v1 $x -$y
}
via v1 164.385 -3.5
r m4 180.3 -40 181.9 40

# BT1 from the bottom edge, BOP and BON from the top edge
vw m1 179.2 -40 3.0
vw m1 180.0 3.5 40
vw m1 180.8 -3.5 40
via v1 180.0 3.5
via v1 180.8 -3.5

net TAIL m2 12 0
net XCM m1 42.5 25
net CMC m2 100 17.3

# ------------------------------------------------------------------------------
# Ports in the order of the schematic
# ------------------------------------------------------------------------------
# Pin places, in um from the cell's lower-left corner at (0, -40). The halves
# are mirrored about the horizontal axis y = 0, P half above.
#
#   INP  m2 left edge  x 0, y  +5.32       INN  m2 left edge  x 0, y  -5.32
#   OUTP m2 left edge  x 0, y +13.5        OUTN m2 left edge  x 0, y -13.5
#   VCM  m1 bottom     x 161.585           VBN  m1 bottom     x 164.385
#   P1   m1 bottom     x 176.0             P2   m1 bottom     x 176.8
#   P1B  m1 bottom     x 177.6             P2B  m1 bottom     x 178.4
#   BT1  m1 bottom     x 179.2
#   BOP  m1 top        x 180.0             BON  m1 top        x 180.8
#   AVDD m3 rails      y 38.2 to 40 and -40 to -38.2, x 0 to 182
#   AVSS m3 rail       y -0.9 to 0.9, x 1.0 to 182
#
# Every bottom pin is a 0.3 um wide m1 line ending on the edge y = -40, and
# BOP and BON end on the top edge y = 40 in the same way. The clock lines run
# the full height and also end on the top edge.

pin INP  m2 0 5.17 0.4 5.47 1
pin INN  m2 0 -5.47 0.4 -5.17 2
pin OUTP m2 0 13.35 0.4 13.65 3
pin OUTN m2 0 -13.65 0.4 -13.35 4
pin VCM  m1 161.47 -40 161.7 -39.6 5
pin VBN  m1 164.27 -40 164.5 -39.6 6
pin P1   m1 175.85 -40 176.15 -39.6 7
pin P1B  m1 177.45 -40 177.75 -39.6 8
pin P2   m1 176.65 -40 176.95 -39.6 9
pin P2B  m1 178.25 -40 178.55 -39.6 10
pin BT1  m1 179.05 -40 179.35 -39.6 11
pin BOP  m1 179.85 39.6 180.15 40 12
pin BON  m1 180.65 39.6 180.95 40 13
pin AVDD m3 0 38.2 2 40 14
pin AVSS m3 1.0 -0.9 3.0 0.9 15

save ota1
writeall force
quit -noprompt
