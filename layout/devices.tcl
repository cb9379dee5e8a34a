# Drawing procedures shared by the REITH layout scripts

# One internal unit is 5 nm (magscale 1 2).
set unit 0.005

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

# n-well around a group of PMOS from x1 to the end of the last one's gate lane
proc nwell_group {x1 x2} {
    global row_top
    rect nwell [expr {$x1 - 0.3}] -0.3 [expr {$x2 - 1.3 + 0.3}] [expr {$row_top + 0.3}]
}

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

# Opens the build cell of a layout in its own folder under build/layout. The folder and the
# cell's GDS are removed first, because cells left from an earlier run would be loaded and
# drawn over, and a stale GDS would pass for a new one.
proc start_cell {cell} {
    global build_cell
    set folder build/layout/$cell
    file delete -force $folder build/layout/$cell.gds
    file mkdir $folder
    cd $folder
    snap internal
    set build_cell ${cell}_build
    load $build_cell -silent
}

# Draws each net's channel track across its pins and returns the track's ends.
proc draw_tracks {} {
    global pins
    set ends [dict create]
    dict for {net xs} $pins {
        set y [track_y $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
        rect metal3 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
        dict set ends $net [list $x1 $x2]
    }
    return $ends
}

# Flattens the build cell into the leaf cell, labels the given nets on their tracks at the
# given x, makes the ports in the schematic's order and writes the GDS beside the folder.
proc finish_cell {cell ports inner label_x} {
    select top cell
    flatten $cell
    load $cell
    set index 1
    foreach net [concat $ports $inner] {
        set y [track_y $net]
        set x [dict get $label_x $net]
        box values ${x}um [expr {$y - 0.2}]um [expr {$x + 0.3}]um [expr {$y + 0.2}]um
        label $net c metal3
        if {$net in $ports} {
            port make $index
            port use [expr {$net eq "vdd" ? "power" : ($net eq "vss" ? "ground" : "signal")}]
            incr index
        }
    }
    select top cell
    save $cell
    gds write ../$cell.gds
    quit -noprompt
}
