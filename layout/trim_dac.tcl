# ----------------------------------------------------------------------
# trim_dac.tcl  layout of the 6-bit trim DAC from the kit's devices
# ----------------------------------------------------------------------
#
# 63 unit sources in a 7 x 9 common-centroid core inside a ring of dummy
# units, with the steering pairs and bit inverters to its right. Magic runs
# it in build/layout (see the Makefile) and it writes trim_dac.gds there.
# Sizes are in um; a device's origin is its centre.

# kit devices, made before the units change to um
proc gen {type args} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args guard 0]
}
load trim_dac
set unit [gen pfet_01v8 w 1 l 8 topc 0 botc 1]
set sw   [gen pfet_01v8 w 1 l 0.5]
set invp [gen pfet_01v8 w 0.84 l 0.15 topc 0 botc 1]
set invn [gen nfet_01v8 w 0.42 l 0.15 topc 0 botc 1]
units microns
drc off

# pitches and places
set px  9.0                  ;# unit column pitch
set py  4.3                  ;# unit row pitch
set gap 1.0                  ;# extra room for an n-tap line after rows 2 and 7
set tp  0.45                 ;# track pitch above a row: vdd, then bits 0 to 5
set bp  1.0                  ;# bus pitch
set sdx 4.145                ;# a unit's source (-) and drain (+) contact columns
set sdt 0.68                 ;# their top
set gy  -0.64                ;# a unit's gate contact row
set swx 0.395                ;# a steering device's contact columns
set gp  0.82                 ;# gate contact rows of the slice devices
set nx  9                    ;# unit places with dummies
set ny  11
proc rowy {j} {
    global py gap
    return [expr {$j*$py + $gap*(($j > 2) + ($j > 7))}]
}
set rx1 -5.5                                  ;# n-tap ring, left side
set rxi [expr {($nx - 1)*$px + 5.5}]          ;# n-tap line right of the array
set ry1 -2.0
set ry2 [expr {[rowy [expr {$ny - 1}]] + 2.0}]
set bx0 [expr {$rxi + 1.5}]                   ;# first bus
set xma [expr {$bx0 + 7*$bp + 1.3}]           ;# steering pair
set xmb [expr {$xma + 1.4}]
set xmj [expr {$xmb + 2.6}]                   ;# inverter pfet
set rx2 [expr {$xmj + 1.3}]                   ;# n-tap ring, right side
set xmi [expr {$rx2 + 3.3}]                   ;# inverter nfet
set px1 [expr {$xmi - 1.3}]                   ;# p-tap ring
set px2 [expr {$xmi + 1.3}]

# bit of each core unit, a row a string; symmetric about the centre in
# x and in y, so every bit's centroid is the array's; the LSB is the centre
set bits {5452545 4554554 5353535 5541455 4320234 5541455 5353535 4554554 5452545}

# m3 buses right of the array
set bus(vbt) $bx0
for {set b 0} {$b < 6} {incr b} { set bus($b) [expr {$bx0 + ($b + 1)*$bp}] }
set bus(trim_a) [expr {$bx0 + 7*$bp}]
set bus(trim_b) [expr {$xmb + 1.3}]

