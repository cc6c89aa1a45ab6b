# ----------------------------------------------------------------------
# amp_output.tcl  second stage, Cc and the common-gate buffer
# ----------------------------------------------------------------------

# M6 length (um) and the net on Cc's top plate
set m6_length  1
set plate_net  x

source [file join [file dirname [info script]] paint.tcl]

# kit devices
load amp_output
set source  [gen pfet_01v8 w 80 l 4 nf 6 topc 1 botc 0]
set buffer  [gen pfet_01v8 w 20 l 0.35 topc 0 botc 1]
set sink    [gen nfet_01v8 w 48 l 10 topc 0 botc 1]
set load    [gen pfet_01v8 w 20 l 4 topc 1 botc 0]
set stage   [gen nfet_01v8 w 4.7 l $m6_length topc 0 botc 1]
set rsource [gen res_high_po_2p85 l 71]
set rsink   [gen res_high_po_2p85 l 140]
set cap     [gen cap_mim_m3_1 w 47 l 47]
units microns
drc off

# ----------------------------------------------------------------------
# Sizes and places, um
# ----------------------------------------------------------------------

set tp    0.8                                   ;# track pitch
set tg    0.7                                   ;# diffusion edge to first track
set rp    3.5                                   ;# resistor pitch

# generated devices: diffusion half-height, gate contact centre, S/D column
lassign {40.0 40.32  4.29}  sh sg ssd           ;# buffer source finger, columns at k*ssd
lassign {10.0 -10.32 0.32}  bh bg bsd           ;# buffer unit
lassign {24.0 -24.275 5.145} kh kg ksd          ;# sink unit
lassign {10.0 10.32  2.145} lh lg lsd           ;# M7 unit
lassign {2.35 -2.625} mh mg                     ;# M6 unit
set msd   [expr {$m6_length/2.0 + 0.145}]       ;# M6 S/D column
set sdw   0.115                                 ;# half width of an S/D strip
set rpad_source 36.5                            ;# resistor contact from its middle
set rpad_sink   71.0

# A device with a gate contact at one end only is centred on its outline,
# so its diffusion sits off the origin by these amounts. Places below are
# diffusion centres.
array set shift [list $source -0.18 $buffer 0.18 $sink 0.155 $load -0.18 \
                     $stage 0.155 $rsource 0 $rsink 0 $cap 0]

set nf      6                                   ;# fingers of a buffer source unit
set half    [expr {$nf/2*$ssd}]                 ;# its outer columns from its centre
set sp      27.5                                ;# buffer source unit pitch
set kp      11.0                                ;# sink unit pitch in a pair
set kt      12.5                                ;# sink pair pitch less kp, room for a tap
set bp      2.0                                 ;# buffer unit pitch
set lp      5.0                                 ;# M7 unit pitch
set mp      3.0                                 ;# M6 unit pitch

set y_source  0.0                               ;# buffer source row
set y_res     -49.0                             ;# first resistor, rows go down
set y_sink    -119.1                            ;# sink row
set y_buffer  -58.0                             ;# MB and MP7
set y_load    -23.5                             ;# M7 row
set y_stage   [expr {$y_sink + $kh + $tg - $mg}] ;# M6 row, gates on the out1 track
set x_res     [expr {7.5*$sp}]                  ;# resistor ends at the risers
set x_mp7     [expr {$x_res + 12.0}]            ;# first MP7 unit
set x_mb      [expr {$x_res + 25.0}]            ;# first MB unit
set x_right   [expr {11*$sp + $half + 1.84}]    ;# source ring's right side
set x_link    [expr {$x_right + 21.0}]          ;# via stack up to Cc's top plate
set x_vbp     [expr {$x_right + 6.0}]           ;# vbp riser to M7
set x_cap     [expr {$x_right + 48.5}]
set y_cap     -60.3
set x_load    [expr {$x_right + 31.5}]          ;# first M7 unit
set x_stage   [expr {$x_right + 33.5}]          ;# first M6 unit

