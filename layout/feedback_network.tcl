# ----------------------------------------------------------------------
# feedback_network.tcl  gain-of-10 resistor divider
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] paint.tcl]

# kit device
load feedback_network
set unit [gen res_high_po_2p85 l 174]
units microns
drc off

# ----------------------------------------------------------------------
# Sizes and places, um
# ----------------------------------------------------------------------

set pitch  3.5                                  ;# unit pitch
set head   88.0                                 ;# contact head centre from the unit's middle
set hx     1.405                                ;# head half width, m1
set hy     1.0225                               ;# head half height, m1
set count  12                                   ;# units, dummies included
set ring   [list -3.4 -91.0 [expr {($count - 1)*$pitch + 3.4}] 91.0]
set y_jump 92.6                                 ;# r4 track above the ring, m2

# ----------------------------------------------------------------------
# Unit order
# ----------------------------------------------------------------------

# R9 (fb to ref) sits in the middle of the nine series units, and the
# chain runs from sense next to R9 out to the left end, jumps to the
# right end and comes back, so its fb end lands beside R9. D is a dummy
# on vss.
set order {D R3 R2 R1 R0 R9 R8 R7 R6 R5 R4 D}

# nets at the top and bottom heads
array set ends {
    D  {vss vss}    R0 {sense r1}  R1 {r2 r1}  R2 {r2 r3}  R3 {r4 r3}
    R4 {r4 r5}      R5 {r6 r5}     R6 {r6 r7}  R7 {r8 r7}  R8 {r8 fb}
    R9 {ref fb}
}

# ----------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------

set i 0
foreach name $order {
    set x [expr {$i*$pitch}]
    box values [format %.3f $x] 0 [format %.3f $x] 0
    getcell $unit child 0 0
    identify R${name}_$i
    foreach net $ends($name) y [list $head [expr {-$head}]] {
        lappend heads($net) [list $x $y]
    }
    incr i
}

# ----------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------

# neighbouring heads of one net joined in m1 across the gap
foreach net {r1 r2 r3 r5 r6 r7 r8 fb} {
    lassign [lsort -real -index 0 $heads($net)] first second
    lassign $first x1 y
    lassign $second x2
    rect m1 [expr {$x1 - $hx}] [expr {$y - $hy}] [expr {$x2 + $hx}] [expr {$y + $hy}]
}

# r4 from the left end to the right end, over the ring in m2
lassign $heads(r4) left right
foreach end [list $left $right] {
    lassign $end x y
    via1 $x $y
    rect m2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y_jump + 0.2}]
}
rect m2 [expr {[lindex $left 0] - 0.2}] [expr {$y_jump - 0.2}] [expr {[lindex $right 0] + 0.2}] [expr {$y_jump + 0.2}]

# dummies straight out to the ring
foreach end $heads(vss) {
    lassign $end x y
    set xr [lindex $ring [expr {$x < 0.5*[lindex $ring 2] ? 0 : 2}]]
    rect m1 $xr [expr {$y - $hy}] $x [expr {$y + $hy}]
}

ring p $ring

# ----------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------

proc middle {ends} {
    set xs [lmap end $ends {lindex $end 0}]
    return [list [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs])/2}] [lindex $ends 0 1]]
}
# ports in the schematic's order
set pins [list \
    sense [list m1 {*}[middle $heads(sense)]] \
    fb    [list m1 {*}[middle $heads(fb)]] \
    ref   [list m1 {*}[middle $heads(ref)]] \
    vss   [list m1 [expr {0.5*[lindex $ring 2]}] [lindex $ring 1]]]
set index 0
foreach {name spot} $pins {
    pin $name {*}$spot
    port make [incr index]
}
foreach net {r1 r2 r3 r4 r5 r6 r7 r8} {
    pin $net m1 {*}[lindex $heads($net) 0]
}

select top cell
puts "feedback_network: [box width] x [box height] um"
gds write feedback_network
quit -noprompt
