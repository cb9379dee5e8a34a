# REITH sampler layout: both bootstrapped switches, their bootstrap capacitors and the hold array

source [file join [file dirname [file normalize [info script]]] devices.tcl]
start_cell reith_sampler

# bootstrap and hold capacitor sides (um), as in the schematic
set cboot_side 16.0
set hold_side 11.03

# channel tracks under the device row, top first, one per net
# bot_release lies between vdd and an empty slot. Beside bot_clamp it was kicked 113 mV above
# vdd at slow_cold, past the overstress limit of the release NMOS. The slot below phi2
# stays empty, so that release_rail does not run beside a phase line. The hold tracks lie beside
# well, which is grounded in hold, so that the moving input does not couple into the held value.
set track_top -3.0
set track_pitch 0.9
set track_order {phi1 phi1_b phi2 spare release_rail release_delay bot_clamp vdd bot_release
    empty gate pgate top mid bot link in well hold_p hold_n vss}
set track_index [dict create]
set index 0
foreach name $track_order {
    dict set track_index $name $index
    incr index
}

# nets of one side that share a track with their mirror image
set side_nets {gate pgate top mid bot link well in}

proc track_y {net} {
    global track_top track_pitch track_index side_nets
    set key $net
    if {[regexp {^(.*)_[pn]$} $net -> base] && [lsearch $side_nets $base] >= 0} {
        set key $base
    }
    if {$net eq "inp" || $net eq "inn"} {set key in}
    return [expr {$track_top - $track_pitch * [dict get $track_index $key]}]
}

proc side_net {net suffix} {
    global side_nets
    if {$net eq "in"} {return [expr {$suffix eq "p" ? "inp" : "inn"}]}
    if {$net eq "hold"} {return hold_$suffix}
    if {[lsearch $side_nets $net] >= 0} {return ${net}_$suffix}
    return $net
}

# device table: cell, generator, w, l, nf, strip nets west to east, gate, ring
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

set centre_pmos [list \
    [list pw0p84 $pfet 0.84 0.15 1 {bot_release vdd} bot_clamp vdd] \
    [list pw2 $pfet 2 0.15 1 {bot_clamp vdd} release_delay vdd] \
    [list pw0p42l0p5 $pfet 0.42 0.5 1 {release_delay release_rail} vss vdd] \
    [list pw0p42 $pfet 0.42 0.15 1 {release_rail vdd} phi1_b vdd] \
    [list pw1l1 $pfet 1 1 1 {vdd vdd} release_delay vdd]]
set centre_nmos [list \
    [list nw0p42 $nfet 0.42 0.15 1 {release_delay vss} phi1_b vss] \
    [list nw2 $nfet 2 0.15 1 {bot_clamp vss} release_delay vss] \
    [list nw0p42 $nfet 0.42 0.15 1 {bot_release vss} bot_clamp vss]]

# one side, listed west to east on the p side (outside in)
set side_well [list \
    [list nw6nf4 $nfet 6 0.15 4 {in hold in hold in} gate well] \
    [list nw2 $nfet 2 0.15 1 {well in} gate well]]
set side_inner_a [list \
    [list nw1 $nfet 1 0.15 1 {well vss} phi2 vss] \
    [list nw8 $nfet 8 0.15 1 {gate mid} vdd vss] \
    [list nw4 $nfet 4 0.15 1 {mid vss} phi1_b vss]]
set side_pmos [list \
    [list pw6 $pfet 6 0.15 1 {gate top} pgate top] \
    [list pw6 $pfet 6 0.15 1 {top vdd} gate top] \
    [list pw0p42l0p5 $pfet 0.42 0.5 1 {pgate top} gate top]]
set side_inner_b [list \
    [list nw0p42 $nfet 0.42 0.15 1 {pgate bot} phi1 vss] \
    [list nw1 $nfet 1 0.15 1 {vdd pgate} phi1_b vss] \
    [list nw2 $nfet 2 0.15 1 {bot link} phi1 vss] \
    [list nw2 $nfet 2 0.15 1 {link in} bot_release vss] \
    [list nw2 $nfet 2 0.15 1 {bot vss} phi1_b vss] \
    [list nw6nf2 $nfet 6 0.15 2 {vss bot vss} bot_clamp vss]]

# nwell group and deep n-well spacing (um)
set group_gap 0.6
set well_gap 5.0


# centre: release delay, shared by both sides
set centre_width [expr {[row_width $centre_pmos] + $group_gap + [row_width $centre_nmos]}]
set mirror 1
set x [expr {-$centre_width / 2.0}]
set pmos_left $x
set x [row $centre_pmos $x p]
nwell_group $pmos_left $x
set x [expr {$x + $group_gap}]
set x [row $centre_nmos $x p]

# both sides, the n side as the mirror image of the p side
set side_width [expr {[row_width $side_inner_b] + [row_width $side_pmos] + [row_width $side_inner_a] \
    + 2 * $group_gap}]
set well_width [row_width $side_well]

# The deep n-well ring must clear every other n-well by 4.5 um.
proc deep_nwell {x1 x2} {
    global row_top mirror
    set dx1 [expr {$x1 - 2.0}]
    set dx2 [expr {$x2 - 1.3 + 2.0}]
    set dy1 -2.0
    set dy2 [expr {$row_top + 2.0}]
    if {$mirror > 0} {
        box values ${dx1}um ${dy1}um ${dx2}um ${dy2}um
    } else {
        box values [expr {-$dx2}]um ${dy1}um [expr {-$dx1}]um ${dy2}um
    }
    sky130::deep_nwell_draw
    mcon [expr {$dx1 - 0.03}] [expr {$dy1 - 0.03}]
    stub vdd [expr {$dx1 - 0.03}] [expr {$dy1 - 0.03}]
}

