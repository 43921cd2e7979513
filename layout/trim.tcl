# ==============================================================================
# trim.tcl    layout of the signed 5-bit trim injector
# ==============================================================================

drc off
if {[file exists trim.mag]} {file delete trim.mag}
load trim
box 0 0 0 0
set my 1

# ------------------------------------------------------------------------------
# Drawing units
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] units.tcl]

# ------------------------------------------------------------------------------
# Bit inverters on the axis
# ------------------------------------------------------------------------------
# Bit k's column starts at x = 8.5 + 15 k. MI makes BB from TRIM and MJ makes B
# from BB. Their gates run straight through both diffusions.
proc inverter {x} {
    mos nmos $x -2.2 0.42 0.15 1
    mos pmos $x 1.5 0.84 0.15 1
    r poly [expr {$x + 0.29}] -1.78 [expr {$x + 0.44}] 1.5
    r poly [expr {$x - 0.28}] -0.25 [expr {$x + 0.44}] 0.25
    r pc [expr {$x - 0.2}] -0.085 [expr {$x + 0.36}] 0.085
    r li [expr {$x - 0.28}] -0.085 [expr {$x + 0.44}] 0.085
    via li [expr {$x + 0.08}] 0
    set s [expr {$x + 0.145}]
    r m1 [expr {$s - 0.115}] -3.3 [expr {$s + 0.115}] -2.2
    stack $s -3.3 {li v1 v2}
    r m1 [expr {$s - 0.115}] 2.34 [expr {$s + 0.115}] 3.3
    stack $s 3.3 {li v1 v2}
    r m1 [expr {$x + 0.47}] -2.2 [expr {$x + 0.7}] 2.34
}

foreach layer {psd li} { r $layer 0.9 -3.385 83.9 -3.215 }
r psc 1.05 -3.385 83.75 -3.215
r nwell 0 0.9 90 3.8
foreach layer {nsd li} { r $layer 0.9 3.215 83.9 3.385 }
r nsc 1.05 3.215 83.75 3.385
r m3 0 -3.7 90 -2.9
r m3 0 2.9 90 3.7

for {set k 0} {$k < 5} {incr k} {
    set cx [expr {8.5 + 15 * $k}]
    inverter [expr {$cx + 3.0}]
    inverter [expr {$cx + 6.0}]
    r m1 [expr {$cx + 0.5}] -0.15 [expr {$cx + 3.08}] 0.15
    r m1 [expr {$cx + 3.585}] -0.15 [expr {$cx + 6.08}] 0.15
    via v1 [expr {$cx + 6.585}] 0.9
    hw m2 [expr {$cx + 6.425}] [expr {$cx + 9.26}] 0.9
    via v1 [expr {$cx + 9.1}] 0.9
    via v1 [expr {$cx + 3.585}] -0.9
    hw m2 [expr {$cx + 3.425}] [expr {$cx + 12.16}] -0.9
    via v1 [expr {$cx + 12.0}] -0.9
    vw m1 [expr {$cx + 0.5}] -31.5 0.15
    vw m1 [expr {$cx + 9.1}] -10.66 10.66
    vw m1 [expr {$cx + 12.0}] -11.3 11.3
    vw m1 [expr {$cx + 13.6}] -4.65 4.65
    stack [expr {$cx + 13.6}] -3.3 {v1 v2}
    vw m1 [expr {$cx + 14.2}] -9.05 9.05
    stack [expr {$cx + 14.2}] 3.3 {v1 v2}
}

# ------------------------------------------------------------------------------
# One half of the injector
# ------------------------------------------------------------------------------
# transmission gate from (x, 7): n below, p above, gate contacts to the left
proc tgate {x wn wp} {
    mos nmoslvt $x 7 $wn 0.15 1
    mos pmos $x 9.5 $wp 0.15 1
    bar [expr {$x - 0.6}] [expr {$x + 0.615}] 7 -1
    bar [expr {$x - 0.6}] [expr {$x + 0.615}] [expr {9.5 + $wp}] 1
    via li [expr {$x - 0.35}] 6.68
    via li [expr {$x - 0.35}] [expr {9.82 + $wp}]
    foreach s {0.145 0.585} {
        r m1 [expr {$x + $s - 0.115}] [expr {7 + $wn}] [expr {$x + $s + 0.115}] 9.5
    }
}