# drawing
proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3f $v}]
    paint $layer
}
# rectangle round a level or upright centre line, w to each side, e past the ends
proc line {layer x1 y1 x2 y2 w e} {
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $e}] [expr {$y1 - $w}] [expr {max($x1, $x2) + $e}] [expr {$y1 + $w}]
    } else {
        rect $layer [expr {$x1 - $w}] [expr {min($y1, $y2) - $e}] [expr {$x1 + $w}] [expr {max($y1, $y2) + $e}]
    }
}
proc hwire {y x1 x2} { line m2 $x1 $y $x2 $y 0.13 0.13 }
# via with its two metals stretched along x, for the end enclosures
proc via {cut x y} {
    lassign [dict get {via1 {0.13 m1 m2 0.16 0.13} via2 {0.14 m2 m3 0.185 0.165}} $cut] h lo hi l w
    line $lo $x $y $x $y $w $l
    line $hi $x $y $x $y $w $l
    line $cut $x $y $x $y $h $h
}
proc place {cell name x y} {
    box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    getcell $cell child 0 0
    identify $name
}
# m2 track at y from x to a bus
proc tobus {net y x} {
    global bus taps
    hwire $y $x $bus($net)
    via via2 $bus($net) $y
    lappend taps($net) $y
}
# tap line: diffusion, contacts kept off the ends, li and m1
proc tapline {tap x1 y1 x2 y2} {
    foreach {layer w e} [list ${tap}subdiff 0.205 0.205 ${tap}subdiffcont 0.085 -0.3 \
                             locali 0.085 0.085 viali 0.085 -0.3 m1 0.145 0.145] {
        line $layer $x1 $y1 $x2 $y2 $w $e
    }
}
proc ring {tap x1 y1 x2 y2} {
    tapline $tap $x1 $y1 $x2 $y1
    tapline $tap $x1 $y2 $x2 $y2
    tapline $tap $x1 $y1 $x1 $y2
    tapline $tap $x2 $y1 $x2 $y2
}

# unit array; a unit has its source left, drain right, gate contact below
for {set j 0} {$j < $ny} {incr j} {
    set y [rowy $j]
    array unset first
    for {set i 0} {$i < $nx} {incr i} {
        set x [expr {$i*$px}]
        set core [expr {$i > 0 && $i < $nx - 1 && $j > 0 && $j < $ny - 1}]
        if {!$core} {
            place $unit MD_${i}_$j $x $y
            rect m1 [expr {$x - $sdx - 0.115}] [expr {$y + $gy - 0.115}] [expr {$x + $sdx + 0.115}] [expr {$y + $sdt}]
            via via1 [expr {$x - $sdx}] [expr {$y + $tp}]         ;# dummy: all on vdd
            continue
        }
        set b [string index [lindex $bits [expr {$j - 1}]] [expr {$i - 1}]]
        place $unit MU${b}_${i}_$j $x $y
        set yt [expr {$y + ($b + 2)*$tp}]
        via via1 [expr {$x - $sdx}] [expr {$y + $tp}]             ;# source to vdd
        line m1 [expr {$x + $sdx}] [expr {$y + $sdt}] [expr {$x + $sdx}] [expr {$yt + 0.13}] 0.115 0
        via via1 [expr {$x + $sdx}] $yt                           ;# drain to its bit
        via via1 $x [expr {$y + $gy}]                             ;# gate to vbt
        if {![info exists first($b)]} { set first($b) [expr {$x + $sdx}] }
    }
    hwire [expr {$y + $tp}] $rx1 $rxi                             ;# vdd track
    via via1 $rx1 [expr {$y + $tp}]
    via via1 $rxi [expr {$y + $tp}]
    foreach b [array names first] { tobus $b [expr {$y + ($b + 2)*$tp}] $first($b) }
    if {$j > 0 && $j < $ny - 1} { tobus vbt [expr {$y + $gy}] $px }
}

