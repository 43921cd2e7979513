# ==============================================================================
# int1.tcl    layout of the first integrator and its bootstraps
# ==============================================================================
# dac1 sits at the origin. ota1 lies to its right and trim, mirrored left to
# right, to its left, both with their axes on y = -16, midway between the
# dac1 summing buses. Every port of int1 is an m3 line ending on the bottom
# edge y = -70.
#
# Four bootstraps lie under the capacitor array, between its m4 buses and its
# joins, and drop onto the joins or the buses of int1. The two for the OTA's
# outputs lie above ota1's right end, next to its clock lines.
#
# BT1 runs on its own m4 line below dac1 in place of an m2 bus, because its
# wiring loads the bootstrap that drives it and on m4 it has no parallel
# neighbour.

drc off
if {[file exists int1.mag]} {file delete int1.mag}

# ------------------------------------------------------------------------------
# Pins of the subcells
# ------------------------------------------------------------------------------
# centres in um, read from the port labels
proc pins {cell names} {
    load $cell
    select top cell
    set found {}
    foreach name $names {
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        dict set found $name [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
    }
    return $found
}
set ota  [pins ota1 {VCM P1 P1B P2 P2B BT1 VBN INP INN OUTP OUTN BOP BON AVDD AVSS}]
set trim [pins trim {VCM BT1 P1B BT2 P2B P1D P1DB P2D P2DB VREFN T2 T4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
                     SUMP SUMN AVDD AVSS}]
set dac  [pins dac1 {INP INN OUTP OUTN VCM VREFP VREFN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
                     BT1 P1B BSP P1DB BT2 P2B P2D P2DB BSN AVDD AVSS}]
set boot [pins bootstrap {CK CKB IN G AVDD AVSS}]

load int1
box 0 0 0 0

# ------------------------------------------------------------------------------
# Drawing units
# ------------------------------------------------------------------------------
set my 1
source [file join [file dirname [info script]] units.tcl]

proc via {kind x y} {
    switch $kind {
        v1 { sq via1 $x $y 0.13; r m1 [expr {$x-0.16}] [expr {$y-0.2}] [expr {$x+0.16}] [expr {$y+0.2}]
             r m2 [expr {$x-0.16}] [expr {$y-0.2}] [expr {$x+0.16}] [expr {$y+0.2}] }
        v2 { sq via2 $x $y 0.14; r m2 [expr {$x-0.2}] [expr {$y-0.14}] [expr {$x+0.2}] [expr {$y+0.14}]
             sq m3 $x $y 0.17 }
        v3 { sq via3 $x $y 0.16; sq m3 $x $y 0.2; sq m4 $x $y 0.2 }
    }
}

proc h {layer x1 x2 y w} { r $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc v {layer x y1 y2 w} { r $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

proc place {cell orient x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell {*}$orient child 0 0
}

# ------------------------------------------------------------------------------
# Subcells
# ------------------------------------------------------------------------------
set axis -16.0
set xo   215.0
set xt   -40.0
set edge -70.0
place dac1 {} 0 0
place ota1 {} $xo $axis
place trim h $xt $axis

# absolute pin centre of a subcell pin
proc at {cell name} {
    global ota trim dac xo xt axis
    switch $cell {
        ota1 { lassign [dict get $ota $name] x y; return [list [expr {$xo + $x}] [expr {$axis + $y}]] }
        trim { lassign [dict get $trim $name] x y; return [list [expr {$xt - $x}] [expr {$axis + $y}]] }
        dac1 { return [dict get $dac $name] }
    }
}

# Bootstraps: lower-left corner and the nets on CK, CKB, IN and G
set under {
      1.0 -35.5  P1D  P1DB  INP   BSP
     27.0 -35.5  P1D  P1DB  INN   BSN
     53.0 -35.5  P1   P1B   VCM   BT1
     93.0 -35.5  P2   P2B   VCM   BT2
}
set above {
    341.0  29.6  P2   P2B   OUTN  BON
    367.0  29.6  P2   P2B   OUTP  BOP
}
foreach {x y ck ckb in g} [concat $under $above] {
    place bootstrap {} $x $y
}

# pin x of each bootstrap pin with its net
proc bootpins {x0 ck ckb in g} {
    global boot
    set found {}
    foreach {pin net} [list CK $ck CKB $ckb IN $in G $g AVDD AVDD AVSS AVSS] {
        lappend found [expr {$x0 + [lindex [dict get $boot $pin] 0]}] $net
    }
    return $found
}

# ------------------------------------------------------------------------------
# Summing nodes
# ------------------------------------------------------------------------------
# The dac1 buses run on m4 at y -15 (SUMP) and -17 (SUMN) from x 11 to 160.
# Each side leaves its bus on m4, turns onto m3 and runs to its pin. With
# ota1 and trim centred between the buses, the p and n routes to each have
# the same length.
foreach {net ybus lane pin} {SUMP -15.0 205.0 INN SUMN -17.0 207.0 INP} {
    lassign [at ota1 $pin] xp yp
    h m4 159.0 [expr {$lane + 0.2}] $ybus 1.6
    via v3 $lane $ybus
    v m3 $lane $ybus [expr {$yp + ($yp > $ybus ? 0.2 : -0.2)}] 0.4
    h m3 [expr {$lane - 0.2}] $xp $yp 0.4
    via v2 $xp $yp
}
foreach {net ybus} {SUMP -15.0 SUMN -17.0} {
    lassign [at trim $net] xp yp
    h m4 12.0 -36.2 $ybus 1.6
    via v3 -36.0 $ybus
    v m3 -36.0 $ybus [expr {$yp + ($yp > $ybus ? 0.2 : -0.2)}] 0.4
    h m3 -35.8 $xp $yp 0.4
    via v2 $xp $yp
}

# outputs from the dac1 spines on its right edge, mirrors of the left ones
foreach net {OUTP OUTN} {
    set spine [expr {171.0 - [lindex [at dac1 $net] 0]}]
    lassign [at ota1 $net] xp yp
    via v2 $spine $yp
    h m2 $spine $xp $yp 0.3
}

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------
# The rails of ota1 (AVDD on top, AVSS on the axis) and of trim run to the
# cells' far ends, where they turn down to the buses.
set xe [expr {$xo + 182.0}]
lassign [at ota1 AVDD] x yd
h m3 [expr {$xe - 1.0}] [expr {$xe + 3.7}] $yd 0.6
v m3 [expr {$xe + 3.5}] $yd $edge 0.4
lassign [at ota1 AVSS] x ys
h m3 [expr {$xe - 1.0}] [expr {$xe + 2.2}] $ys 0.6
v m3 [expr {$xe + 2.0}] $ys $edge 0.4
set xf [expr {$xt - 90.0}]
lassign [at trim AVSS] x ys
h m3 $xf [expr {$xf - 1.2}] $ys 0.6
v m3 [expr {$xf - 1.0}] $ys $edge 0.4
lassign [at trim AVDD] x yd
h m3 $xf [expr {$xf - 2.7}] $yd 0.6
v m3 [expr {$xf - 2.5}] $yd $edge 0.4

# ------------------------------------------------------------------------------
# Bottom pins of the subcells down to the edge
# ------------------------------------------------------------------------------
# dac1 pins are m3 lines already. ota1 and trim pins are m1 and step up to
# m3 just below their cells. BT1 stops on its m4 line.
set ybt1 -57.4
set drops {}
foreach net [dict keys $dac] { if {$net ni {BSP BSN AVDD AVSS}} { lappend drops dac1 $net } }
lappend drops dac1 AVDD dac1 AVSS
foreach net [dict keys $trim] { if {$net ni {SUMP SUMN AVDD AVSS}} { lappend drops trim $net } }
foreach net {VCM P1 P1B P2 P2B BT1 VBN} { lappend drops ota1 $net }

set ends {}
set bt1 {}
foreach {cell net} $drops {
    lassign [at $cell $net] x y
    if {$cell eq "dac1"} {
        set y [expr {$y - 0.2}]
    } else {
        set y [expr {$y - 0.2}]
        v m1 $x $y [expr {$y - 1.0}] 0.3
        set y [expr {$y - 0.8}]
        via v1 $x $y
        via v2 $x $y
    }
    # dac1's BT1 line is 0.66 um from its VCM line, so its via3 sits 0.05 um
    # to the right to keep its pad 0.3 um from VCM.
    if {$net eq "BT1"} {
        v m3 $x $y [expr {$ybt1 - 0.2}] 0.34
        via v3 [expr {$cell eq "dac1" ? $x + 0.05 : $x}] $ybt1
        lappend bt1 $x
        continue
    }
    v m3 $x $y $edge 0.34
    dict lappend ends $net $x
}
dict lappend ends AVDD [expr {$xe + 3.5}] [expr {$xf - 2.5}]
dict lappend ends AVSS [expr {$xe + 2.0}] [expr {$xf - 1.0}]

# ------------------------------------------------------------------------------
# Bootstraps under the capacitor array
# ------------------------------------------------------------------------------
# Each pin steps up to m3 just below its cell and drops onto a dac1 join, or
# runs to the bottom edge and meets an int1 bus there.
set joins {AVSS -37.0 AVDD -37.9 INP -46.0 BSP -46.9 P1DB -47.8 INN -48.7 BSN -49.6}
foreach {x0 y0 ck ckb in g} $under {
    foreach {x net} [bootpins $x0 $ck $ckb $in $g] {
        v m1 $x $y0 [expr {$y0 - 0.6}] 0.3
        via v1 $x [expr {$y0 - 0.4}]
        via v2 $x [expr {$y0 - 0.4}]
        if {[dict exists $joins $net]} {
            set yjoin [dict get $joins $net]
            v m3 $x [expr {$y0 - 0.4}] [expr {$yjoin - 0.17}] 0.34
            via v2 $x $yjoin
        } elseif {$net eq "BT1"} {
            v m3 $x [expr {$y0 - 0.4}] [expr {$ybt1 - 0.2}] 0.34
            via v3 $x $ybt1
            lappend bt1 $x
        } else {
            v m3 $x [expr {$y0 - 0.4}] $edge 0.34
            dict lappend ends $net $x
        }
    }
}

# ------------------------------------------------------------------------------
# Bootstraps above ota1
# ------------------------------------------------------------------------------
# Seven m2 lanes between ota1's top edge and the cells. The outputs come from
# the dac1 spines, P2, P2B, BOP and BON from ota1's lines, which end on its top
# edge, and AVSS up an m2 riser from the rail stub on the axis. AVDD drops onto
# ota1's top rail.
set lanes {OUTN 25.2 OUTP 25.8 AVSS 26.4 P2 27.0 P2B 27.6 BON 28.2 BOP 28.8}
set far {}
foreach net {OUTP OUTN} {
    dict set far $net [expr {171.0 - [lindex [at dac1 $net] 0]}]
}
foreach net {P2 P2B BOP BON} {
    dict set far $net [lindex [at ota1 $net] 0]
}
dict set far AVSS [expr {$xe + 1.2}]
set yrail [lindex [at ota1 AVSS] 1]
set ytop [expr {$axis + 40.0}]
foreach {net x} $far {
    set y [dict get $lanes $net]
    if {$net in {OUTP OUTN}} {
        via v2 $x $y
    } elseif {$net eq "AVSS"} {
        v m2 $x $yrail [expr {$y + 0.15}] 0.3
        via v2 $x $yrail
    } else {
        v m1 $x $ytop $y 0.3
        via v1 $x $y
    }
}
foreach {x0 y0 ck ckb in g} $above {
    foreach {x net} [bootpins $x0 $ck $ckb $in $g] {
        if {$net eq "AVDD"} {
            v m1 $x $y0 [expr {$ytop + 0.3}] 0.3
            via v1 $x [expr {$ytop + 0.5}]
            via v2 $x [expr {$ytop + 0.5}]
            v m3 $x [expr {$ytop - 0.1}] [expr {$ytop + 0.67}] 0.34
            continue
        }
        set y [dict get $lanes $net]
        v m1 $x $y0 [expr {$y - 0.2}] 0.3
        via v1 $x $y
        set xend [dict get $far $net]
        h m2 [expr {min($x, $xend) - 0.15}] [expr {max($x, $xend) + 0.15}] $y 0.3
    }
}

# ------------------------------------------------------------------------------
# Buses for the nets that the subcells share
# ------------------------------------------------------------------------------
set y -58.0
foreach net {VCM P1 P1B P2 P2B P1D P1DB P2D P2DB BT2 VREFN AVDD AVSS} {
    set xs [lsort -real [dict get $ends $net]]
    h m2 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $y 0.26
    foreach x $xs { via v2 $x $y }
    set y [expr {$y - 0.8}]
}

set xs [lsort -real $bt1]
h m4 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $ybt1 0.4

# ------------------------------------------------------------------------------
# Ports in the order of int1.sp
# ------------------------------------------------------------------------------
set index 1
foreach net {INP INN OUTP OUTN VCM VREFP VREFN T2 T4
             SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
             TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
             P1 P1B P1D P1DB P2 P2B P2D P2DB VBN AVDD AVSS} {
    set x [lindex [dict get $ends $net] 0]
    r m3 [expr {$x - 0.17}] $edge [expr {$x + 0.17}] [expr {$edge + 0.4}]
    label $net c m3
    port make $index
    incr index
}

save int1
quit -noprompt