set source_ring [list [expr {-$half - 1.84}] -44.3 $x_right 41.8]
set load_ring   [list [expr {$x_load - 3.6}] [expr {$y_load - $lh - 2.7}] \
                      [expr {$x_load + 13*$lp + 3.6}] [expr {$y_load + $lh + 2.0}]]
set sub_ring    [list -24.0 [expr {$y_sink - $kh - 1.6}] [expr {[lindex $load_ring 2] + 3.4}] 43.5]

# ----------------------------------------------------------------------
# Device order
# ----------------------------------------------------------------------

# A is MS (x, sx), B is MP6 (xr, px), D a dummy on vdd
set source_order {D A B B A A B B A A B D}
array set source_nets {A {x sx} B {xr px}}

# K is MK over ML, N is MN6 over MN7, each two units side by side, the
# upper device left; D a dummy on vss
set sink_order {D N K K N N K K N N K D}
array set sink_nets {K {out1 k_mid kx} N {vbn vbn_mid nx}}

# resistors top to bottom, D a dummy on vss; left ends on vdd (source)
# or vss (sink), right ends on the pair nets
set rsource_order {D RS0 RP0 RP1 RS1 D}
set rsink_order {D RK0 RN0 RN1 RK1 D}

# M7 and M6 units, a dummy at each end
set load_order  {D U U U U U U U U U U U U D}
set stage_order {D U U U U U U U U D}

# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

# upright and level wires about a centre line
proc vwire {layer x y1 y2 {half 0.2}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}
proc hwire {layer y x1 x2 {half 0.2}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}
# m3 riser between two m2 points
proc riser {x y1 y2} {
    via2 $x $y1
    via2 $x $y2
    vwire m3 $x $y1 $y2
}

proc reach {name x} {
    global span
    lappend span($name) $x
}

# tap stripe without metal, under the wiring of a row
proc stripe {tap x1 y1 x2 y2} {
    foreach {layer w e} [list ${tap}subdiff 0.205 0.205 ${tap}subdiffcont 0.085 -0.3 locali 0.085 0.085] {
        rect $layer [expr {$x1 - $w}] [expr {$y1 - $e}] [expr {$x2 + $w}] [expr {$y2 + $e}]
    }
}
proc grow {box d} {
    lmap v $box s {-1 -1 1 1} {expr {$v + $s*$d}}
}

# ----------------------------------------------------------------------
# Buffer source and its replica
# ----------------------------------------------------------------------

# Gates up to the vbp bar, sources and drains down to the tracks. Each
# unit has its sources on the even columns, the ends included.
foreach net {x xr sx px} k {0 1 2 3} {
    track s.$net [expr {$y_source - $sh - $tg - $k*$tp}]
}
set edge [expr {$y_source - $sh}]
set i 0
foreach unit $source_order {
    set x [expr {$i*$sp}]
    place $source MS${unit}_$i $x $y_source
    if {$unit eq "D"} {
        rect m1 [expr {$x - $half - $sdw}] $edge [expr {$x + $half + $sdw}] [expr {$y_source + $sg + $sdw}]
        set side [lindex $source_ring [expr {$i == 0 ? 0 : 2}]]
        hwire m1 $y_source $x $side 1.0
    } else {
        lassign $source_nets($unit) drain src
        for {set k 0} {$k <= $nf} {incr k} {
            drop s.[expr {$k % 2 ? $drain : $src}] [expr {$x + ($k - $nf/2)*$ssd}] $edge
        }
    }
    incr i
}
set y_vbp [expr {$y_source + $sg}]
hwire m1 $y_vbp [expr {$sp - $half - $sdw}] [expr {10*$sp + $half + $sdw}] $sdw

