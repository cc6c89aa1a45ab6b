# ----------------------------------------------------------------------
# amp_input.tcl  input pair, tail source and mirror load
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] paint.tcl]

# kit devices
load amp_input
set pair_lo  [gen pfet_01v8_lvt w 10 l 4 topc 1 botc 0]
set pair_hi  [gen pfet_01v8_lvt w 10 l 4 topc 0 botc 1]
set source   [gen pfet_01v8 w 20 l 4 topc 0 botc 1]
set mirror   [gen nfet_01v8_lvt w 12 l 2 topc 1 botc 0]
set resistor [gen res_high_po_2p85 l 42.3]
units microns
drc off

# ----------------------------------------------------------------------
# Sizes and places, um
# ----------------------------------------------------------------------

set tw    0.4                                   ;# m2 track width
set tp    0.8                                   ;# track pitch
set tg    0.7                                   ;# diffusion edge to first track
set pp    5.0                                   ;# pair finger pitch
set prow  13.0                                  ;# pair row pitch
set sp    5.0                                   ;# tail unit pitch
set mp    4.0                                   ;# mirror unit pitch
set rp    3.5                                   ;# resistor pitch

# generated devices: diffusion half-height, gate contact edge, S/D column
lassign {5.0  5.435  2.145} ph pg psd           ;# pair finger
lassign {10.0 10.435 2.145} sh sg ssd           ;# tail unit
lassign {6.0  6.39   1.145} mh mg msd           ;# mirror unit
set rpad  22.15                                 ;# resistor contact from its middle
set sdw   0.115                                 ;# half width of an S/D strip

# A device with a gate contact at one end only is centred on its outline,
# so its diffusion sits off the origin by these amounts. Places below are
# diffusion centres.
array set shift [list $pair_lo -0.18 $pair_hi 0.18 $source 0.18 $mirror -0.155 $resistor 0]

# The mirror block starts more than 8 um (Magic's side halo) below the
# pair's lower drain tracks, which it would otherwise shield unlike the
# upper ones. With the block 3 um higher, dp2 read 0.10 fF more to load_a
# and 0.16 fF less to vss than dp1.
set axis      [expr {10.5*$pp}]                 ;# pair, mirror and resistors
set y_tail    8.0                               ;# tail units
set y_mirror  -23.8                             ;# mirror row
set y_res     -37.1                             ;# first resistor
set x_sa      [expr {$axis + $rpad}]            ;# sa riser at the resistor end, m3
set x_sb      [expr {$axis + 23.9}]             ;# sb riser right of the resistors, m3
set pair_ring [list -3.6 -8.3 [expr {21*$pp + 3.6}] 21.3]
set pair_well [lmap v $pair_ring d {-0.7 -0.7 0.7 0.7} {expr {$v + $d}}]
set pair_sub  [lmap v $pair_ring d {-1.5 -1.5 1.5 1.5} {expr {$v + $d}}]
set tail_ring [list [expr {21*$pp + 8.0}] -4.2 [expr {21*$pp + 15.2 + 6*$sp}] 20.5]
set sub_ring  [list [expr {$axis - 25}] -57.3 [expr {$axis + 25}] -15.8]
set ygap      [expr {([lindex $pair_sub 1] + [lindex $sub_ring 3])/2}]

# ----------------------------------------------------------------------
# Device order
# ----------------------------------------------------------------------

# A is MP1 (inp, dp1), B is MP2 (inn, dp2), D a dummy on tail
set pair_order {
    {D A B B A A B B A A B B A A B B A A B B A D}
    {D B A A B B A A B B A A B B A A B B A A B D}
}
array set gate  {A inp  B inn}
array set drain {A dp1 B dp2}

# U is a tail unit, D a dummy on vdd
set tail_order {D U U U U U D}

# A is MN1 (dm1, sa), B is MN2 (dm2, sb), D a dummy on vss; the drains of
# neighbouring units face each other, so each drain strip has the other
# side's drain beside it
set mirror_order {D A B B A D}
set mirror_side  {0 1 -1 1 -1 0}
array set mdrain  {A dm1 B dm2}
array set msource {A sa B sb}

# resistors top to bottom, with the nets at their left and right ends
set res_order {D RA0 RB0 RB1 RA1 D}
array set res_ends {D {vss vss} RA0 {sa1 sa} RB0 {sb1 sb} RB1 {sb1 vss} RA1 {sa1 vss}}

# ----------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------

# Row 0 faces down to its drain tracks, row 1 up, and the gates meet
# between. The drain tracks swap order from row to row, so the two rows
# mirror each other with MP1 and MP2 exchanged.
foreach net {tail dp1 dp2} k {0 1 2} {
    track lo.$net [expr {-$ph - $tg - $k*$tp}]
}
foreach net {tail dp2 dp1} k {0 1 2} {
    track hi.$net [expr {$prow + $ph + $tg + $k*$tp}]
}
track inp [expr {($prow - $tp)/2}]
track inn [expr {($prow + $tp)/2}]

