# ==============================================================================
# units.tcl    drawing units shared by the cell scripts
# ==============================================================================
# Every y is mirrored by my, so one procedure draws both halves.
proc r {layer x1 y1 x2 y2} {
    global my
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    set y1 [expr {$my * $y1}]
    set y2 [expr {$my * $y2}]
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc sq {layer x y half} {
    r $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# contacts with their pads, centred on (x, y)
proc via {kind x y} {
    switch $kind {
        li { sq viali $x $y 0.085; sq li $x $y 0.165; sq m1 $x $y 0.145 }
        v1 { sq via1 $x $y 0.13; r m1 [expr {$x-0.16}] [expr {$y-0.19}] [expr {$x+0.16}] [expr {$y+0.19}]
             r m2 [expr {$x-0.16}] [expr {$y-0.19}] [expr {$x+0.16}] [expr {$y+0.19}] }
        v2 { sq via2 $x $y 0.14; sq m2 $x $y 0.23; sq m3 $x $y 0.25 }
        v3 { sq via3 $x $y 0.16; sq m3 $x $y 0.25; sq m4 $x $y 0.25 }
    }
}

proc stack {x y kinds} {
    foreach kind $kinds {via $kind $x $y}
}

# horizontal and vertical wires of width 0.3 (0.4 on m3 and m4)
proc hw {layer x1 x2 y} {
    set h [expr {$layer in {m3 m4} ? 0.2 : 0.15}]
    r $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}
proc vw {layer x y1 y2} {
    set h [expr {$layer in {m3 m4} ? 0.2 : 0.15}]
    r $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# gate contact bar on the side d (1 above, -1 below) of the diffusion edge ye
proc bar {x1 x2 ye d} {
    r poly $x1 [expr {$ye + $d * 0.1}] $x2 [expr {$ye + $d * 0.485}]
    r pc [expr {$x1 + 0.08}] [expr {$ye + $d * 0.235}] [expr {$x2 - 0.08}] [expr {$ye + $d * 0.405}]
    r li $x1 [expr {$ye + $d * 0.235}] $x2 [expr {$ye + $d * 0.405}]
}

# A row of nf fingers on one diffusion from (x, y), w tall, with a contact
# strip on m1 before the first gate and after every gate. Strip i is centred
# on x + 0.145 + i * (l + 0.29); gate i starts at x + 0.29 + i * (l + 0.29).
proc mos {type x y w l nf} {
    set diff [dict get {nmos ndiff nmoslvt ndiff pmos pdiff} $type]
    set cont [dict get {nmos ndc nmoslvt ndc pmos pdc} $type]
    set p [expr {$l + 0.29}]
    r $diff $x $y [expr {$x + $nf * $p + 0.29}] [expr {$y + $w}]
    for {set i 0} {$i < $nf} {incr i} {
        set g [expr {$x + 0.29 + $i * $p}]
        r $type $g $y [expr {$g + $l}] [expr {$y + $w}]
        r poly $g [expr {$y - 0.13}] [expr {$g + $l}] $y
        r poly $g [expr {$y + $w}] [expr {$g + $l}] [expr {$y + $w + 0.13}]
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set c [expr {$x + 0.145 + $i * $p}]
        r $cont [expr {$c - 0.085}] [expr {$y + 0.06}] [expr {$c + 0.085}] [expr {$y + $w - 0.06}]
        r li [expr {$c - 0.085}] [expr {$y - 0.02}] [expr {$c + 0.085}] [expr {$y + $w + 0.02}]
        r viali [expr {$c - 0.085}] [expr {$y + 0.06}] [expr {$c + 0.085}] [expr {$y + $w - 0.06}]
        r m1 [expr {$c - 0.115}] $y [expr {$c + 0.115}] [expr {$y + $w}]
    }
}

# MiM capacitor of side a from (x, y): m4 top plate, m3 bottom plate drawn apart
proc mim {x y a} {
    r mimcap $x $y [expr {$x + $a}] [expr {$y + $a}]
    r mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $a - 0.2}] [expr {$y + $a - 0.2}]
    r m4 [expr {$x + 0.19}] [expr {$y + 0.19}] [expr {$x + $a - 0.19}] [expr {$y + $a - 0.19}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
}

proc net {name layer x y} {
    global my
    box values [format %.3fum $x] [format %.3fum [expr {$my * $y}]] [format %.3fum $x] [format %.3fum [expr {$my * $y}]]
    label $name c $layer
}