# Every finger must lie within 15 um of an n-tap, so a stripe runs up
# each gap between units.
for {set i 0} {$i < [llength $source_order] - 1} {incr i} {
    set x [expr {($i + 0.5)*$sp}]
    stripe n $x [lindex $source_ring 1] $x [lindex $source_ring 3]
}
ring n $source_ring
rect nwell {*}[grow $source_ring 0.7]

# ----------------------------------------------------------------------
# Degeneration resistors
# ----------------------------------------------------------------------

# Both groups lie across the block with their right ends under the gap
# between source units 7 and 8. The pair nets join in m2 over the other
# ends, the inner ones with an m1 strap, and rise in m3 to the tracks.
proc resistors {cell order x_middle y_first group} {
    global rp
    set i 0
    foreach res $order {
        place $cell R${res}_$group$i $x_middle [expr {$y_first - $i*$rp}] 90
        incr i
    }
}
set y_rsink [expr {$y_res - 6*$rp}]
resistors $rsource $rsource_order [expr {$x_res - $rpad_source}] $y_res   s
resistors $rsink   $rsink_order   [expr {$x_res - $rpad_sink}]   $y_rsink k

# dummies: left end to the substrate ring, right end back over the body
foreach group {s k} x_left [list [expr {$x_res - 2*$rpad_source}] [expr {$x_res - 2*$rpad_sink}]] \
        y_first [list $y_res $y_rsink] {
    foreach y [list $y_first [expr {$y_first - 5*$rp}]] {
        hwire m1 $y [lindex $sub_ring 0] $x_left
        via1 $x_left $y
        via1 $x_res $y
        hwire m2 $y $x_left $x_res
    }
}

# source group: vdd ends joined in m1 and taken up to the well ring in m3
set x_left [expr {$x_res - 2*$rpad_source}]
set y_mid  [expr {$y_res - 2.5*$rp}]
rect m1 [expr {$x_left - 1.0}] [expr {$y_res - $rp}] [expr {$x_left + 1.0}] [expr {$y_res - 4*$rp}]
via1 $x_left $y_mid
via2 $x_left $y_mid
set corner [list [lindex $source_ring 0] [lindex $source_ring 1]]
vwire m3 $x_left $y_mid [lindex $corner 1]
hwire m3 [lindex $corner 1] [expr {$x_left + 0.2}] [lindex $corner 0]
via2 {*}$corner
via1 {*}$corner

# sink group: every left end to the substrate ring
set x_left [expr {$x_res - 2*$rpad_sink}]
rect m1 [expr {$x_left - 1.0}] $y_rsink [expr {$x_left + 1.0}] [expr {$y_rsink - 5*$rp}]
hwire m1 [expr {$y_rsink - 2.5*$rp}] [lindex $sub_ring 0] $x_left

# right ends: the outer pair in m2 at x_res + 0.6, the inner pair in m1
# and out at x_res - 0.6, each up or down to its track in m3
proc pair_ends {outer inner y_first target} {
    global x_res rp track_y
    set xo [expr {$x_res + 0.6}]
    set xi [expr {$x_res - 0.6}]
    set y1 [expr {$y_first - $rp}]
    set y4 [expr {$y_first - 4*$rp}]
    via1 $xo $y1
    via1 $xo $y4
    vwire m2 $xo $y1 $y4
    set y_outer [expr {$target eq "up" ? $y1 : $y4}]
    riser $xo $y_outer $track_y($outer)
    lappend ::span($outer) $xo
    rect m1 [expr {$x_res - 1.0}] [expr {$y_first - 2*$rp}] [expr {$x_res + 1.0}] [expr {$y_first - 3*$rp}]
    set y_inner [expr {$y_first - 2.5*$rp}]
    via1 $xi $y_inner
    riser $xi $y_inner $track_y($inner)
    lappend ::span($inner) $xi
}

# ----------------------------------------------------------------------
# Buffer sink and its replica
# ----------------------------------------------------------------------