# steering slices, a row apart, their unit{b} wires between the row tracks
set xend [expr {$px2 + 1.0}]
for {set b 0} {$b < 6} {incr b} {
    set y [expr {[rowy [expr {$b + 2}]] + 3.85}]
    place $sw   MA$b $xma $y
    place $sw   MB$b $xmb $y
    place $invp MJ$b $xmj [expr {$y - 0.26}]                     ;# gate contacts on y - gp
    place $invn MI$b $xmi [expr {$y - 0.49}]
    # unit{b} to the sources of MA and MB, their drains to trim_a and trim_b
    rect m1 [expr {$xma + 0.28}] [expr {$y - 0.5}] [expr {$xmb - 0.28}] [expr {$y + 0.5}]
    via via1 [expr {$xma + 0.7}] [expr {$y + 0.25}]
    tobus $b [expr {$y + 0.25}] [expr {$xma + 0.7}]
    via via1 [expr {$xma - $swx}] [expr {$y - 0.25}]
    tobus trim_a [expr {$y - 0.25}] [expr {$xma - $swx}]
    via via1 [expr {$xmb + $swx}] $y
    tobus trim_b $y [expr {$xmb + $swx}]
    # trim{b}: gates of MA, MJ and MI, out to the right edge
    foreach x [list $xma $xmj $xmi] { via via1 $x [expr {$y - $gp}] }
    hwire [expr {$y - $gp}] $xma $xend
    # trimb{b}: drains of MJ and MI to the gate of MB
    rect m1 [expr {$xmj - 0.335}] [expr {$y + 0.34}] [expr {$xmj - 0.105}] [expr {$y + 0.95}]
    rect m1 [expr {$xmi - 0.335}] [expr {$y - 0.125}] [expr {$xmi - 0.105}] [expr {$y + 0.95}]
    foreach x [list $xmb [expr {$xmj - 0.22}] [expr {$xmi - 0.22}]] { via via1 $x [expr {$y + $gp}] }
    hwire [expr {$y + $gp}] $xmb [expr {$xmi - 0.22}]
    # inverter sources to the rings
    rect m1 [expr {$xmj + 0.105}] [expr {$y - 0.3}] $rx2 [expr {$y + 0.2}]
    rect m1 [expr {$xmi + 0.105}] [expr {$y - 0.5}] $px2 [expr {$y - 0.17}]
    set pin(trim$b) [list m2 [expr {$xend - 0.4}] [expr {$y - $gp - 0.13}] [expr {$xend + 0.13}] [expr {$y - $gp + 0.13}]]
}
set sy1 [expr {[rowy 2] + 3.85}]
set sy2 [expr {[rowy 7] + 3.85}]

# buses; vbt runs up to the top side, trim_a and trim_b down to the bottom
lappend taps(vbt) $ry2
lappend taps(trim_a) $ry1
lappend taps(trim_b) $ry1
foreach net [array names taps] {
    set ys [lsort -real $taps($net)]
    line m3 $bus($net) [lindex $ys 0] $bus($net) [lindex $ys end] 0.25 0.25
}

# wells and taps; tap lines right of the array and between rows 2, 3 and 7, 8
rect nwell [expr {$rx1 - 0.5}] [expr {$ry1 - 0.5}] [expr {$rx2 + 0.5}] [expr {$ry2 + 0.5}]
ring n $rx1 $ry1 $rx2 $ry2
tapline n $rxi $ry1 $rxi $ry2
foreach j {2 7} {
    set y [expr {([rowy $j] + 7*$tp + [rowy [expr {$j + 1}]] + $gy)/2}]
    tapline n $rx1 $y $rxi $y
}
ring p $px1 [expr {$sy1 - 1.6}] $px2 [expr {$sy2 + 1.6}]

# ports, in the schematic's order
set ym [expr {($ry1 + $ry2)/2}]
set pin(vdd)    [list m1 [expr {$rx1 - 0.145}] [expr {$ym - 0.5}] [expr {$rx1 + 0.145}] [expr {$ym + 0.5}]]
set pin(vss)    [list m1 [expr {$px2 - 0.145}] [expr {$ym - 0.5}] [expr {$px2 + 0.145}] [expr {$ym + 0.5}]]
set pin(vbt)    [list m3 [expr {$bus(vbt) - 0.25}] [expr {$ry2 - 0.5}] [expr {$bus(vbt) + 0.25}] [expr {$ry2 + 0.25}]]
set pin(trim_a) [list m3 [expr {$bus(trim_a) - 0.25}] [expr {$ry1 - 0.25}] [expr {$bus(trim_a) + 0.25}] [expr {$ry1 + 0.5}]]
set pin(trim_b) [list m3 [expr {$bus(trim_b) - 0.25}] [expr {$ry1 - 0.25}] [expr {$bus(trim_b) + 0.25}] [expr {$ry1 + 0.5}]]
set index 0
foreach name {vdd vss vbt trim0 trim1 trim2 trim3 trim4 trim5 trim_a trim_b} {
    lassign $pin($name) layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr index]
}

select top cell
puts "trim_dac: [box width] x [box height] um"
gds write trim_dac
quit -noprompt
