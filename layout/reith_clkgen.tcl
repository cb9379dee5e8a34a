# REITH clock driver layout: the stages in signal order, the phase drivers on the east side

source [file join [file dirname [file normalize [info script]]] devices.tcl]
start_cell reith_clkgen

# channel tracks under the device row, top first, one per net
# The long nets around the phase drivers take the top tracks, whose stubs are the shortest.
# hold_slow and track_b run beside a supply track, because either is held only weakly at a rail
# for part of the cycle. Beside phi1_b_nand, hold_slow was kicked 81 mV over vdd as track started,
# past the overstress limit of the phi2 driver.
set track_top -3.0
set track_pitch 0.9
set track_order {phi2 hold_slow vss hold_nand track track_b vdd phi1 phi1_b_nand track_delay phi1_b
    phi1_off track_early track_slow hold_delay track_nand clk_b clk_buf input_stack track_stack
    hold_stack phi1_b_stack track_starve hold_starve clk run}
set track_index [dict create]
set index 0
foreach name $track_order {
    dict set track_index $name $index
    incr index
}

proc track_y {net} {
    global track_top track_pitch track_index
    return [expr {$track_top - $track_pitch * [dict get $track_index $net]}]
}

proc side_net {net suffix} {
    return $net
}

# device table: cell, generator, w, l, nf, strip nets west to east, gate, ring
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# stages west to east, each its PMOS group and its NMOS group
set stages [list \
    [list \
        [list [list pw1p26 $pfet 1.26 0.15 1 {clk_b vdd} clk vdd] \
            [list pw1p26 $pfet 1.26 0.15 1 {vdd clk_b} run vdd]] \
        [list [list nw0p84 $nfet 0.84 0.15 1 {clk_b input_stack} run vss] \
            [list nw0p84 $nfet 0.84 0.15 1 {input_stack vss} clk vss]]] \
    [list \
        [list [list pw2p52 $pfet 2.52 0.15 1 {clk_buf vdd} clk_b vdd]] \
        [list [list nw1p26 $nfet 1.26 0.15 1 {clk_buf vss} clk_b vss]]] \
    [list \
        [list [list pw2 $pfet 2 0.15 1 {track_b vdd} clk_buf vdd]] \
        [list [list nw1p5 $nfet 1.5 0.15 1 {track_b vss} clk_buf vss]]] \
    [list \
        [list [list pw2 $pfet 2 0.15 1 {track vdd} track_b vdd]] \
        [list [list nw1 $nfet 1 0.15 1 {track vss} track_b vss]]] \
    [list \
        [list [list pw1 $pfet 1 0.15 1 {track_nand vdd} hold_slow vdd] \
            [list pw1 $pfet 1 0.15 1 {vdd track_nand} track vdd]] \
        [list [list nw1p5 $nfet 1.5 0.15 1 {track_nand track_stack} hold_slow vss] \
            [list nw1p5 $nfet 1.5 0.15 1 {track_stack vss} track vss] \
            [list nw2l0p5 $nfet 2 0.5 1 {vss vss} track_nand vss]]] \
    [list \
        [list [list pw1p5 $pfet 1.5 0.15 1 {track_delay vdd} track_nand vdd]] \
        [list [list nw0p84 $nfet 0.84 0.15 1 {track_delay vss} track_nand vss] \
            [list nw2l0p5 $nfet 2 0.5 1 {vss vss} track_delay vss]]] \
    [list \
        [list [list pw1 $pfet 1 0.15 1 {track_slow vdd} track_delay vdd]] \
        [list [list nw0p75 $nfet 0.75 0.15 1 {track_slow track_starve} track_delay vss] \
            [list nw1p1l1p2 $nfet 1.1 1.2 1 {track_starve vss} vdd vss]]] \
    [list \
        [list [list pw1 $pfet 1 0.15 1 {track_early vdd} track_delay vdd]] \
        [list [list nw1p5 $nfet 1.5 0.15 1 {track_early vss} track_delay vss]]] \
    [list \
        [list [list pw3p25 $pfet 3.25 0.15 1 {phi1_off vdd} phi1 vdd]] \
        [list [list nw2 $nfet 2 0.15 1 {phi1_off vss} phi1 vss]]] \
    [list \
        [list [list pw4 $pfet 4 0.15 1 {phi1_b_nand vdd} phi1_off vdd] \
            [list pw4 $pfet 4 0.15 1 {vdd phi1_b_nand} track_early vdd]] \
        [list [list nw2 $nfet 2 0.15 1 {phi1_b_nand phi1_b_stack} phi1_off vss] \
            [list nw2 $nfet 2 0.15 1 {phi1_b_stack vss} track_early vss]]] \
    [list \
        [list [list pw0p5 $pfet 0.5 0.15 1 {hold_nand vdd} phi1_b vdd] \
            [list pw0p5 $pfet 0.5 0.15 1 {vdd hold_nand} track_b vdd]] \
        [list [list nw1p5 $nfet 1.5 0.15 1 {hold_nand hold_stack} phi1_b vss] \
            [list nw1p5 $nfet 1.5 0.15 1 {hold_stack vss} track_b vss] \
            [list nw2l0p5 $nfet 2 0.5 1 {vss vss} hold_nand vss]]] \
    [list \
        [list [list pw1p5 $pfet 1.5 0.15 1 {hold_delay vdd} hold_nand vdd] \
            [list pw2l0p5 $pfet 2 0.5 1 {vdd vdd} hold_delay vdd]] \
        [list [list nw0p42 $nfet 0.42 0.15 1 {hold_delay vss} hold_nand vss] \
            [list nw2l0p5 $nfet 2 0.5 1 {vss vss} hold_delay vss]]] \
    [list \
        [list [list pw1 $pfet 1 0.15 1 {hold_slow vdd} hold_delay vdd]] \
        [list [list nw0p75 $nfet 0.75 0.15 1 {hold_slow hold_starve} hold_delay vss] \
            [list nw2l1p2 $nfet 2 1.2 1 {hold_starve vss} vdd vss]]] \
    [list \
        [list [list pw8 $pfet 8 0.15 1 {phi1 vdd} track_slow vdd] \
            [list pw8 $pfet 8 0.15 1 {phi1_b vdd} phi1_b_nand vdd] \
            [list pw8 $pfet 8 0.15 1 {phi2 vdd} hold_slow vdd]] \
        [list [list nw4 $nfet 4 0.15 1 {phi1 vss} track_slow vss] \
            [list nw8 $nfet 8 0.15 1 {phi1_b vss} phi1_b_nand vss] \
            [list nw4 $nfet 4 0.15 1 {phi2 vss} hold_slow vss]]]]