foreach row {0 1} cell [list $pair_lo $pair_hi] side {lo hi} dir {-1 1} {
    set y [expr {$row*$prow}]
    set edge [expr {$y + $dir*$ph}]
    set pad [expr {$y - $dir*$pg}]
    set i 0
    foreach finger [lindex $pair_order $row] {
        set x [expr {$i*$pp}]
        place $cell MP${finger}_${row}_$i $x $y
        if {$finger eq "D"} {
            # one m1 sheet over source, gate and drain
            rect m1 [expr {$x - $psd - $sdw}] [expr {$y - $pg}] [expr {$x + $psd + $sdw}] [expr {$y + $pg}]
            drop $side.tail [expr {$x - $psd}] $edge
        } else {
            drop $side.tail [expr {$x - $psd}] $edge
            drop $side.$drain($finger) [expr {$x + $psd}] $edge
            # the rows' gate drops sit 2 um apart, so a drop to the far track
            # never meets the other row's drop
            drop $gate($finger) [expr {$x + $dir*1.0}] $pad
        }
        incr i
    }
}

# common source: both tail tracks to the well ring
foreach side {lo hi} {
    contact $side.tail [lindex $pair_ring 0]
    contact $side.tail [lindex $pair_ring 2]
}
ring n $pair_ring
rect nwell {*}$pair_well
ring p $pair_sub

# ----------------------------------------------------------------------
# Tail source
# ----------------------------------------------------------------------

track t.vdd [expr {$y_tail + $sh + $tg + $tp}]
track t.vbp [expr {$y_tail - $sg - 0.6}]
set i 0
foreach unit $tail_order {
    set x [expr {[lindex $tail_ring 0] + 3.6 + $i*$sp}]
    place $source MP0${unit}_$i $x $y_tail
    if {$unit eq "D"} {
        rect m1 [expr {$x - $ssd - $sdw}] [expr {$y_tail - $sg}] [expr {$x + $ssd + $sdw}] [expr {$y_tail + $sh}]
        drop t.vdd [expr {$x - $ssd}] [expr {$y_tail + $sh}]
    } else {
        drop t.vdd [expr {$x - $ssd}] [expr {$y_tail + $sh}]
        drop hi.tail [expr {$x + $ssd}] [expr {$y_tail + $sh}]
        drop t.vbp $x [expr {$y_tail - $sg}]
    }
    incr i
}
contact t.vdd [lindex $tail_ring 0]
contact t.vdd [lindex $tail_ring 2]
lappend span(t.vbp) [expr {[lindex $tail_ring 2] + 1.5}]
ring n $tail_ring
rect nwell {*}[lmap v $tail_ring d {-0.7 -0.7 0.7 0.7} {expr {$v + $d}}]

# ----------------------------------------------------------------------
# Mirror and degeneration
# ----------------------------------------------------------------------

# Mirror row, gates up, sources and drains down to the channel. The
# drain tracks lie between two vss tracks, so dm1 and dm2 have like
# neighbours.
track n.gate [expr {$y_mirror + $mg + 0.6}]
foreach net {sa sb vss dm1 dm2 vss2} k {0 1 2 3 4 5} {
    track n.$net [expr {$y_mirror - $mh - $tg - $k*$tp}]
}
set i 0
foreach unit $mirror_order side $mirror_side {
    set x [expr {$axis + ($i - 2.5)*$mp}]
    place $mirror MN${unit}_$i $x $y_mirror
    if {$unit eq "D"} {
        rect m1 [expr {$x - $msd - $sdw}] [expr {$y_mirror - $mh}] [expr {$x + $msd + $sdw}] [expr {$y_mirror + $mg}]
        drop n.vss [expr {$x - $msd}] [expr {$y_mirror - $mh}]
    } else {
        drop n.$msource($unit) [expr {$x - $side*$msd}] [expr {$y_mirror - $mh}]
        drop n.$mdrain($unit) [expr {$x + $side*$msd}] [expr {$y_mirror - $mh}]
        drop n.gate $x [expr {$y_mirror + $mg}]
    }
    incr i
}
foreach name {n.vss n.vss2} {
    contact $name [lindex $sub_ring 0]
    contact $name [lindex $sub_ring 2]
}

