# ==============================================================================
# bootstrap.tcl    layout of the bootstrapped switch gate driver
# ==============================================================================
# The transistors lie left of the 14 x 14 um capacitor, NMOS below and PMOS
# in their own n-well on TOP above, with MPARK in an n-well on AVDD at the top
# left. Every port is an m1 line ending on the bottom edge y = 0.

drc off
if {[file exists bootstrap.mag]} {file delete bootstrap.mag}
load bootstrap
box 0 0 0 0
set my 1

# ------------------------------------------------------------------------------
# Drawing units
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] units.tcl]

# gate bar from x1 to x2 on the side d of the diffusion edge ye, contacted at xc
proc gate {x1 x2 ye d xc} {
    bar $x1 $x2 $ye $d
    set yc [expr {$ye + $d * 0.32}]
    sq viali $xc $yc 0.085
    r m1 [expr {$xc - 0.145}] [expr {$yc - 0.115}] [expr {$xc + 0.145}] [expr {$yc + 0.115}]
}

# contact strip at x extended on m1 from y1 to y2
proc strip {x y1 y2} {
    r m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# ------------------------------------------------------------------------------
# NMOS row
# ------------------------------------------------------------------------------
# MGUARD, MOFF and MBOTTOM on one diffusion, gates AVDD, CKB and CKB
mos nmos 1.25 2.3 1 0.15 3
gate 0.2 1.69 2.3 -1 0.35
gate 1.98 3.4 2.3 -1 3.2

# MSTART
mos nmos 4.3 2.3 0.42 0.15 1
gate 4.59 5.6 2.3 -1 5.4

# MHOLD and the two fingers of MINPUT, top edges level so that one bar takes G
mos nmoslvt 6.2 2.88 0.42 0.15 1
mos nmoslvt 7.3 2.3 1 0.15 2
gate 6.49 8.18 3.3 1 7.115

# substrate tie
foreach layer {psd li} { r $layer 0.2 0.5 8.6 0.67 }
r psc 0.35 0.5 8.45 0.67
sq viali 2.275 0.585 0.085

# ------------------------------------------------------------------------------
# PMOS row
# ------------------------------------------------------------------------------
# MCHARGE and the two fingers of MTOP on one diffusion, gates G, X and X
r nwell 0.9 5.2 6.3 7.9
mos pmos 1.25 5.8 1 0.15 3
gate 0.785 1.69 5.8 -1 0.95
gate 1.98 3.4 5.8 -1 3.2

# MRELEASE
mos pmos 3.75 5.8 0.42 0.15 1
gate 4.04 5.85 5.8 -1 5.7

# well tie and TOP strap
foreach layer {nsd li} { r $layer 1.7 7.215 4.6 7.385 }
r nsc 1.85 7.215 4.45 7.385
r m1 1.7 7.15 4.6 7.45
foreach x {2.3 3.6} { sq viali $x 7.3 0.085 }
foreach {x y} {1.835 6.8 2.715 6.8 4.335 6.22} { strip $x $y 7.3 }

# ------------------------------------------------------------------------------
# Capacitor
# ------------------------------------------------------------------------------
r m3 8.7 0.1 23.8 14.5
mim 9.6 0.3 14

# TOP from the strap up to the top plate
via v1 4.2 7.3
vw m2 4.2 7.3 9.5
stack 4.2 9.5 {v2 v3}
hw m4 3.95 9.9 9.5

# ------------------------------------------------------------------------------
# Internal nets
# ------------------------------------------------------------------------------
# BOT on m2 below the NMOS row, out to the bottom plate
hw m2 2.55 9.25 1.4
foreach {x y} {2.715 2.3 4.445 2.3 6.785 2.88 7.445 2.3 8.325 2.3} {
    strip $x 1.4 $y
    via v1 $x 1.4
}
via v2 9.0 1.4

# G on m2 between the rows
hw m2 0.8 7.27 4.25
r m1 0.8 4.1 1.51 4.4
strip 1.395 3.3 4.4
vw m1 0.95 4.25 5.48
strip 2.275 4.25 5.8
vw m1 5.7 4.25 5.48
vw m1 7.115 3.62 4.25
foreach x {1.2 2.275 3.95 5.7 7.115} { via v1 $x 4.25 }

# X on m2 above G
hw m2 3.74 6.5 4.85
r m1 3.055 5.335 4.01 5.625
strip 3.895 4.85 5.8
strip 4.885 2.72 4.85
strip 6.345 3.3 4.85
foreach x {3.895 4.885 6.345} { via v1 $x 4.85 }

# AVDD to the PMOS source
via v1 0.35 6.3
via v1 1.395 6.3
hw m2 0.2 1.55 6.3

# ------------------------------------------------------------------------------
# MPARK
# ------------------------------------------------------------------------------
# Its well sits 1.7 um above the TOP well, and GUARD and CKB reach it on m2
# lines left of the cell.
r nwell 0.0 9.6 1.8 11.8
mos pmos 0.6 10.4 0.42 0.15 1
gate -1.1 1.04 10.4 -1 -0.9

# well tie and source on AVDD
foreach layer {nsd li} { r $layer 0.2 11.215 1.6 11.385 }
r nsc 0.35 11.215 1.45 11.385
r m1 0.2 11.15 1.6 11.45
foreach x {0.35 1.25} { sq viali $x 11.3 0.085 }
r m1 0.2 10.4 0.86 10.82

# GUARD from the NMOS row to the drain
via v1 1.835 2.8
hw m2 -0.45 1.835 2.8
vw m2 -0.3 2.8 10.61
hw m2 -0.45 1.185 10.61
via v1 1.185 10.61

# CKB from its port to the gate
via v1 3.2 0.9
hw m2 -1.05 3.2 0.9
vw m2 -0.9 0.9 10.08
via v1 -0.9 10.08

# ------------------------------------------------------------------------------
# Ports in the order of the schematic
# ------------------------------------------------------------------------------
vw m1 0.35 0 11.45
strip 2.275 0 2.3
vw m1 3.2 0 1.98
vw m1 3.95 0 4.25
vw m1 5.4 0 1.98
strip 7.885 0 2.3

set index 1
foreach {name x h} {CK 5.4 0.15 CKB 3.2 0.15 IN 7.885 0.115 G 3.95 0.15 AVDD 0.35 0.15 AVSS 2.275 0.115} {
    pin $name m1 [expr {$x - $h}] 0 [expr {$x + $h}] 0.4 $index
    incr index
}

save bootstrap
writeall force
quit -noprompt
