# ----------------------------------------------------------------------
# bias_mirror.tcl  bench current mirrors and the bias diodes
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] paint.tcl]

# kit devices
load bias_mirror
set wide   [gen nfet_01v8 w 8 l 8 topc 1 botc 0]
set narrow [gen nfet_01v8 w 1.8 l 8 topc 1 botc 0]
set diode  [gen pfet_01v8 w 20 l 4 topc 0 botc 1]
set unit   [gen pfet_01v8 w 1 l 8 topc 0 botc 1]
units microns
drc off

# ----------------------------------------------------------------------
# Sizes and places, um
# ----------------------------------------------------------------------

set tw    0.4                                   ;# m2 track width
set tp    0.8                                   ;# track pitch
set tg    0.7                                   ;# diffusion edge to first track
set cp    9.0                                   ;# NMOS and vbt unit pitch
set up    2.4                                   ;# vbt unit row pitch
set dp    5.0                                   ;# vbp diode pitch
set nx    10                                    ;# vbt unit columns with the dummy ends
set ny    8                                     ;# vbt unit rows

# generated devices: diffusion half-height, gate contact edge, S/D column
lassign {4.0  4.39   4.145} wh wg sd            ;# 8/8 nfet
lassign {0.9  1.29}         nh ng               ;# 1.8/8 nfet
lassign {10.0 10.435 2.145} dh dg dsd           ;# vbp diode
lassign {0.5  0.82}         uh ug               ;# vbt unit, ug its gate contact's centre
set sdw   0.115                                 ;# half width of an S/D strip

# A device with a gate contact at one end only is centred on its outline,
# so its diffusion sits off the origin by these amounts. Places below are
# diffusion centres.
array set shift [list $wide -0.155 $narrow -0.155 $diode 0.18 $unit 0.18]

set x_bus    [expr {($nx - 1)*$cp + 5.5}]       ;# vbt bus, m3
set x_diode  [expr {$x_bus + 4.0}]              ;# first place of the vbp row
set x_vbp    [expr {$x_diode + $dp + 1.0}]      ;# vbp riser, m3
set y_diode  8.5                                ;# vbp row
set y_nmos   -10.49                             ;# NMOS row
set well_ring [list -5.5 -3.5 [expr {$x_diode + 2*$dp + 4.0}] 21.0]
set sub_ring  [lmap v $well_ring d {-1.5 -13.7 1.5 1.5} {expr {$v + $d}}]

# ----------------------------------------------------------------------
# Device order
# ----------------------------------------------------------------------

# A is MN0 (iref diode), B is MN5 (to vbp), C is MN8 (to vbt); D is a
# dummy of the 8 um devices and d of the 1.8 um one, both on vss
set nmos_order {D A B D d C d}
array set nmos_cell [list A $wide B $wide D $wide C $narrow d $narrow]

# U is the vbp diode MP5, D a dummy on vdd
set diode_order {D U D}

# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

