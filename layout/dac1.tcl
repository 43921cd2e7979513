# ==============================================================================
# dac1.tcl    layout of the first-integrator DAC and capacitor array
# ==============================================================================
# The array is 10 x 8 units on a 19.0 x 19.3 um pitch, the unit of column k
# and row j centred on (19.0 k, 19.3 j), with dummies in the outer ring. The
# switch banks lie to its left and right, the top-plate switches under it.
# Every port ends on the bottom edge y = -52 as an m3 line, except SUMP and
# SUMN, which are the m4 buses at y -15 and -17.

drc off
if {[file exists dac1.mag]} {file delete dac1.mag}
load dac1
box 0 0 0 0

# ------------------------------------------------------------------------------
# Drawing units
# ------------------------------------------------------------------------------
set my 1
source [file join [file dirname [info script]] units.tcl]

proc via {kind x y} {
    switch $kind {
        v1 { sq via1 $x $y 0.13; r m1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
             r m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}] }
        v2 { sq via2 $x $y 0.14; r m2 [expr {$x-0.2}] [expr {$y-0.14}] [expr {$x+0.2}] [expr {$y+0.14}]
             sq m3 $x $y 0.17 }
        v3 { sq via3 $x $y 0.16; sq m3 $x $y 0.2; sq m4 $x $y 0.2 }
        v4 { sq via4 $x $y 0.59; sq m4 $x $y 0.8; sq m5 $x $y 0.8 }
    }
}

# m2 tracks 0.26 wide, m3 lines 0.34 wide
proc h2 {x1 x2 y} { r m2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}] }
proc v3 {x y1 y2} { r m3 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2 }