proc half {s} {
    global my
    set hi [expr {$s eq "P" ? {T4 VREFN} : {VREFN T4}}]

    # ties of the switch rows
    foreach layer {psd li} { r $layer 0.9 4.415 83.9 4.585 }
    r psc 1.05 4.415 83.75 4.585
    r nwell 0 8.6 90 13.0
    foreach layer {nsd li} { r $layer 0.9 8.815 83.9 8.985 }
    r nsc 1.05 8.815 83.75 8.985
    for {set k 0} {$k < 5} {incr k} {
        set cx [expr {8.5 + 15 * $k}]
        sq viali [expr {$cx + 13.6}] 4.5 0.085
        sq viali [expr {$cx + 14.2}] 8.9 0.085
    }

    # top-plate switches: TOP to VCM in phase 1, TOP to SUM in phase 2
    tgate 2.0 0.84 1.68
    tgate 4.8 0.84 1.68
    foreach {g x} {1.65 0.5 4.45 6.3} { via v1 $g 6.68; hw m2 [expr {min($g, $x) - 0.16}] [expr {max($g, $x) + 0.16}] 6.68; via v1 $x 6.68 }
    foreach {g x} {1.65 3.5 4.45 7.2} { via v1 $g 11.5; hw m2 [expr {min($g, $x) - 0.16}] [expr {max($g, $x) + 0.16}] 11.5; via v1 $x 11.5 }
    r m1 2.47 0 2.7 7
    via v1 5.385 8.2
    hw m2 0 5.545 8.2
    r m1 2.03 11.18 2.26 14.0
    r m1 4.83 11.18 5.06 30.5
    via v1 2.145 14.0
    via v1 4.945 14.0
    hw m2 1.985 5.105 14.0
    stack 4.945 30.5 {v1 v2 v3}
    hw m4 4.745 77.7 30.5

    # bit slices: TG_R (U to T2), TG_S (U to R), TG_H (R to T4 or VREFN), TG_L (R to T2)
    for {set k 0} {$k < 5} {incr k} {
        set cx [expr {8.5 + 15 * $k}]
        for {set j 0} {$j < 4} {incr j} { tgate [expr {$cx + 2.0 + 2.8 * $j}] 0.42 0.84 }

        # gates
        via v1 [expr {$cx + 1.65}] 6.68
        vw m1 [expr {$cx + 1.65}] 5.4 6.68
        via v1 [expr {$cx + 1.65}] 5.4
        via v1 [expr {$cx + 4.45}] 6.68
        via v1 [expr {$cx + 4.45}] 6.0
        vw m1 [expr {$cx + 4.45}] 6.0 6.68
        foreach {g x} {7.25 9.1 10.05 12.0} {
            via v1 [expr {$cx + $g}] 6.68
            hw m2 [expr {$cx + $g - 0.16}] [expr {$cx + $x + 0.16}] 6.68
            via v1 [expr {$cx + $x}] 6.68
        }
        foreach {g y} {1.65 11.9 4.45 12.5 7.25 11.3} {
            vw m1 [expr {$cx + $g}] 10.66 $y
            via v1 [expr {$cx + $g}] $y
        }
        hw m2 [expr {$cx + 7.09}] [expr {$cx + 12.16}] 11.3
        via v1 [expr {$cx + 12.0}] 11.3
        via v1 [expr {$cx + 10.05}] 10.66
        hw m2 [expr {$cx + 8.94}] [expr {$cx + 10.21}] 10.66
        via v1 [expr {$cx + 9.1}] 10.66

        # R between the rows
        foreach x {5.385 7.745 10.545} { via v1 [expr {$cx + $x}] 8.2 }
        hw m2 [expr {$cx + 5.225}] [expr {$cx + 10.705}] 8.2

        # T2, T4 or VREFN, and U up to the capacitor
        foreach {x y} {2.585 13.3 10.985 13.3} {
            r m1 [expr {$cx + $x - 0.115}] 10.34 [expr {$cx + $x + 0.115}] $y
            via v1 [expr {$cx + $x}] $y
        }
        set y [expr {$k < 4 ? 13.9 : 14.5}]
        r m1 [expr {$cx + 8.07}] 10.34 [expr {$cx + 8.3}] $y
        via v1 [expr {$cx + 8.185}] $y
        foreach x {2.145 4.945} {
            r m1 [expr {$cx + $x - 0.115}] 10.34 [expr {$cx + $x + 0.115}] 14.5
            via v1 [expr {$cx + $x}] 14.5
        }
        hw m2 [expr {$cx + 1.985}] [expr {$cx + 7.73}] 14.5
        via v2 [expr {$cx + 7.5}] 14.5

        # binary capacitor above its slice
        set a [lindex {3.31 4.75 6.78 9.65 13.71} $k]
        set x [expr {$cx + 7.5 - $a / 2.0}]
        r m3 [expr {$x - 0.2}] 14.3 [expr {$x + $a + 0.2}] [expr {15.9 + $a}]
        mim $x 15.7 $a
        r m4 [expr {$cx + 7.3}] [expr {15.5 + $a}] [expr {$cx + 7.7}] 30.7
    }
    hw m2 76.5 [expr {[lindex $hi 1] eq "T4" ? 88.66 : 89.46}] 14.5

    # buses to the pin lines on the right
    foreach {y x} {5.4 85.3 6.0 84.5 11.9 86.9 12.5 86.1 13.3 87.7} {
        hw m2 9.0 [expr {$x + 0.16}] $y
        via v1 $x $y
    }
    set t [expr {[lindex $hi 0] eq "T4" ? 88.5 : 89.3}]
    hw m2 9.0 [expr {$t + 0.16}] 13.9
    via v1 $t 13.9
    via v1 [expr {[lindex $hi 1] eq "T4" ? 88.5 : 89.3}] 14.5

    net TOP$s m4 40 30.5
}

