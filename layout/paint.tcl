# ----------------------------------------------------------------------
# paint.tcl  painting and wiring procedures of the cell scripts
# ----------------------------------------------------------------------

# kit devices, without their own guard rings
proc gen {type args} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args guard 0]
}

# ----------------------------------------------------------------------
# Shapes and vias
# ----------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap v [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                               [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {format %.3f $v}]
    paint $layer
}
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc via1 {x y} {
    square m1 $x $y 0.16
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}
proc via2 {x y} {
    square m2 $x $y 0.2
    square m3 $x $y 0.2
    square via2 $x $y 0.14
}
proc via3 {x y} {
    square m3 $x $y 0.2
    square m4 $x $y 0.2
    square via3 $x $y 0.16
}

# places are diffusion centres, each device offset by its entry in shift
proc place {cell name x y {orient 0}} {
    global shift
    set y [expr {$y - $shift($cell)}]
    box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    getcell $cell $orient child 0 0
    identify $name
}

# ----------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------

# named m2 lines, drawn once every contact on them is known
proc track {name y} {
    global track_y
    set track_y($name) $y
}
proc contact {name x} {
    global track_y span
    via1 $x $track_y($name)
    lappend span($name) $x
}
# m1 from a device edge to a track, with its via
proc drop {name x y {half 0.16}} {
    global track_y
    rect m1 [expr {$x - $half}] $y [expr {$x + $half}] $track_y($name)
    contact $name $x
}

# ----------------------------------------------------------------------
# Taps and labels
# ----------------------------------------------------------------------

# tap line: diffusion, contacts kept off the ends, li and m1
proc tapline {tap x1 y1 x2 y2} {
    foreach {layer w e} [list ${tap}subdiff 0.205 0.205 ${tap}subdiffcont 0.085 -0.3 \
                             locali 0.085 0.085 viali 0.085 -0.3 m1 0.145 0.145] {
        if {$y1 == $y2} {
            rect $layer [expr {$x1 - $e}] [expr {$y1 - $w}] [expr {$x2 + $e}] [expr {$y2 + $w}]
        } else {
            rect $layer [expr {$x1 - $w}] [expr {$y1 - $e}] [expr {$x2 + $w}] [expr {$y2 + $e}]
        }
    }
}
proc ring {tap box} {
    lassign $box x1 y1 x2 y2
    tapline $tap $x1 $y1 $x2 $y1
    tapline $tap $x1 $y2 $x2 $y2
    tapline $tap $x1 $y1 $x1 $y2
    tapline $tap $x2 $y1 $x2 $y2
}

proc pin {name layer x y} {
    square $layer $x $y 0.1
    label $name c $layer
}