# Gates down to the vbn bar, sources and drains up to the tracks. In
# each pair the upper device's source and the lower one's drain share
# one strap between their facing columns. out1 keeps a free pitch to
# its neighbour track, which takes 6 fF off it.
foreach net {out1 k_mid vbn_mid vbn kx nx} k {0 2 3 4 5 6} {
    track k.$net [expr {$y_sink + $kh + $tg + $k*$tp}]
}
set edge [expr {$y_sink + $kh}]
set bottom [expr {$y_sink - $kh}]
set x 0.0
set units {}
foreach unit $sink_order {
    if {$unit eq "D"} {
        place $sink MK${unit}_[llength $units] $x $y_sink
        rect m1 [expr {$x - $ksd - $sdw}] [lindex $sub_ring 1] [expr {$x + $ksd + $sdw}] $edge
        lappend units $x
    } else {
        lassign $sink_nets($unit) drain middle bottom_net
        set x2 [expr {$x + $kp}]
        place $sink MK${unit}_[llength $units] $x $y_sink
        place $sink ML${unit}_[llength $units] $x2 $y_sink
        drop k.$drain [expr {$x - $ksd}] $edge
        rect m1 [expr {$x + $ksd - $sdw}] $bottom [expr {$x2 - $ksd + $sdw}] $edge
        drop k.$middle [expr {$x + $ksd}] $edge
        drop k.$bottom_net [expr {$x2 + $ksd}] $edge
        lappend units $x $x2
        set x $x2
    }
    # p-tap stripe before the next pair, so every unit lies within 15 um of one
    if {[llength $units] < 2*[llength $sink_order] - 2} {
        stripe p [expr {$x + $kt/2}] [lindex $sub_ring 1] [expr {$x + $kt/2}] $edge
    }
    set x [expr {$x + $kt}]
}
set x_spine [lindex $units end]
set y_vbn [expr {$y_sink + $kg}]
set x_last [lindex $units end-1]
hwire m1 $y_vbn [expr {[lindex $units 1] - $ksd - $sdw}] [expr {$x_last + $ksd + $sdw}] $sdw

# The vbn bar's via sits on a tab below it, because a via on the bar
# itself would come within 0.14 um of the columns above.
set y_tab [expr {$y_vbn - 0.6}]
vwire m1 $x_last $y_tab $y_vbn 0.16
via1 $x_last $y_tab
riser $x_last $y_tab $track_y(k.vbn)
reach k.vbn $x_last

pair_ends s.sx s.px $y_res up
pair_ends k.kx k.nx $y_rsink down

# ----------------------------------------------------------------------
# Common-gate buffer and its replica
# ----------------------------------------------------------------------

# MP7 left, MB right, each in its own well on its source, sources on the
# upper line and drains on the lower
set y_upper [expr {$y_buffer + 5.0}]
set y_lower [expr {$y_buffer - 5.0}]
set y_gate  [expr {$y_buffer + $bg}]
set y_ptap  [expr {$y_buffer - $bh - 1.8}]
foreach group {MP7 MB} x0 [list $x_mp7 $x_mb] nets {{xr vbn} {x out1}} tap_side {-1 1} {
    lassign $nets src drain
    track b.$src   $y_upper
    track b.$drain $y_lower
    for {set j 0} {$j < 5} {incr j} {
        set x [expr {$x0 + $j*$bp}]
        place $buffer ${group}_$j $x $y_buffer
        contact b.$src   [expr {$x - $bsd}]
        contact b.$drain [expr {$x + $bsd}]
    }
    set x_end [expr {$x0 + 4*$bp}]
    set x_tap [expr {$tap_side < 0 ? $x0 - 2.0 : $x_end + 2.0}]
    tapline n $x_tap [expr {$y_buffer - $bh}] $x_tap [expr {$y_buffer + $bh}]
    contact b.$src $x_tap
    rect nwell [expr {min($x0, $x_tap) - 1.2}] [expr {$y_buffer - $bh - 0.6}] \
               [expr {max($x_end, $x_tap) + 1.2}] [expr {$y_buffer + $bh + 0.6}]
    hwire m1 $y_gate [expr {$x0 - 0.23}] [expr {$x_end + 0.23}] $sdw
    vwire m1 [expr {($x0 + $x_end)/2}] $y_ptap $y_gate
}
# gates to a p-tap line, and on to the sink row's last dummy
tapline p [expr {$x_mp7 - 4.5}] $y_ptap $x_spine $y_ptap
vwire m1 $x_spine $y_ptap [expr {$y_sink + $kh}]