# m3 between two tracks, with its vias
proc riser {x args} {
    global track_y span
    set ys {}
    foreach name $args {
        via2 $x $track_y($name)
        lappend span($name) $x
        lappend ys $track_y($name)
    }
    rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# ----------------------------------------------------------------------
# vbt diode
# ----------------------------------------------------------------------

# 64 units of the DAC's own size in eight rows of eight, with a dummy at
# each row end. A row's vdd track lies over the sources and its vbt track
# on the gate contacts; each drain joins its own gate in m1.
for {set j 0} {$j < $ny} {incr j} {
    set y [expr {$j*$up}]
    track u$j.vdd [expr {$y + 0.2}]
    track u$j.vbt [expr {$y - $ug}]
    for {set i 0} {$i < $nx} {incr i} {
        set x [expr {$i*$cp}]
        contact u$j.vdd [expr {$x - $sd}]
        if {$i == 0 || $i == $nx - 1} {
            place $unit MPTD_${i}_$j $x $y
            rect m1 [expr {$x - $sd - $sdw}] [expr {$y - $ug - 0.115}] [expr {$x + $sd + $sdw}] [expr {$y + $uh}]
        } else {
            place $unit MPT_${i}_$j $x $y
            rect m1 [expr {$x + $sd - $sdw}] [expr {$y - $ug - 0.115}] [expr {$x + $sd + $sdw}] [expr {$y + $uh}]
            rect m1 $x [expr {$y - $ug - 0.115}] [expr {$x + $sd + $sdw}] [expr {$y - $ug + 0.115}]
            contact u$j.vbt $x
        }
    }
    contact u$j.vdd [lindex $well_ring 0]
}

# ----------------------------------------------------------------------
# vbp diode
# ----------------------------------------------------------------------

track t.vdd [expr {$y_diode + $dh + $tg + $tp}]
track t.vbp [expr {$y_diode - $dg - 0.6}]
set i 0
foreach device $diode_order {
    set x [expr {$x_diode + $i*$dp}]
    place $diode MP5${device}_$i $x $y_diode
    drop t.vdd [expr {$x - $dsd}] [expr {$y_diode + $dh}]
    if {$device eq "D"} {
        rect m1 [expr {$x - $dsd - $sdw}] [expr {$y_diode - $dg}] [expr {$x + $dsd + $sdw}] [expr {$y_diode + $dh}]
    } else {
        drop t.vbp $x [expr {$y_diode - $dg}]
        # The drain comes down to vbp in m2, because an m1 strip past the
        # gate contact would sit 0.05 um from it.
        set y [expr {$y_diode - $dh + 0.5}]
        via1 [expr {$x + $dsd}] $y
        rect m2 [expr {$x + $dsd - 0.2}] $y [expr {$x + $dsd + 0.2}] $track_y(t.vbp)
        lappend span(t.vbp) [expr {$x + $dsd}]
    }
    incr i
}
contact t.vdd [lindex $well_ring 0]
contact t.vdd [lindex $well_ring 2]
ring n $well_ring
rect nwell {*}[lmap v $well_ring d {-0.7 -0.7 0.7 0.7} {expr {$v + $d}}]

# ----------------------------------------------------------------------
# Mirror row
# ----------------------------------------------------------------------

# Gates up to iref, drains down to the vbp and vbt tracks, sources
# straight down to the substrate ring.
track n.gate [expr {$y_nmos + $wg + 0.6}]
track n.vbp  [expr {$y_nmos - $wh - $tg}]
track n.vbt  [expr {$y_nmos - $wh - $tg - $tp}]
set i 0
foreach device $nmos_order {
    set x [expr {$i*$cp}]
    set cell $nmos_cell($device)
    if {$cell eq $wide} {lassign [list $wh $wg] h g} else {lassign [list $nh $ng] h g}
    place $cell MN${device}_$i $x $y_nmos
    rect m1 [expr {$x - $sd - 0.16}] [lindex $sub_ring 1] [expr {$x - $sd + 0.16}] [expr {$y_nmos - $h}]
    switch $device {
        D - d {
            rect m1 [expr {$x - $sd - $sdw}] [expr {$y_nmos - $h}] [expr {$x + $sd + $sdw}] [expr {$y_nmos + $g}]
        }
        A {
            # the iref diode's drain up to its gate track in m2, clear of the gate contact
            set y [expr {$y_nmos + $h - 0.5}]
            via1 [expr {$x + $sd}] $y
            rect m2 [expr {$x + $sd - 0.2}] $y [expr {$x + $sd + 0.2}] $track_y(n.gate)
            lappend span(n.gate) [expr {$x + $sd}]
            drop n.gate $x [expr {$y_nmos + $g}]
        }
        B {
            drop n.vbp [expr {$x + $sd}] [expr {$y_nmos - $h}]
            drop n.gate $x [expr {$y_nmos + $g}]
        }
        C {
            drop n.vbt [expr {$x + $sd}] [expr {$y_nmos - $h}]
            drop n.gate $x [expr {$y_nmos + $g}]
        }
    }
    incr i
}
ring p $sub_ring

# ----------------------------------------------------------------------
# Risers and tracks
# ----------------------------------------------------------------------

set rows {}
for {set j 0} {$j < $ny} {incr j} { lappend rows u$j.vbt }
riser $x_bus n.vbt {*}$rows
riser $x_vbp n.vbp t.vbp
lappend span(n.gate) [expr {[lindex $sub_ring 0] - 1.5}]

foreach name [array names span] {
    set x1 [tcl::mathfunc::min {*}$span($name)]
    set x2 [tcl::mathfunc::max {*}$span($name)]
    rect m2 [expr {$x1 - 0.2}] [expr {$track_y($name) - $tw/2}] [expr {$x2 + 0.2}] [expr {$track_y($name) + $tw/2}]
}

# ----------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------

set y_gap [expr {([lindex $well_ring 1] + $track_y(n.gate))/2}]
# ports in the schematic's order
set pins [list \
    vdd  [list m1 [lindex $well_ring 0] $y_diode] \
    vss  [list m1 [expr {3*$cp}] [lindex $sub_ring 1]] \
    iref [list m2 [expr {[lindex $sub_ring 0] - 1.5}] $track_y(n.gate)] \
    vbp  [list m3 $x_vbp $y_gap] \
    vbt  [list m3 $x_bus $y_gap]]
set index 0
foreach {name spot} $pins {
    pin $name {*}$spot
    port make [incr index]
}

select top cell
puts "bias_mirror: [box width] x [box height] um"
gds write bias_mirror
quit -noprompt