# degeneration resistors, lying across the block
set i 0
foreach res $res_order {
    set y [expr {$y_res - $i*$rp}]
    place $resistor R${res}_$i $axis $y 90
    foreach net $res_ends($res) x [list [expr {$axis - $rpad}] [expr {$axis + $rpad}]] {
        lappend ends($net) [list $x $y]
    }
    incr i
}
# vss ends straight out to the ring
foreach end $ends(vss) {
    lassign $end x y
    set xr [lindex $sub_ring [expr {$x < $axis ? 0 : 2}]]
    rect m1 $x [expr {$y - 0.2}] $xr [expr {$y + 0.2}]
}
# sa1 in m2 over the b ends, sb1 an m1 strap between neighbours
lassign [lindex $ends(sa1) 0] x y1
lassign [lindex $ends(sa1) 1] x y2
via1 $x $y1
via1 $x $y2
rect m2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
lassign [lindex $ends(sb1) 0] x y1
lassign [lindex $ends(sb1) 1] x y2
rect m1 [expr {$x - 1.0}] $y1 [expr {$x + 1.0}] $y2
# sa and sb up the right side to their tracks in m3
lassign [lindex $ends(sa) 0] x y
via1 $x $y
via2 $x $y
via2 $x $track_y(n.sa)
rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$track_y(n.sa) + 0.2}]
lappend span(n.sa) $x
lassign [lindex $ends(sb) 0] x y
via1 $x $y
rect m2 $x [expr {$y - 0.2}] $x_sb [expr {$y + 0.2}]
via2 $x_sb $y
via2 $x_sb $track_y(n.sb)
rect m3 [expr {$x_sb - 0.2}] [expr {$y - 0.2}] [expr {$x_sb + 0.2}] [expr {$track_y(n.sb) + 0.2}]
lappend span(n.sb) $x_sb

ring p $sub_ring

# the two substrate rings joined at the mirror ring's corners
foreach x [list [lindex $sub_ring 0] [lindex $sub_ring 2]] {
    rect m1 [expr {$x - 0.145}] [lindex $sub_ring 3] [expr {$x + 0.145}] [lindex $pair_sub 1]
}

# ----------------------------------------------------------------------
# Tracks and risers
# ----------------------------------------------------------------------

# Drains out to the gap between the rings in m3, the pair's from above
# and the mirror's from below. Each riser runs between two fingers or
# units whose nets, seen from dp2's riser, are those seen from dp1's with
# the sides exchanged, and dm2's likewise against dm1's. The risers lie
# in pairs about the axis.
foreach net {dp1 dp2} x [list [expr {9.5*$pp}] [expr {11.5*$pp}]] {
    foreach name [list lo.$net hi.$net] {
        via2 $x $track_y($name)
        lappend span($name) $x
    }
    rect m3 [expr {$x - 0.2}] [expr {$ygap + 0.4}] [expr {$x + 0.2}] [expr {$track_y(hi.dp1) + 0.2}]
    set riser($net) $x
}
foreach net {dm1 dm2} x [list [expr {$axis - $mp}] [expr {$axis + $mp}]] {
    via2 $x $track_y(n.$net)
    rect m3 [expr {$x - 0.2}] [expr {$track_y(n.$net) - 0.2}] [expr {$x + 0.2}] [expr {$ygap - 0.4}]
    set riser($net) $x
}
# like lengths for the tracks of either side
foreach net {dm1 dm2} {
    lappend span(n.$net) [expr {$axis - 1.5*$mp + $msd}] [expr {$axis + 1.5*$mp - $msd}]
}
foreach net {sa sb} {
    lappend span(n.$net) [expr {$axis - 1.5*$mp - $msd}] $x_sa $x_sb
}

# m2 tracks
foreach net {inp inn} { lappend span($net) [expr {[lindex $pair_sub 0] - 1.5}] }
foreach name [array names span] {
    set x1 [tcl::mathfunc::min {*}$span($name)]
    set x2 [tcl::mathfunc::max {*}$span($name)]
    rect m2 [expr {$x1 - 0.2}] [expr {$track_y($name) - $tw/2}] [expr {$x2 + 0.2}] [expr {$track_y($name) + $tw/2}]
}

# ----------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------

# ports in the schematic's order, then the probed nets
set pins [list \
    vdd    [list m1 [lindex $tail_ring 2] $y_tail] \
    vss    [list m1 $axis [lindex $sub_ring 1]] \
    vbp    [list m2 [expr {[lindex $tail_ring 2] + 1.5}] $track_y(t.vbp)] \
    inp    [list m2 [expr {[lindex $pair_sub 0] - 1.5}] $track_y(inp)] \
    inn    [list m2 [expr {[lindex $pair_sub 0] - 1.5}] $track_y(inn)] \
    dp1    [list m3 $riser(dp1) [expr {$ygap + 0.6}]] \
    dp2    [list m3 $riser(dp2) [expr {$ygap + 0.6}]] \
    dm1    [list m3 $riser(dm1) [expr {$ygap - 0.6}]] \
    dm2    [list m3 $riser(dm2) [expr {$ygap - 0.6}]] \
    load_a [list m2 $axis $track_y(n.gate)]]
set index 0
foreach {name spot} $pins {
    pin $name {*}$spot
    port make [incr index]
}
pin tail m1 [lindex $pair_ring 0] [expr {$prow/2}]
pin sa   m2 [expr {$axis - 6}] $track_y(n.sa)
pin sb   m2 [expr {$axis}] $track_y(n.sb)
pin sa1  m2 [lindex $ends(sa1) 0 0] [expr {([lindex $ends(sa1) 0 1] + [lindex $ends(sa1) 1 1])/2}]
pin sb1  m1 [lindex $ends(sb1) 0 0] [expr {([lindex $ends(sb1) 0 1] + [lindex $ends(sb1) 1 1])/2}]

select top cell
puts "amp_input: [box width] x [box height] um"
gds write amp_input
quit -noprompt