# MS and MP6 drains down to the buffers, the buffers' drains down to the
# sink tracks
riser [expr {$x_mb + 2.5*$bp}] $track_y(s.x) $y_upper
riser [expr {$x_mp7 + 2.5*$bp}] $track_y(s.xr) $y_upper
riser [expr {$x_mb + 3.5*$bp}] $y_lower $track_y(k.out1)
riser [expr {$x_mp7 + 3.5*$bp}] $y_lower $track_y(k.vbn)
foreach {line name x} [list s.x b.x [expr {$x_mb + 2.5*$bp}] s.xr b.xr [expr {$x_mp7 + 2.5*$bp}] \
                           b.out1 k.out1 [expr {$x_mb + 3.5*$bp}] b.vbn k.vbn [expr {$x_mp7 + 3.5*$bp}]] {
    reach $line $x
    reach $name $x
}

# ----------------------------------------------------------------------
# Compensation capacitor
# ----------------------------------------------------------------------

# Bottom plate (m3) on vout, top plate (m4) on the buffer's source line
place $cap CC $x_cap $y_cap
reach b.$plate_net $x_link
via2 $x_link $track_y(b.$plate_net)
via3 $x_link $track_y(b.$plate_net)
square m3 $x_link $track_y(b.$plate_net) 0.25
hwire m4 $track_y(b.$plate_net) [expr {$x_link - 0.2}] [expr {$x_cap - 22.0}] 0.5
set cap_top    [expr {$y_cap + 23.7}]
set cap_bottom [expr {$y_cap - 23.7}]

# ----------------------------------------------------------------------
# Second stage
# ----------------------------------------------------------------------

# M7: gates up to vbp, sources and drains down, vout below vdd
foreach net {vdd vout} k {0 1} {
    track l.$net [expr {$y_load - $lh - $tg - $k*$tp}]
}
set edge [expr {$y_load - $lh}]
set i 0
foreach unit $load_order {
    set x [expr {$x_load + $i*$lp}]
    place $load M7${unit}_$i $x $y_load
    if {$unit eq "D"} {
        rect m1 [expr {$x - $lsd - $sdw}] $edge [expr {$x + $lsd + $sdw}] [expr {$y_load + $lg + $sdw}]
        drop l.vdd [expr {$x - $lsd}] $edge
    } else {
        drop l.vdd  [expr {$x - $lsd}] $edge
        drop l.vout [expr {$x + $lsd}] $edge
    }
    incr i
}
contact l.vdd [lindex $load_ring 0]
contact l.vdd [lindex $load_ring 2]
set y_lbar [expr {$y_load + $lg}]
hwire m1 $y_lbar [expr {$x_load + $lp - $lsd}] [expr {$x_load + 12*$lp + $lsd}] $sdw
ring n $load_ring
rect nwell {*}[grow $load_ring 0.7]

