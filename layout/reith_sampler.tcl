# REITH sampler layout: both bootstrapped switches, their bootstrap capacitors and the hold array

# Cells left from an earlier run would be loaded and drawn over, so start empty.
set build_dir build/layout
file delete -force $build_dir
file mkdir $build_dir
cd $build_dir
snap internal

# bootstrap and hold capacitor sides (um), as in the schematic
set cboot_side 16.0
set hold_side 11.03

# One internal unit is 5 nm (magscale 1 2).
set unit 0.005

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

# Drawing helpers work in the p side's coordinates, and mirror = -1 draws the n side.
set mirror 1
set pins [dict create]

proc rect {layer x1 y1 x2 y2} {
    global mirror
    if {$mirror < 0} {
        set left [expr {-$x2}]
        set x2 [expr {-$x1}]
        set x1 $left
    }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc actual_x {x} {
    global mirror
    return [expr {$mirror * $x}]
}

proc mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.16}] [expr {$y - 0.21}] [expr {$x + 0.16}] [expr {$y + 0.21}]
    rect metal4 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc add_pin {net x} {
    global pins
    dict lappend pins $net [actual_x $x]
}

# metal 2 from a via 1 at (x, y) down to the net's track
proc stub {net x y} {
    via1 $x $y
    set ty [track_y $net]
    rect metal2 [expr {$x - 0.13}] $ty [expr {$x + 0.13}] $y
    via2 $x $ty
    add_pin $net $x
}

# metal 4 from (x, y) up to the net's track
proc riser {net x y width} {
    set ty [track_y $net]
    set half [expr {$width / 2.0}]
    rect metal4 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$ty + 0.21}]
    via3 $x $ty
    add_pin $net $x
}

# device cells from the kit's generators
# The generators draw at the origin of the edit cell, so each device is made once as its own
# cell, its pins are read back from the saved file, and its instances are flattened at the end.
proc read_rects {path} {
    global unit
    set rects [dict create]
    set layer ""
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
        if {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict set rects bbox [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    close $file
    return $rects
}

proc make_cell {cell type params} {
    global devices
    if {[info exists devices($cell)]} {return $devices($cell)}
    load $cell -silent
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    save $cell
    set devices($cell) [read_rects $cell.mag]
    global build_cell
    if {[info exists build_cell]} {load $build_cell}
    return $devices($cell)
}

# Pins of a MOS cell: source and drain strips west to east, gate pads above and below.
proc mos_pins {rects} {
    set gate_y1 1e9
    set gate_y2 -1e9
    foreach layer {nmos pmos} {
        if {![dict exists $rects $layer]} continue
        foreach r [dict get $rects $layer] {
            set gate_y1 [expr {min($gate_y1, [lindex $r 1])}]
            set gate_y2 [expr {max($gate_y2, [lindex $r 3])}]
        }
    }
    set strips {}
    set top {}
    set bottom {}
    foreach r [dict get $rects viali] {
        lassign $r x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0}]
        set yc [expr {($y1 + $y2) / 2.0}]
        if {$yc > $gate_y2} {
            lappend top [list $xc $y1 $y2]
        } elseif {$yc < $gate_y1} {
            lappend bottom [list $xc $y1 $y2]
        } else {
            lappend strips [list $xc $y1 $y2]
        }
    }
    return [list [lsort -real -index 0 $strips] $top $bottom]
}

# Places a MOS whose guard ring starts at x_left with its bottom edge on y = 0, wires its
# strips, gate and ring down to the channel, and returns the x after its gate lane.
proc mos {cell type w l nf strip_nets gate ring_net x_left} {
    global mirror
    set params [list w $w l $l nf $nf guard 1 topc 1 botc 0]
    set rects [make_cell $cell $type $params]
    lassign [dict get $rects bbox] fx1 fy1 fx2 fy2
    set ring_width [expr {$fx2 - $fx1 + 0.17}]
    set ox [expr {$x_left + 0.085 - $fx1}]
    set oy [expr {-$fy1}]
    if {$mirror > 0} {
        getcell $cell child 0 0 parent ${ox}um ${oy}um
    } else {
        getcell $cell child 0 0 parent [expr {-$ox}]um ${oy}um h
    }
    set lane [expr {$x_left + $ring_width + 0.65}]
    lassign [mos_pins $rects] strips top bottom

    # source and drain
    foreach strip $strips net $strip_nets {
        lassign $strip xc y1 y2
        stub $net [expr {$ox + $xc}] [expr {$oy + $y1 + 0.13}]
    }

    # gate bars to the lane
    set gate_top -1e9
    foreach pads [list $top $bottom] {
        if {[llength $pads] == 0} continue
        set xs {}
        foreach pad $pads {lappend xs [lindex $pad 0]}
        lassign [lindex $pads 0] xc y1 y2
        set bar_x1 [expr {$ox + [tcl::mathfunc::min {*}$xs] - 0.145}]
        rect metal1 $bar_x1 [expr {$oy + $y1 - 0.03}] [expr {$lane + 0.13}] [expr {$oy + $y2 + 0.03}]
        set gate_top [expr {max($gate_top, $oy + $y2 + 0.03)}]
    }
    rect metal1 [expr {$lane - 0.13}] -0.86 [expr {$lane + 0.13}] $gate_top
    stub $gate $lane -0.7

    # guard ring
    mcon [expr {$x_left + 0.085}] 0
    stub $ring_net [expr {$x_left + 0.085}] 0

    set ring_top [expr {$fy2 - $fy1 + 0.085}]
    return [list [expr {$lane + 0.65}] $ring_top]
}