proc pin {name layer x1 y1 x2 y2 index} {
    r $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# ------------------------------------------------------------------------------
# Devices from the kit's generators
# ------------------------------------------------------------------------------
# Each kind is: generator, width, origin offset from the diffusion's bottom
# (n) or top (p) edge. Gates are contacted on the side away from the other
# device of the pair, so the drain and source strips run straight through.
set kinds {
    n2   {nfet_01v8_lvt 2    0.845 0 1}
    n4   {nfet_01v8_lvt 4    1.845 0 1}
    n042 {nfet_01v8     0.42 0.055 0 1}
    p4   {pfet_01v8     4    -1.82 1 0}
    p8   {pfet_01v8     8    -3.82 1 0}
    p084 {pfet_01v8     0.84 -0.24 1 0}
}
set cells {}
foreach {kind spec} $kinds {
    lassign $spec device w offset top bottom
    box values -100um -100um -100um -100um
    magic::gencell sky130::sky130_fd_pr__$device gen_$kind w $w l 0.15 nf 1 guard 0 topc $top botc $bottom
    dict set cells $kind [list [instance list celldef gen_$kind] $w $offset]
    select cell gen_$kind
    delete
}

proc place {kind x y} {
    global cells
    lassign [dict get $cells $kind] cell w offset
    box values [format %.3fum $x] [format %.3fum [expr {$y + $offset}]] \
        [format %.3fum $x] [format %.3fum [expr {$y + $offset}]]
    getcell $cell child 0 0
}

# ------------------------------------------------------------------------------
# Transmission-gate rows
# ------------------------------------------------------------------------------
# A row is set by its base level B: the nfet diffusions start at nb, the pfet
# diffusions end at pt, and the gate contacts sit on the levels gn and gp.
# Level i of the row's m2 tracks is B + 0.42 i.
proc row {base wn wp} {
    global B nb pt gn gp
    set B  $base
    set nb [expr {$base - 1.065}]
    set gn [expr {$nb - 0.275}]
    set pt [expr {$nb + $wn + 0.665 + $wp}]
    set gp [expr {$pt + 0.32}]
}
proc lvl {i} { global B; expr {$B + 0.42 * $i} }

# one transmission gate: nfet below, pfet above, both strips joined on m1
proc column {x s kn kp} {
    global cells nb pt
    place $kn $x $nb
    place $kp $x $pt
    set wn [lindex [dict get $cells $kn] 1]
    set wp [lindex [dict get $cells $kp] 1]
    foreach side {-1 1} {
        set xs [expr {$x + $side * $s * 0.22}]
        r m1 [expr {$xs - 0.115}] [expr {$nb + $wn}] [expr {$xs + 0.115}] [expr {$pt - $wp}]
    }
}

# inverter: outputs joined, the outer strips taken to the levels ln and lp
proc inverter {x s ln lp} {
    global cells nb pt
    place n042 $x $nb
    place p084 $x $pt
    set xo [expr {$x - $s * 0.22}]
    set xi [expr {$x + $s * 0.22}]
    r m1 [expr {$xi - 0.115}] [expr {$nb + 0.42}] [expr {$xi + 0.115}] [expr {$pt - 0.84}]
    r m1 [expr {$xo - 0.115}] [expr {$nb + 0.42}] [expr {$xo + 0.115}] [expr {[lvl $ln] + 0.13}]
    r m1 [expr {$xo - 0.115}] [expr {[lvl $lp] - 0.13}] [expr {$xo + 0.115}] [expr {$pt - 0.84}]
    via v1 $xo [lvl $ln]
    via v1 $xo [lvl $lp]
}

# strip tap: via on the outer (-1) or inner (1) strip of a column at level i
proc tap {x s side i} {
    via v1 [expr {$x + $side * $s * 0.22}] [lvl $i]
}

# gate contacts onto the gate tracks
proc gate {x which} {
    global gn gp
    via v1 $x [set $which]
}

# substrate and well ties along the row, from x1 to x2
proc rails {x1 x2 wp} {
    global nb pt
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    set ys [expr {$nb - 1.135}]
    set yw [expr {$pt + 1.1}]
    r psd $x1 [expr {$ys - 0.3}] $x2 [expr {$ys + 0.3}]
    r psc [expr {$x1 + 0.2}] [expr {$ys - 0.085}] [expr {$x2 - 0.2}] [expr {$ys + 0.085}]
    r li  [expr {$x1 + 0.1}] [expr {$ys - 0.13}] [expr {$x2 - 0.1}] [expr {$ys + 0.13}]
    r viali [expr {$x1 + 0.2}] [expr {$ys - 0.085}] [expr {$x2 - 0.2}] [expr {$ys + 0.085}]
    r m1  [expr {$x1 + 0.1}] [expr {$ys - 0.16}] [expr {$x2 - 0.1}] [expr {$ys + 0.16}]
    r nwell $x1 [expr {$pt - $wp - 0.31}] $x2 [expr {$yw + 0.5}]
    r nsd [expr {$x1 + 0.3}] [expr {$yw - 0.3}] [expr {$x2 - 0.3}] [expr {$yw + 0.3}]
    r nsc [expr {$x1 + 0.5}] [expr {$yw - 0.085}] [expr {$x2 - 0.5}] [expr {$yw + 0.085}]
    r li  [expr {$x1 + 0.4}] [expr {$yw - 0.13}] [expr {$x2 - 0.4}] [expr {$yw + 0.13}]
    r viali [expr {$x1 + 0.5}] [expr {$yw - 0.085}] [expr {$x2 - 0.5}] [expr {$yw + 0.085}]
    r m1  [expr {$x1 + 0.4}] [expr {$yw - 0.16}] [expr {$x2 - 0.4}] [expr {$yw + 0.16}]
    return [list $ys $yw]
}

# ------------------------------------------------------------------------------
# Switch slice of one DAC index
# ------------------------------------------------------------------------------
# One slice holds both halves of index k: the code inverters and the four
# transmission gates of each side. s is +1 when the array lies to the right.
# The slice's bank lines run on m3 at fixed offsets from the bank edge xb.
set lines {
    OUTP 0.3  OUTN 0.94  AVSS 5.0  AVDD 5.64  VREFN 7.2  VREFP 8.0  BSN 13.5
    P2D 15.0  P2DB 15.7  INP 17.3  BSP 18.6  P1DB 19.24  INN 19.88
}
proc at {xb s offset} { expr {$xb + $s * $offset} }
proc line {xb s net} { global lines; at $xb $s [dict get $lines $net] }

proc slice {xb s base k} {
    global gn gp
    row $base 2 4

    # columns from the bank edge, p side before n side in each pair:
    # 0 code inverter, 1 2 reference gates on SB, 3 second inverter,
    # 4 5 reference gates on S, 6 7 phase-2d gates, 8 9 sampling gates
    set sel [at $xb $s [expr {1.58 + 0.64 * $k}]]
    foreach {i} {0 3} { set col($i) [at $xb $s [expr {4.3 + 1.7 * $i}]] }
    foreach {i} {1 2 4 5 6 7 8 9} {
        set col($i) [at $xb $s [expr {4.3 + 1.7 * $i}]]
        column $col($i) $s n2 p4
    }
    inverter $col(0) $s 10 11
    inverter $col(3) $s 10 11
    lassign [rails [at $xb $s 3.3] [at $xb $s 20.6] 4] ys yw

    # levels: 0 BN, 1 BP, 2 RN, 3 RP, 4 VREFP, 5 VREFN, 6 INP, 7 INN,
    # 8 S, 9 SB, 10 AVSS, 11 AVDD
    foreach {c side i} {
        0 1 9   1 -1 3  1 1 5   2 -1 2  2 1 4   3 1 8   4 -1 3  4 1 4
        5 -1 2  5 1 5   6 -1 1  6 1 3   7 -1 0  7 1 2   8 -1 6  8 1 1
        9 -1 7  9 1 0
    } { tap $col($c) $s $side $i }
    set xs1 [at $xb $s 6.5]
    set xs2 [at $xb $s 12.0]
    set xsb [at $xb $s 9.4]
    h2 [at $xb $s 15.78] [at $xb $s 20.6] [lvl 0]
    h2 [at $xb $s 14.08] [at $xb $s 20.6] [lvl 1]
    h2 [at $xb $s 7.28]  [at $xb $s 16.62] [lvl 2]
    h2 [at $xb $s 5.58]  [at $xb $s 14.92] [lvl 3]
    h2 [at $xb $s 7.72]  [at $xb $s 11.52] [lvl 4]
    h2 [at $xb $s 6.02]  [at $xb $s 13.22] [lvl 5]
    h2 [at $xb $s 17.1]  [at $xb $s 17.88] [lvl 6]
    h2 [at $xb $s 19.18] [at $xb $s 20.08] [lvl 7]
    h2 [at $xb $s 6.3]   [at $xb $s 12.2]  [lvl 8]
    h2 [at $xb $s 4.32]  [at $xb $s 9.6]   [lvl 9]
    h2 [at $xb $s 3.88]  [at $xb $s 9.38]  [lvl 10]
    h2 [at $xb $s 3.88]  [at $xb $s 9.38]  [lvl 11]

    # gates: SEL, SB, S, P2D, BSP, BSN below and SEL, S, SB, P2DB, P1DB above
    foreach i {0 1 2 3 4 5 6 7 8 9} { gate $col($i) gn; gate $col($i) gp }
    foreach {x1 x2} [list $sel $col(0) $col(1) $xsb $col(4) $col(5) $col(6) $col(7) $col(8) [line $xb $s BSP]] {
        h2 [expr {$x1 - $s * 0.2}] [expr {$x2 + $s * 0.2}] $gn
    }

    # BSN leaves the n-side sampling gate one track below the gate track
    set ybsn [expr {$gn - 0.42}]
    r m2 [expr {$col(9) - 0.13}] $ybsn [expr {$col(9) + 0.13}] $gn
    h2 [expr {$col(9) + $s * 0.13}] [expr {[line $xb $s BSN] - $s * 0.2}] $ybsn
    foreach {x1 x2} [list $sel $col(0) $col(1) $col(2) $xsb $col(5) $col(6) $col(7) $col(8) $col(9)] {
        h2 [expr {$x1 - $s * 0.2}] [expr {$x2 + $s * 0.2}] $gp
    }

    # inverter links and the code input
    via v2 $sel $gn
    via v2 $sel $gp
    v3 $sel -52 [expr {$gp + 0.17}]
    via v2 $xsb $gn
    via v2 $xsb [lvl 9]
    via v2 $xsb $gp
    v3 $xsb [expr {$gn - 0.17}] [expr {$gp + 0.17}]
    via v2 $xs1 [lvl 8]
    via v2 $xs1 $gp
    v3 $xs1 [expr {[lvl 8] - 0.17}] [expr {$gp + 0.17}]
    via v2 $xs2 $gn
    via v2 $xs2 [lvl 8]
    v3 $xs2 [expr {$gn - 0.17}] [expr {[lvl 8] + 0.17}]

    # bank lines
    foreach {net y} [list AVSS [lvl 10] AVDD [lvl 11] VREFN [lvl 5] VREFP [lvl 4] \
                         P2D $gn P2DB $gp INP [lvl 6] BSP $gn P1DB $gp INN [lvl 7] BSN $ybsn] {
        via v2 [line $xb $s $net] $y
    }
    foreach {net y} [list AVSS $ys AVDD $yw] {
        via v1 [line $xb $s $net] $y
        via v2 [line $xb $s $net] $y
    }
}

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------
set px 19.0
set py 19.3
box values -100um -100um -100um -100um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 gen_unit w 15.66 l 15.66
set unit [instance list celldef gen_unit]
select cell gen_unit
delete

# Unit roles on the 8 x 6 active grid (column c, row r): the 16 sampling
# units in the middle 4 x 4, checkered p and n, and the 32 integrating units
# around them, checkered the same way. The pair of index k sits in row
# k mod 4 + 1, at columns 2 and 3 for k < 4 and columns 4 and 5 above.
proc role {c r} {
    set side [expr {($r + $c) % 2 ? "n" : "p"}]
    if {$r >= 1 && $r <= 4 && $c >= 2 && $c <= 5} {
        set k [expr {$r - 1 + ($c >= 4 ? 4 : 0)}]
        return [list sample $side $k]
    }
    return [list integrate $side]
}

for {set k 0} {$k < 10} {incr k} {
    for {set j 0} {$j < 8} {incr j} {
        box values [format %.3fum [expr {$k * $px}]] [format %.3fum [expr {$j * $py}]] \
            [format %.3fum [expr {$k * $px}]] [format %.3fum [expr {$j * $py}]]
        getcell $unit child 0 0
    }
}

# dummy ring, both plates on AVSS
foreach {x1 y1 x2 y2} [list -8.76 -8.03 [expr {9 * $px + 8.76}] 8.03 \
        -8.76 [expr {7 * $py - 8.03}] [expr {9 * $px + 8.76}] [expr {7 * $py + 8.03}] \
        -8.76 -8.03 8.76 [expr {7 * $py + 8.03}] \
        [expr {9 * $px - 8.76}] -8.03 [expr {9 * $px + 8.76}] [expr {7 * $py + 8.03}]] {
    r m3 $x1 $y1 $x2 $y2
    r m4 $x1 $y1 $x2 $y2
}
v3 0 -52 -8.03

# Bottom plates: every active unit drops the same m3 stub into the channel
# below it and meets its track there. Levels from the top: p sampling,
# n sampling, OUTP, OUTN.
set top_net {p,sample TOPP n,sample TOPN p,integrate SUMP n,integrate SUMN}
set top_off {TOPP -5.53 SUMP -2.33 SUMN 0.87 TOPN 4.07}
for {set c 0} {$c < 8} {incr c} {
    for {set r 0} {$r < 6} {incr r} {
        set x [expr {($c + 1) * $px}]
        set y [expr {($r + 1) * $py}]
        lassign [role $c $r] kind side k
        r m3 [expr {$x - 0.2}] [expr {$y - 10.03}] [expr {$x + 0.2}] [expr {$y - 8.03}]
        if {$kind eq "sample"} {
            set level [expr {$side eq "p" ? 8.45 : 8.87}]
            set xb [expr {$k < 4 ? -10.0 : 9 * $px + 10.0}]
            h2 [expr {$x + ($k < 4 ? 0.2 : -0.2)}] $xb [expr {$y - $level}]
        } else {
            set level [expr {$side eq "p" ? 9.29 : 9.71}]
        }
        via v2 $x [expr {$y - $level}]
        via v4 [expr {$x + [dict get $top_off [dict get $top_net $side,$kind]]}] $y
    }
}

# output tracks to the spines on both sides
set xl -30.5
set xr [expr {9 * $px + 30.5}]
for {set j 1} {$j <= 6} {incr j} {
    foreach {net level} {OUTP 9.29 OUTN 9.71} {
        set y [expr {$j * $py - $level}]
        h2 [expr {[line $xl 1 $net] - 0.2}] [expr {[line $xr -1 $net] + 0.2}] $y
        via v2 [line $xl 1 $net] $y
        via v2 [line $xr -1 $net] $y
    }
}

# Top plates: four m5 tracks over every active column, down to the m4 buses.
# The tracks are centred on the top plate, p and n mirrored about its middle.
set bus {TOPP -11.0 TOPN -13.0 SUMP -15.0 SUMN -17.0}
foreach {net y} $bus {
    r m4 11.0 [expr {$y - 0.8}] [expr {8 * $px + 8.0}] [expr {$y + 0.8}]
}
for {set c 1} {$c <= 8} {incr c} {
    foreach {net off} $top_off {
        set x [expr {$c * $px + $off}]
        set y [dict get $bus $net]
        r m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {6 * $py + 7.0}]
        via v4 $x $y
    }
}