# M6: gates down to out1, sources and drains up, vout above vss
foreach net {vss vout} k {0 1} {
    track m.$net [expr {$y_stage + $mh + $tg + $k*$tp}]
}
set edge [expr {$y_stage + $mh}]
set i 0
foreach unit $stage_order {
    set x [expr {$x_stage + $i*$mp}]
    place $stage M6${unit}_$i $x $y_stage
    if {$unit eq "D"} {
        rect m1 [expr {$x - $msd - $sdw}] [expr {$y_stage + $mg - $sdw}] [expr {$x + $msd + $sdw}] $edge
        drop m.vss [expr {$x - $msd}] $edge $sdw
    } else {
        drop m.vss  [expr {$x - $msd}] $edge $sdw
        drop m.vout [expr {$x + $msd}] $edge $sdw
    }
    incr i
}
# out1 reaches the gate bar between the first dummy and the first unit
set y_mbar [expr {$y_stage + $mg}]
set x_gate [expr {$x_stage + $mp/2}]
hwire m1 $y_mbar [expr {$x_gate - 0.16}] [expr {$x_stage + 8*$mp + $msd + $sdw}] $sdw
contact k.out1 $x_gate
contact m.vss $x_spine

# p-tap line under the gate bar, joined to the sink row's last dummy
set y_tap [expr {$y_mbar - 1.0}]
tapline p [expr {$x_stage - 1.5}] $y_tap [expr {$x_stage + 9*$mp + 1.5}] $y_tap
hwire m1 $y_tap [expr {$x_spine + $ksd}] [expr {$x_stage - 1.5}] 0.145

# vout: both drain tracks onto the bottom plate in m3, a via every 5 um
foreach {name plate x1 x2} [list l.vout $cap_top    [expr {$x_load + $lp}]  [expr {$x_cap + 20.0}] \
                                 m.vout $cap_bottom [expr {$x_stage + $mp}] [expr {$x_stage + 8*$mp}]] {
    for {set x $x1} {$x <= $x2} {set x [expr {$x + 5.0}]} {
        via2 $x $track_y($name)
    }
    rect m3 [expr {$x1 - 0.2}] $plate [expr {$x2 + 0.2}] $track_y($name)
    reach $name $x1
    reach $name $x2
}

# ----------------------------------------------------------------------
# Supplies and bias
# ----------------------------------------------------------------------

# vdd from the source ring to M7's ring
hwire m1 $y_load [lindex $source_ring 2] [lindex $load_ring 0] 0.5

# vbp from the source row's bar over the last dummy and down to M7's bar
set x_bar [expr {10*$sp + $half - 1.0}]
via1 $x_bar $y_vbp
hwire m2 $y_vbp [expr {$x_bar - 0.2}] [expr {$x_vbp + 0.2}]
riser $x_vbp $y_vbp $y_lbar
set x_bar [expr {$x_load + $lp}]
hwire m2 $y_lbar [expr {$x_vbp - 0.2}] [expr {$x_bar + 0.2}]
via1 $x_bar $y_lbar

ring p $sub_ring

# ----------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------

foreach name [array names span] {
    set x1 [tcl::mathfunc::min {*}$span($name)]
    set x2 [tcl::mathfunc::max {*}$span($name)]
    hwire m2 $track_y($name) [expr {$x1 - 0.2}] [expr {$x2 + 0.2}]
}

# ----------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------

# ports in the schematic's order, then the probed nets
set pins [list \
    vdd  [list m1 [lindex $load_ring 2] $y_load] \
    vss  [list m1 $x_res [lindex $sub_ring 1]] \
    vbp  [list m3 $x_vbp [expr {($y_vbp + $y_lbar)/2}]] \
    out1 [list m2 [expr {$x_gate - 3.0}] $track_y(k.out1)] \
    vout [list m3 [expr {$x_load + $lp}] [expr {$cap_top + 0.5}]]]
set index 0
foreach {name spot} $pins {
    pin $name {*}$spot
    port make [incr index]
}
foreach {name track} {x b.x xr b.xr vbn k.vbn sx s.sx px s.px kx k.kx nx k.nx
                      k_mid k.k_mid vbn_mid k.vbn_mid} {
    pin $name m2 [tcl::mathfunc::min {*}$span($track)] $track_y($track)
}

select top cell
puts "amp_output: [box width] x [box height] um"
gds write amp_output
quit -noprompt