foreach suffix {p n} sign {1 -1} {
    set mirror $sign
    set x [expr {-$centre_width / 2.0 - $group_gap - $side_width}]
    set x [row $side_inner_a $x $suffix]
    set x [expr {$x + $group_gap}]
    set pmos_left $x
    set x [row $side_pmos $x $suffix]
    nwell_group $pmos_left $x
    set x [expr {$x + $group_gap}]
    set x [row $side_inner_b $x $suffix]
    set well_left [expr {-$centre_width / 2.0 - $group_gap - $side_width - $well_gap - $well_width}]
    set x [row $side_well $well_left $suffix]
    deep_nwell $well_left $x
}
set mirror 1


set vss_y [track_y vss]
set mirror 1

# hold array
# Four columns of two nets (p n n p) give both sides a common centroid, and a ring of
# dummies with both plates on vss sits around them. Each column's top plates are strapped
# on metal 4 and leave through a lane beside the column.
set hold [cap_cell hold_unit $hold_side]
lassign [dict get $hold extent] hx1 hy1 hx2 hy2
set pitch_x [expr {$hx2 - $hx1 + 1.6}]
set pitch_y [expr {$hy2 - $hy1 + 1.0}]
set array_top [expr {$vss_y - 1.0}]
set column_nets {vss hold_p hold_n hold_n hold_p vss}
for {set column 0} {$column < 6} {incr column} {
    set xc [expr {($column - 2.5) * $pitch_x}]
    set flip [expr {$column >= 3}]
    set net [lindex $column_nets $column]
    lassign [flip_x [dict get $hold plate] $flip] px1 py1 px2 py2
    lassign [flip_x [dict get $hold bottom] $flip] bx1 by1 bx2 by2
    for {set row 0} {$row < 6} {incr row} {
        set yc [expr {$array_top - $hy2 - $row * $pitch_y}]
        place_cap hold_unit $xc $yc $flip
        set dummy [expr {$net eq "vss" || $row == 0 || $row == 5}]
        if {$dummy} {
            # top plate to the bottom-plate contact
            if {$flip} {
                rect metal4 [expr {$xc + $bx1}] [expr {$yc - 1.0}] [expr {$xc + $px1 + 0.1}] [expr {$yc + 1.0}]
            } else {
                rect metal4 [expr {$xc + $px2 - 0.1}] [expr {$yc - 1.0}] [expr {$xc + $bx2}] [expr {$yc + 1.0}]
            }
        } elseif {$row < 4} {
            # strap over the plate and across to the unit below
            set strap_x [expr {$xc + ($px1 + $px2) / 2.0}]
            rect metal4 [expr {$strap_x - 2.0}] [expr {$yc + $py1}] [expr {$strap_x + 2.0}] \
                [expr {$yc + $py2 + 1.0}]
            rect metal4 [expr {$strap_x - 2.0}] [expr {$yc - $pitch_y + $py2 - 0.1}] [expr {$strap_x + 2.0}] \
                [expr {$yc + $py1 + 0.1}]
        }
        if {!$dummy && $row == 1} {
            # tab to the lane and up to the channel
            if {$flip} {
                set lane [expr {$xc + $px2 + 0.75}]
                rect metal4 [expr {$xc + $px2 - 0.1}] [expr {$yc - 1.0}] [expr {$lane + 0.3}] [expr {$yc + 1.0}]
            } else {
                set lane [expr {$xc + $px1 - 0.75}]
                rect metal4 [expr {$lane - 0.3}] [expr {$yc - 1.0}] [expr {$xc + $px1 + 0.1}] [expr {$yc + 1.0}]
            }
            riser $net $lane [expr {$yc - 1.0}] 0.6
        }
    }
}
set array_bottom [expr {$array_top - $hy2 + $hy1 - 5 * $pitch_y}]
set array_right [expr {2.5 * $pitch_x + $hx2}]
# bottom plates joined into one sheet up to the vss track
rect metal3 [expr {-$array_right}] $array_bottom $array_right $vss_y
add_pin vss [expr {-$array_right}]
add_pin vss $array_right

# bootstrap capacitors, the n side mirrored
set cboot [cap_cell cboot_unit $cboot_side]
lassign [dict get $cboot extent] cx1 cy1 cx2 cy2
foreach suffix {p n} sign {1 -1} {
    set mirror $sign
    set flip [expr {$sign < 0}]
    set xc [expr {-$array_right - 1.5 - $cx2}]
    set yc [expr {$vss_y - 2.0 - $cy2}]
    place_cap cboot_unit [expr {$sign * $xc}] $yc $flip
    lassign [dict get $cboot plate] px1 py1 px2 py2
    lassign [dict get $cboot bottom] bx1 by1 bx2 by2
    riser top_$suffix [expr {$xc + ($px1 + $px2) / 2.0}] [expr {$yc + $py2 - 0.1}] 1.0
    riser bot_$suffix [expr {$xc + ($bx1 + $bx2) / 2.0}] [expr {$yc + $by2 - 0.1}] [expr {$bx2 - $bx1 + 0.16}]
}
set mirror 1

# channel tracks, each labelled at its west end
set label_x [dict create]
dict for {net ends} [draw_tracks] {
    dict set label_x $net [expr {[lindex $ends 0] + 0.1}]
}

finish_cell reith_sampler {vdd vss inp inn hold_p hold_n phi1 phi1_b phi2} \
    {well_p well_n gate_p gate_n top_p top_n} $label_x