# ------------------------------------------------------------------------------
# Switch banks beside the array
# ------------------------------------------------------------------------------
for {set k 0} {$k < 4} {incr k} {
    slice $xl 1 [expr {($k + 2) * $py - 8.87}] $k
    slice $xr -1 [expr {($k + 2) * $py - 8.87}] $k
}
set top [expr {5 * $py - 8.87 + 7.2}]
foreach xb [list $xl $xr] s {1 -1} {
    foreach {net offset} $lines {
        v3 [at $xb $s $offset] -52 [expr {$net in {OUTP OUTN} ? 6 * $py - 9.0 : $top}]
    }
}

# ------------------------------------------------------------------------------
# Top-plate switches under the array
# ------------------------------------------------------------------------------
set cx [expr {4.5 * $px}]
row -32.0 4 8
foreach {dx s} {-4.0 1 -2.0 1 2.0 -1 4.0 -1} {
    column [expr {$cx + $dx}] $s n4 p8
    gate [expr {$cx + $dx}] gn
    gate [expr {$cx + $dx}] gp
}
lassign [rails [expr {$cx - 7.0}] [expr {$cx + 5.2}] 8] ys yw

# levels: 0 VCM, 1 TOPP, 2 TOPN, 3 SUMP, 4 SUMN
foreach {dx i} {-4.22 0 -3.78 1 -2.22 1 -1.78 3 1.78 4 2.22 2 3.78 2 4.22 0} {
    via v1 [expr {$cx + $dx}] [lvl $i]
}
foreach {x1 x2 i} {-5.5 4.42 0 -3.98 -2.02 1 2.02 3.98 2 -1.98 -0.8 3 0.8 1.98 4} {
    h2 [expr {$cx + $x1}] [expr {$cx + $x2}] [lvl $i]
}
foreach {net dx i} {TOPP -3.0 1 TOPN 3.0 2 SUMP -1.0 3 SUMN 1.0 4} {
    set y [dict get $bus $net]
    via v3 [expr {$cx + $dx}] $y
    via v2 [expr {$cx + $dx}] [lvl $i]
    v3 [expr {$cx + $dx}] [expr {[lvl $i] - 0.17}] [expr {$y + 0.2}]
}