half P
set my -1
half N
set my 1

# ------------------------------------------------------------------------------
# Pin lines
# ------------------------------------------------------------------------------
foreach x {0.5 3.5 6.3 7.2} { vw m1 $x -31.5 31.5 }
r m1 2.47 -31.5 2.7 -7
foreach x {84.5 85.3 86.1 86.9 87.7 88.5 89.3} { vw m1 $x -31.5 14.69 }

# ------------------------------------------------------------------------------
# Ports in the order of the schematic
# ------------------------------------------------------------------------------
# Pin places, in um from the cell's lower-left corner at (0, -31.5). The halves
# are mirrored about the horizontal axis y = 0, P half above.
#
#   SUMP  m2 left edge  x 0, y +8.2        SUMN  m2 left edge  x 0, y -8.2
#   BT1   m1 bottom     x 0.5              P1B   m1 bottom     x 3.5
#   VCM   m1 bottom     x 2.585            BT2   m1 bottom     x 6.3
#   P2B   m1 bottom     x 7.2              TRIMk m1 bottom     x 9.0 + 15 k
#   P1D   m1 bottom     x 84.5             P2D   m1 bottom     x 85.3
#   P1DB  m1 bottom     x 86.1             P2DB  m1 bottom     x 86.9
#   T2    m1 bottom     x 87.7             T4    m1 bottom     x 88.5
#   VREFN m1 bottom     x 89.3
#   AVDD  m3 rail       y 2.9 to 3.7, x 0 to 90
#   AVSS  m3 rail       y -3.7 to -2.9, x 0 to 90
#
# Every bottom pin is a 0.3 um wide m1 line ending on the edge y = -31.5.
# BT1, P1B, BT2 and P2B run the full height and also end on the top edge y = 31.5.

pin SUMP m2 0 8.05 0.4 8.35 1
pin SUMN m2 0 -8.35 0.4 -8.05 2
pin VCM  m1 2.47 -31.5 2.7 -31.1 3
set index 4
foreach {name x} {VREFN 89.3 T2 87.7 T4 88.5 TRIM0 9.0 TRIM1 24.0 TRIM2 39.0 TRIM3 54.0 TRIM4 69.0 \
                  BT1 0.5 P1B 3.5 P1D 84.5 P1DB 86.1 BT2 6.3 P2B 7.2 P2D 85.3 P2DB 86.9} {
    pin $name m1 [expr {$x - 0.15}] -31.5 [expr {$x + 0.15}] -31.1 $index
    incr index
}
pin AVDD m3 0 2.9 2 3.7 $index
pin AVSS m3 0 -3.7 2 -2.9 [incr index]

save trim
writeall force
quit -noprompt