# Places a row of devices from x_left eastwards and returns the x after the last. The
# height of its tallest ring is left in row_top.
proc row {devices x_left suffix} {
    global row_top
    set row_top 0
    set x $x_left
    foreach device $devices {
        lassign $device cell type w l nf strip_nets gate ring_net
        set nets {}
        foreach net $strip_nets {lappend nets [side_net $net $suffix]}
        lassign [mos $cell $type $w $l $nf $nets [side_net $gate $suffix] [side_net $ring_net $suffix] $x] x top
        set row_top [expr {max($row_top, $top)}]
    }
    return $x
}

proc side_net {net suffix} {
    global side_nets
    if {$net eq "in"} {return [expr {$suffix eq "p" ? "inp" : "inn"}]}
    if {$net eq "hold"} {return hold_$suffix}
    if {[lsearch $side_nets $net] >= 0} {return ${net}_$suffix}
    return $net
}

proc row_width {devices} {
    set width 0
    foreach device $devices {
        lassign $device cell type w l nf
        set rects [make_cell $cell $type [list w $w l $l nf $nf guard 1 topc 1 botc 0]]
        lassign [dict get $rects bbox] fx1 fy1 fx2 fy2
        set width [expr {$width + $fx2 - $fx1 + 0.17 + 1.3}]
    }
    return $width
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

# all drawing goes into a build cell that is flattened at the end
set build_cell reith_sampler_build
load $build_cell -silent

# nwell group and deep n-well spacing (um)
set group_gap 0.6
set well_gap 5.0

proc nwell_group {x1 x2} {
    global row_top
    rect nwell [expr {$x1 - 0.3}] -0.3 [expr {$x2 - 1.3 + 0.3}] [expr {$row_top + 0.3}]
}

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

# capacitor cells
proc cap_cell {cell side} {
    set rects [make_cell $cell sky130_fd_pr__cap_mim_m3_1 [list w $side l $side]]
    set plate [lindex [dict get $rects mimcapcontact] 0]
    set bottom [lindex [dict get $rects via3] 0]
    set x1 1e9
    set y1 1e9
    set x2 -1e9
    set y2 -1e9
    foreach r [dict get $rects metal3] {
        set x1 [expr {min($x1, [lindex $r 0])}]
        set y1 [expr {min($y1, [lindex $r 1])}]
        set x2 [expr {max($x2, [lindex $r 2])}]
        set y2 [expr {max($y2, [lindex $r 3])}]
    }
    return [dict create plate $plate bottom $bottom extent [list $x1 $y1 $x2 $y2]]
}

# Places a capacitor cell centred at (x, y), flipped when flip is 1, in actual coordinates.
proc place_cap {cell x y flip} {
    if {$flip} {
        getcell $cell child 0 0 parent ${x}um ${y}um h
    } else {
        getcell $cell child 0 0 parent ${x}um ${y}um
    }
}

proc flip_x {box flip} {
    lassign $box x1 y1 x2 y2
    if {$flip} {return [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]}
    return $box
}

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

# channel tracks
dict for {net xs} $pins {
    set y [track_y $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
    rect metal3 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
    set track_end($net) $x1
}

# flatten into the leaf cell
select top cell
flatten reith_sampler
load reith_sampler

# labels on the tracks, ports in the schematic's order
set ports {vdd vss inp inn hold_p hold_n phi1 phi1_b phi2}
set inner {well_p well_n gate_p gate_n top_p top_n}
foreach net [concat $ports $inner] {
    set y [track_y $net]
    set x [expr {$track_end($net) + 0.1}]
    box values ${x}um [expr {$y - 0.2}]um [expr {$x + 0.3}]um [expr {$y + 0.2}]um
    label $net c metal3
}
set index 1
foreach net $ports {
    set y [track_y $net]
    set x [expr {$track_end($net) + 0.1}]
    box values ${x}um [expr {$y - 0.2}]um [expr {$x + 0.3}]um [expr {$y + 0.2}]um
    port make $index
    port use [expr {$net eq "vdd" ? "power" : ($net eq "vss" ? "ground" : "signal")}]
    incr index
}

select top cell
save reith_sampler
gds write reith_sampler.gds
quit -noprompt