# phases and VCM down to the bottom edge
foreach {x1 x2 y} [list -4.84 -3.8 $gn -2.2 2.2 $gn 3.8 4.84 $gn -4.2 -3.44 $gp -2.2 2.8 $gp 3.44 4.2 $gp] {
    h2 [expr {$cx + $x1}] [expr {$cx + $x2}] $y
}
foreach {dx y} [list -5.3 [lvl 0] -4.64 $gn 0.0 $gn 4.64 $gn -3.64 $gp 2.0 $gp 3.64 $gp] {
    via v2 [expr {$cx + $dx}] $y
    v3 [expr {$cx + $dx}] -52 [expr {$y + 0.17}]
}
foreach {dx y} [list -6.0 $ys -6.64 $yw] {
    via v1 [expr {$cx + $dx}] $y
    via v2 [expr {$cx + $dx}] $y
    v3 [expr {$cx + $dx}] -52 [expr {$y + 0.17}]
}

# ------------------------------------------------------------------------------
# Buses joining the two banks
# ------------------------------------------------------------------------------
set joins [list \
    AVSS  [list [line $xl 1 AVSS] 0 [expr {$cx - 6.0}] [line $xr -1 AVSS]] \
    AVDD  [list [line $xl 1 AVDD] [expr {$cx - 6.64}] [line $xr -1 AVDD]] \
    BT1   [list [expr {$cx - 4.64}] [expr {$cx + 4.64}]] \
    P1B   [list [expr {$cx - 3.64}] [expr {$cx + 3.64}]]]