# damping MIMs below the channel, west to east: net and side (um)
set caps {run 3 input_stack 4 clk_b 3 clk_buf 3 track_b 2 track 4 track_early 2 phi1_off 3 phi1_b_nand 3}

# stages
set group_gap 0.6
set x 0
foreach stage $stages {
    lassign $stage pmos nmos
    set pmos_left $x
    set x [row $pmos $x {}]
    nwell_group $pmos_left $x
    set x [expr {$x + $group_gap}]
    set x [row $nmos $x {}]
    set x [expr {$x + $group_gap}]
}

# capacitors
# Each sits below its net's first device, as far as its western neighbour allows, and its top
# plate rises on metal 4 to its track. The bottom plates are joined by one metal 3 sheet, which
# rises to the vss track from each bottom-plate contact.
set cap_top [expr {[track_y [lindex $track_order end]] - 1.5}]
set cap_bottom 0
set x 0
foreach {net side} $caps {
    set cap [cap_cell cap_$side $side]
    lassign [dict get $cap extent] cx1 cy1 cx2 cy2
    lassign [dict get $cap plate] px1 py1 px2 py2
    lassign [dict get $cap bottom] bx1 by1 bx2 by2
    set plate_x [expr {($px1 + $px2) / 2.0}]
    set first [tcl::mathfunc::min {*}[dict get $pins $net]]
    set xc [expr {max($x - $cx1, $first - $plate_x)}]
    set yc [expr {$cap_top - $cy2}]
    place_cap cap_$side $xc $yc 0
    riser $net [expr {$xc + $plate_x}] [expr {$yc + $py2 - 0.1}] 1.0
    riser vss [expr {$xc + ($bx1 + $bx2) / 2.0}] [expr {$yc + $by2 - 0.1}] [expr {$bx2 - $bx1 + 0.16}]
    set cap_bottom [expr {min($cap_bottom, $yc + $cy1)}]
    set x [expr {$xc + $cx2 + 2.0}]
}
rect metal3 0 $cap_bottom [expr {$x - 2.0}] $cap_top

# channel tracks; clk and run enter from the west, the phases leave to the east
set track_ends [draw_tracks]
set label_x [dict create]
dict for {net ends} $track_ends {
    lassign $ends x1 x2
    dict set label_x $net [expr {$net in {phi1 phi1_b phi2} ? $x2 - 0.4 : $x1 + 0.1}]
}

finish_cell reith_clkgen {vdd vss clk run phi1 phi1_b phi2} {} $label_x