foreach net {OUTP OUTN VREFN VREFP P2D P2DB INP BSP P1DB INN BSN} {
    lappend joins $net [list [line $xl 1 $net] [line $xr -1 $net]]
}
set y -37.0
foreach {net xs} $joins {
    h2 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $y
    foreach x $xs { via v2 $x $y }
    set y [expr {$y - 0.9}]
}

# ------------------------------------------------------------------------------
# Ports in the order of the schematic
# ------------------------------------------------------------------------------
set index 1
proc edge {name x} {
    global index
    pin $name m3 [expr {$x - 0.17}] -52 [expr {$x + 0.17}] -51.6 $index
    incr index
}
edge INP [line $xl 1 INP]
edge INN [line $xl 1 INN]
pin SUMP m4 11.0 -15.8 12.0 -14.2 3
pin SUMN m4 11.0 -17.8 12.0 -16.2 4
set index 5
edge OUTP [line $xl 1 OUTP]
edge OUTN [line $xl 1 OUTN]
edge VCM [expr {$cx - 5.3}]
edge VREFP [line $xl 1 VREFP]
edge VREFN [line $xl 1 VREFN]
for {set k 0} {$k < 8} {incr k} {
    edge SEL$k [at [expr {$k < 4 ? $xl : $xr}] [expr {$k < 4 ? 1 : -1}] [expr {1.58 + 0.64 * ($k % 4)}]]
}
edge BT1  [expr {$cx - 4.64}]
edge P1B  [expr {$cx - 3.64}]
edge BSP  [line $xl 1 BSP]
edge P1DB [line $xl 1 P1DB]
edge BT2  $cx
edge P2B  [expr {$cx + 2.0}]
edge P2D  [line $xl 1 P2D]
edge P2DB [line $xl 1 P2DB]
edge BSN  [line $xl 1 BSN]
edge AVDD [line $xl 1 AVDD]
edge AVSS [line $xl 1 AVSS]

save dac1
writeall force
quit -noprompt
