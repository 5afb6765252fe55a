# device sizes, as in the schematic
set tail_width 2
set tail_length 1
set tail_count 40
set pair_width 200
set pair_length 0.35
set pair_fingers 20
set common_gate_width 5
set common_gate_length 0.15
set common_gate_fingers 2
set load_width 2.4
set load_length 0.6
set load_count 8
set sink_width 1
set sink_length 2
set sink_count 12
set feedback_width 6
set feedback_length 0.5
set degeneration_width 1.41
set degeneration_length 8
set damping_size 3

# rows per group
set tail_rows 2
set sink_rows 3

load preamp
box values 0 0 0 0

proc um {value} {
    format %.3fum $value
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc place {device x y orient args} {
    box values 0 0 0 0
    set cell [magic::gencell_makecell sky130::$device {*}$args]
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

proc via1 {x y1 y2} {
    box values [um [expr {$x - 0.13}]] [um $y1] [um [expr {$x + 0.13}]] [um $y2]
    sky130::via1_draw
}

proc via2 {x y1 y2} {
    box values [um [expr {$x - 0.14}]] [um $y1] [um [expr {$x + 0.14}]] [um $y2]
    sky130::via2_draw
}

proc pad_via1 {x y} {
    via1 $x [expr {$y - 0.13}] [expr {$y + 0.13}]
}

proc pad_via2 {x y} {
    via2 $x [expr {$y - 0.14}] [expr {$y + 0.14}]
}

proc m3_line {x y1 y2} {
    rect m3 [expr {$x - 0.19}] $y1 [expr {$x + 0.19}] $y2
}

proc net_label {name layer x y} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] \
        [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
}

proc pin {name layer x y} {
    net_label $name $layer $x $y
    port make
}

# one side of a tap ring, with contacts short of the corners
proc tap_side {kind x1 y1 x2 y2} {
    rect ${kind}sd $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect mcon [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
        rect ${kind}sc [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
        rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
        rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.5}] [expr {$x + 0.085}] [expr {$y2 - 0.5}]
        rect ${kind}sc [expr {$x - 0.085}] [expr {$y1 + 0.5}] [expr {$x + 0.085}] [expr {$y2 - 0.5}]
        rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
        rect m1 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    }
}

proc tap_ring {kind x1 y1 x2 y2} {
    tap_side $kind [expr {$x1 - 0.205}] [expr {$y2 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
    tap_side $kind [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y1 + 0.205}]
    tap_side $kind [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x1 + 0.205}] [expr {$y2 + 0.205}]
    tap_side $kind [expr {$x2 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
}

# finger pitch of a generated row. the generators space fingers shorter than 0.185 um
# as if they were that long
proc pitch {length} {
    set contact [dict get $sky130::ruleset gate_to_diffcont]
    set half [expr {max($length, 0.185) / 2.0 + $contact}]
    expr {2 * round($half / 0.005) * 0.005}
}

# gate contact offset beyond the diffusion edge
set nfet_pad 0.275
set pfet_pad 0.32

# the bars that join a row's gate contacts reach this far past the diffusion
proc row_half {width pad} {
    expr {$width / 2.0 + $pad + 0.265}
}

proc gate_bars {x1 x2 y width pad} {
    set edge [expr {$width / 2.0 + $pad}]
    rect m1 $x1 [expr {$y + $edge - 0.115}] $x2 [expr {$y + $edge + 0.265}]
    rect m1 $x1 [expr {$y - $edge + 0.115}] $x2 [expr {$y - $edge - 0.265}]
}

# fingers per row, longest first
proc split_rows {count rows} {
    set per_row [expr {($count + $rows - 1) / $rows}]
    set result {}
    while {$count > 0} {
        lappend result [expr {min($per_row, $count)}]
        incr count -$per_row
    }
    return $result
}

set tail_pitch [pitch $tail_length]
set pair_pitch [pitch $pair_length]
set common_gate_pitch [pitch $common_gate_length]
set load_pitch [pitch $load_length]
set sink_pitch [pitch $sink_length]
set feedback_contact [expr {[pitch $feedback_length] / 2.0}]

set pair_finger_width [expr {double($pair_width) / $pair_fingers}]
set common_gate_finger_width [expr {double($common_gate_width) / $common_gate_fingers}]
set pair_total [expr {2 * $pair_fingers}]
set pair_end [expr {$pair_total / 2.0 * $pair_pitch}]
set tail_rows_list [split_rows $tail_count $tail_rows]
set tail_end [expr {[lindex $tail_rows_list 0] / 2.0 * $tail_pitch}]
set sink_rows_list [split_rows $sink_count $sink_rows]

# input pair units of two fingers around a shared drain, ABBA about the axis.
# pair_fingers must be even. with an odd number of units a side the pattern cannot mirror
# exactly, so the unit just right of the axis changes sides
set units $pair_fingers
set half_units [expr {$units / 2}]
set pattern {}
for {set unit 0} {$unit < $half_units} {incr unit} {
    lappend pattern [lindex {A B B A} [expr {$unit % 4}]]
}
set pattern [concat $pattern [lreverse $pattern]]
if {[llength [lsearch -all $pattern A]] > $half_units} {
    lset pattern $half_units B
}

# shorted dummies sit one diffusion space beyond each end of the pair row
set dummy_offset [expr {$pair_end + 0.57 + $pair_pitch / 2.0}]
set dummy_outer [expr {$dummy_offset + $pair_pitch / 2.0 + 0.145}]

# horizontal plan
set drop_x $pair_end
set feedback_x [expr {$drop_x - 1.0}]
set common_gate_x [expr {$feedback_x - 2.2}]
set inner_edge 0.6
set nwell_ring_x [expr {max($dummy_outer, $tail_end + 0.6) + 0.65}]
set degeneration_half [expr {$degeneration_length / 2.0 + 2.855}]
set degeneration_x [expr {$degeneration_half + 0.345}]
set sink_outer [expr {$inner_edge + [lindex $sink_rows_list 0] * $sink_pitch + 0.29}]
set psub_ring_x [expr {max(max($degeneration_x + $degeneration_half, $sink_outer), $drop_x + 0.2) + 0.55}]

# vertical plan, from the top
set nwell_top 0.0
set tail_half [row_half $tail_width $pfet_pad]
set tail_y {}
set y [expr {$nwell_top - 0.75 - $tail_half}]
foreach count $tail_rows_list {
    lappend tail_y $y
    set y [expr {$y - 2 * $tail_half - 0.4}]
}
set pair_half [row_half $pair_finger_width $pfet_pad]
set pair_y [expr {[lindex $tail_y end] - $tail_half - 0.6 - $pair_half}]
set load_half [row_half $load_width $pfet_pad]
set load_y [expr {$pair_y - $pair_half - 0.7 - $load_half}]
set nwell_bottom [expr {$load_y - $load_half - 0.75}]
set psub_top [expr {$nwell_bottom - 1.3}]
set n1_half [expr {max($feedback_width, $common_gate_finger_width) / 2.0 + $nfet_pad + 0.3}]
set n1_y [expr {$psub_top - 0.75 - $n1_half}]
set sink_half [row_half $sink_width $nfet_pad]
set sink_y {}
set y [expr {$n1_y - $n1_half - 0.6 - $sink_half}]
foreach count $sink_rows_list {
    lappend sink_y $y
    set y [expr {$y - 2 * $sink_half - 0.4}]
}
set degeneration_y [expr {[lindex $sink_y end] - $sink_half - 0.6 - 1.48}]
set psub_bottom [expr {$degeneration_y - 1.48 - 0.55}]

# wells and taps
rect nwell [expr {-$nwell_ring_x - 0.6}] [expr {$nwell_bottom - 0.6}] \
    [expr {$nwell_ring_x + 0.6}] [expr {$nwell_top + 0.6}]
tap_ring n [expr {-$nwell_ring_x}] $nwell_bottom $nwell_ring_x $nwell_top
tap_ring p [expr {-$psub_ring_x}] $psub_bottom $psub_ring_x $psub_top

# tail
foreach count $tail_rows_list y $tail_y {
    place sky130_fd_pr__pfet_01v8 0 $y 0 w $tail_width l $tail_length nf $count guard 0
    set left [expr {-$count / 2.0 * $tail_pitch}]
    for {set j 0} {$j <= $count} {incr j} {
        set x [expr {$left + $j * $tail_pitch}]
        if {$j % 2} {
            via1 $x [expr {$y - 0.8}] [expr {$y - 0.2}]
        } else {
            via1 $x [expr {$y + 0.2}] [expr {$y + 0.8}]
        }
    }
    rect m2 [expr {-$nwell_ring_x}] [expr {$y + 0.15}] $nwell_ring_x [expr {$y + 0.85}]
    rect m2 $left [expr {$y - 0.85}] [expr {-$left}] [expr {$y - 0.15}]
    foreach x [list [expr {-$nwell_ring_x}] $nwell_ring_x] {
        via1 $x [expr {$y + 0.2}] [expr {$y + 0.8}]
    }
    gate_bars [expr {-$tail_end - 0.65}] [expr {$tail_end + 0.65}] $y $tail_width $pfet_pad
}
set tail_top [expr {[lindex $tail_y 0] + $tail_half}]
set tail_bottom [expr {[lindex $tail_y end] - $tail_half}]
foreach x [list [expr {-$tail_end - 0.5}] [expr {$tail_end + 0.5}]] {
    rect m1 [expr {$x - 0.15}] $tail_bottom [expr {$x + 0.15}] $tail_top
}

# input pair, with source metal only in the top band and drain metal only below it, which
# keeps the long strips from facing each other on metal1 and loading the summing nodes
place sky130_fd_pr__pfet_01v8_lvt 0 $pair_y 0 \
    w $pair_finger_width l $pair_length nf $pair_total guard 0 viadrn -35 viasrc +60
set strip [expr {$pair_finger_width / 2.0}]
set source_bus [list [expr {$pair_y + $strip - 2.4}] [expr {$pair_y + $strip - 1.4}]]
set xn_bus [list [expr {$pair_y - 0.3}] [expr {$pair_y + 0.3}]]
set xp_bus [list [expr {$pair_y - $strip + 1.4}] [expr {$pair_y - $strip + 2.0}]]
set gate_top [expr {$pair_y + $strip + $pfet_pad}]
set gate_bottom [expr {$pair_y - $strip - $pfet_pad}]
set xp_extent {}
set xn_extent {}
for {set unit 0} {$unit < $units} {incr unit} {
    set drain [expr {-$pair_end + (2 * $unit + 1) * $pair_pitch}]
    set fingers [list [expr {$drain - $pair_pitch / 2.0}] [expr {$drain + $pair_pitch / 2.0}]]
    foreach y [list $gate_top $gate_bottom] {
        rect m1 [expr {$drain - $pair_pitch / 2.0 - 0.155}] [expr {$y - 0.115}] \
            [expr {$drain + $pair_pitch / 2.0 + 0.155}] [expr {$y + 0.115}]
    }
    if {[lindex $pattern $unit] eq "A"} {
        via1 $drain [expr {[lindex $xp_bus 0] + 0.05}] [expr {[lindex $xp_bus 1] - 0.05}]
        lappend xp_extent $drain
        foreach x $fingers {pad_via1 $x [expr {$gate_top + 0.06}]}
    } else {
        via1 $drain [expr {[lindex $xn_bus 0] + 0.05}] [expr {[lindex $xn_bus 1] - 0.05}]
        lappend xn_extent $drain
        foreach x $fingers {pad_via1 $x [expr {$gate_bottom - 0.06}]}
    }
}
for {set j 0} {$j <= $pair_total} {incr j 2} {
    via1 [expr {-$pair_end + $j * $pair_pitch}] \
        [expr {[lindex $source_bus 0] + 0.05}] [expr {[lindex $source_bus 1] - 0.05}]
}
rect m2 [expr {-$pair_end - 0.13}] [lindex $source_bus 0] [expr {$pair_end + 0.13}] [lindex $source_bus 1]
rect m2 [expr {-$drop_x - 0.2}] [lindex $xp_bus 0] \
    [expr {[tcl::mathfunc::max {*}$xp_extent] + 0.13}] [lindex $xp_bus 1]
rect m2 [expr {[tcl::mathfunc::min {*}$xn_extent] - 0.13}] [lindex $xn_bus 0] \
    [expr {$drop_x + 0.2}] [lindex $xn_bus 1]
set inn_bus [list [expr {$gate_top - 0.12}] [expr {$gate_top + 0.6}]]
set inp_bus [list [expr {$gate_bottom - 0.6}] [expr {$gate_bottom + 0.12}]]
rect m2 [expr {-$nwell_ring_x - 0.6}] [lindex $inn_bus 0] [expr {$dummy_outer + 0.2}] [lindex $inn_bus 1]
rect m2 [expr {-$nwell_ring_x - 0.6}] [lindex $inp_bus 0] [expr {$dummy_outer + 0.2}] [lindex $inp_bus 1]

# tail drains to the pair sources
set source_mid [expr {([lindex $source_bus 0] + [lindex $source_bus 1]) / 2.0}]
foreach fraction {-0.75 -0.25 0.25 0.75} {
    set x [expr {$fraction * $pair_end}]
    m3_line $x [expr {$source_mid - 0.3}] [expr {[lindex $tail_y 0] - 0.2}]
    pad_via2 $x $source_mid
    foreach y $tail_y {pad_via2 $x [expr {$y - 0.5}]}
}

# dummies with gate, source and drain on vdd
foreach side {-1 1} {
    set x [expr {$side * $dummy_offset}]
    place sky130_fd_pr__pfet_01v8_lvt $x $pair_y 0 w $pair_finger_width l $pair_length nf 1 guard 0
    set inner [expr {$x - $side * ($pair_pitch / 2.0 + 0.115)}]
    set outer [expr {$x + $side * ($pair_pitch / 2.0 + 0.115)}]
    rect m1 [expr {$x - 0.155}] [expr {$gate_bottom - 0.215}] [expr {$x + 0.155}] [expr {$gate_bottom + 0.115}]
    rect m1 $inner [expr {$pair_y - $strip}] $outer [expr {$pair_y - $strip + 0.5}]
    rect m1 $outer [expr {$pair_y - 0.5}] [expr {$side * $nwell_ring_x}] [expr {$pair_y + 0.5}]

    # gate contact joined to both strips
    rect m1 $inner [expr {$pair_y + $strip - 0.5}] $outer [expr {$gate_top + 0.115}]
}

# loads, with drain metal in the top band and source metal in the bottom one
set output_bus [list [expr {$load_y + $load_width / 2.0 - 1.1}] [expr {$load_y + $load_width / 2.0 - 0.6}]]
set load_supply_bus [list [expr {$load_y - $load_width / 2.0 + 0.6}] [expr {$load_y - $load_width / 2.0 + 1.1}]]
set output_mid [expr {$load_y + $load_width / 2.0 - 0.85}]
set last_drain [expr {$load_count - 1 + $load_count % 2}]
set output_end [expr {max($inner_edge + 0.145 + $last_drain * $load_pitch, $common_gate_x) + 0.2}]
foreach side {-1 1} orient {h 0} {
    set center [expr {$side * ($inner_edge + 0.145 + $load_count / 2.0 * $load_pitch)}]
    place sky130_fd_pr__pfet_01v8 $center $load_y $orient \
        w $load_width l $load_length nf $load_count guard 0 viadrn +40 viasrc -40
    for {set j 0} {$j <= $load_count} {incr j} {
        set x [expr {$side * ($inner_edge + 0.145 + $j * $load_pitch)}]
        if {$j % 2} {
            via1 $x [expr {[lindex $output_bus 0] + 0.05}] [expr {[lindex $output_bus 1] - 0.05}]
        } else {
            via1 $x [expr {[lindex $load_supply_bus 0] + 0.05}] [expr {[lindex $load_supply_bus 1] - 0.05}]
        }
    }
    rect m2 [expr {$side * ($inner_edge + 0.145 + $load_pitch - 0.13)}] [lindex $output_bus 0] \
        [expr {$side * $output_end}] [lindex $output_bus 1]
    rect m2 [expr {$side * $inner_edge}] [lindex $load_supply_bus 0] \
        [expr {$side * $nwell_ring_x}] [lindex $load_supply_bus 1]
    via1 [expr {$side * $nwell_ring_x}] [expr {[lindex $load_supply_bus 0] + 0.05}] \
        [expr {[lindex $load_supply_bus 1] - 0.05}]
}
set load_far [expr {$inner_edge + 0.145 + $load_count * $load_pitch + 0.1}]
gate_bars [expr {-$load_far}] $load_far $load_y $load_width $pfet_pad
rect m1 -0.2 [expr {$load_y - $load_half}] 0.2 [expr {$load_y + $load_half}]

# summing nodes down to the common gate row and the sinks
set xp_mid [expr {([lindex $xp_bus 0] + [lindex $xp_bus 1]) / 2.0}]
set xn_mid [expr {([lindex $xn_bus 0] + [lindex $xn_bus 1]) / 2.0}]
set sink_bottom [expr {[lindex $sink_y end] + 0.3}]
m3_line [expr {-$drop_x}] $xp_mid $sink_bottom
m3_line $drop_x $xn_mid $sink_bottom
pad_via2 [expr {-$drop_x}] $xp_mid
pad_via2 $drop_x $xn_mid

# common gate and feedback devices
set n1_bus [list [expr {$n1_y - 0.9}] [expr {$n1_y - 0.3}]]
set n1_mid [expr {$n1_y - 0.6}]
set common_gate_edge [expr {$common_gate_finger_width / 2.0 + $nfet_pad}]
set feedback_edge [expr {$feedback_width / 2.0 + $nfet_pad}]
foreach side {-1 1} orient {h 0} {
    set x [expr {$side * $common_gate_x}]
    place sky130_fd_pr__nfet_01v8_lvt $x $n1_y $orient \
        w $common_gate_finger_width l $common_gate_length nf $common_gate_fingers guard 0
    set left [expr {-$common_gate_fingers / 2.0 * $common_gate_pitch}]
    for {set j 0} {$j <= $common_gate_fingers} {incr j} {
        set strip_x [expr {$x + $side * ($left + $j * $common_gate_pitch)}]
        if {$j % 2} {
            via1 $strip_x [expr {$n1_y + 0.3}] [expr {$n1_y + 0.56}]
            via2 $strip_x [expr {$n1_y + 0.72}] [expr {$n1_y + 1.0}]
            rect m2 [expr {$strip_x - 0.13}] [expr {$n1_y + 0.25}] [expr {$strip_x + 0.13}] [expr {$n1_y + 1.05}]
            m3_line $strip_x [expr {$n1_y + 0.72}] $output_mid
            pad_via2 $strip_x $output_mid
        } else {
            via1 $strip_x [lindex $n1_bus 0] [lindex $n1_bus 1]
        }
    }

    # gate contacts alternate between top and bottom at this length, so a loop joins them
    set loop [expr {$x - $side * (-$left + 0.87)}]
    set reach [expr {$x + $side * (-$left - 0.095)}]
    rect m1 [expr {$loop - 0.13}] [expr {$n1_y - $common_gate_edge - 0.115}] \
        [expr {$loop + 0.13}] [expr {$n1_y + $common_gate_edge + 0.115}]
    rect m1 $loop [expr {$n1_y + $common_gate_edge - 0.115}] $reach [expr {$n1_y + $common_gate_edge + 0.115}]
    rect m1 $loop [expr {$n1_y - $common_gate_edge - 0.115}] $reach [expr {$n1_y - $common_gate_edge + 0.115}]

    set x [expr {$side * $feedback_x}]
    place sky130_fd_pr__nfet_01v8_lvt $x $n1_y 0 w $feedback_width l $feedback_length nf 1 guard 0
    set drain [expr {$x + $side * $feedback_contact}]
    set source [expr {$x - $side * $feedback_contact}]
    via1 $drain [lindex $n1_bus 0] [lindex $n1_bus 1]
    rect m2 [expr {$side * ($common_gate_x - $common_gate_fingers / 2.0 * $common_gate_pitch - 0.13)}] \
        [lindex $n1_bus 0] [expr {$side * ($drop_x + 0.2)}] [lindex $n1_bus 1]
    pad_via2 [expr {$side * $drop_x}] $n1_mid
    via1 $source [expr {$n1_y - 2.4}] [expr {$n1_y - 2.0}]
    via2 $source [expr {$n1_y - 1.7}] [expr {$n1_y - 1.42}]
    rect m2 [expr {$source - 0.13}] [expr {$n1_y - 2.45}] [expr {$source + 0.13}] [expr {$n1_y - 1.37}]
    m3_line $source [expr {$n1_y - 1.7}] [expr {$degeneration_y - 0.3}]
    rect m1 [expr {$x - $side * 0.23}] [expr {$n1_y + $feedback_edge - 0.115}] \
        [expr {$side * ($psub_ring_x - 0.6)}] [expr {$n1_y + $feedback_edge + 0.115}]
}
set vcg_y [expr {$n1_y - $common_gate_edge}]
set vcg_x [expr {$common_gate_x - $common_gate_fingers / 2.0 * $common_gate_pitch - 0.74}]
rect m1 [expr {-$vcg_x}] [expr {$vcg_y - 0.115}] $vcg_x [expr {$vcg_y + 0.115}]

# summing node sinks
foreach side {-1 1} orient {h 0} {
    foreach count $sink_rows_list y $sink_y {
        set center [expr {$side * ($inner_edge + 0.145 + $count / 2.0 * $sink_pitch)}]
        place sky130_fd_pr__nfet_01v8 $center $y $orient w $sink_width l $sink_length nf $count guard 0
        for {set j 0} {$j <= $count} {incr j} {
            set x [expr {$side * ($inner_edge + 0.145 + $j * $sink_pitch)}]
            if {$j % 2} {
                via1 $x [expr {$y + 0.13}] [expr {$y + 0.45}]
            } else {
                via1 $x [expr {$y - 0.45}] [expr {$y - 0.13}]
            }
        }
        set last_drain [expr {$count - 1 + $count % 2}]
        set reach [expr {max($drop_x, $inner_edge + 0.145 + $last_drain * $sink_pitch) + 0.2}]
        rect m2 [expr {$side * ($inner_edge + 0.145 + $sink_pitch - 0.13)}] [expr {$y + 0.08}] \
            [expr {$side * $reach}] [expr {$y + 0.5}]
        pad_via2 [expr {$side * $drop_x}] [expr {$y + 0.29}]
        rect m2 [expr {$side * $inner_edge}] [expr {$y - 0.5}] [expr {$side * $psub_ring_x}] [expr {$y - 0.08}]
        via1 [expr {$side * $psub_ring_x}] [expr {$y - 0.45}] [expr {$y - 0.13}]
    }
}
set sink_far [expr {$inner_edge + 0.145 + [lindex $sink_rows_list 0] * $sink_pitch}]
foreach y $sink_y {
    gate_bars [expr {-$sink_far}] $sink_far $y $sink_width $nfet_pad
}
rect m1 -0.2 [expr {[lindex $sink_y end] - $sink_half}] 0.2 [expr {[lindex $sink_y 0] + $sink_half}]

# output damping capacitors, top plate to the output line of M2, bottom plate to the substrate ring
set damping_x 4.0
set damping_y [expr {$psub_top - 3.0}]
foreach side {-1 1} orient {0 h} {
    set x [expr {$side * $damping_x}]
    place sky130_fd_pr__cap_mim_m3_1 $x $damping_y $orient w $damping_size l $damping_size
    set output_x [expr {$side * ($common_gate_x + (1 - $common_gate_fingers / 2.0) * $common_gate_pitch)}]
    rect m4 $output_x [expr {$damping_y - 0.25}] $x [expr {$damping_y + 0.25}]
    box values [um [expr {$output_x - 0.16}]] [um [expr {$damping_y - 0.16}]] \
        [um [expr {$output_x + 0.16}]] [um [expr {$damping_y + 0.16}]]
    sky130::via3_draw
    set bottom [expr {$x - $side * 1.35}]
    pad_via2 $bottom $damping_y
    rect m2 [expr {$bottom - 0.15}] $damping_y [expr {$bottom + 0.15}] $psub_top
    pad_via1 $bottom $psub_top
}

# feedback degeneration
set resistor sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $degeneration_width]]
set terminal [expr {$degeneration_length / 2.0 + 1.0}]
foreach side {-1 1} {
    set x [expr {$side * $degeneration_x}]
    place $resistor $x $degeneration_y 90 w $degeneration_width l $degeneration_length guard 1
    set outer [expr {$x + $side * $terminal}]
    set inner [expr {$x - $side * $terminal}]
    set source [expr {$side * ($feedback_x - $feedback_contact)}]
    via2 $source [expr {$degeneration_y - 0.14}] [expr {$degeneration_y + 0.14}]
    via1 [expr {$outer + $side * 0.6}] [expr {$degeneration_y - 0.13}] [expr {$degeneration_y + 0.13}]
    rect m2 $source [expr {$degeneration_y - 0.18}] [expr {$outer + $side * 0.73}] [expr {$degeneration_y + 0.18}]
    rect m1 [expr {$inner - 0.3}] $degeneration_y [expr {$inner + 0.3}] $psub_bottom
    rect mcon [expr {$inner - 0.085}] [expr {$degeneration_y - 1.355}] [expr {$inner + 0.085}] [expr {$degeneration_y - 1.185}]
}

# ports and inner nets
set left_edge [expr {-$nwell_ring_x - 0.45}]
pin inp m2 $left_edge [expr {([lindex $inp_bus 0] + [lindex $inp_bus 1]) / 2.0}]
pin inn m2 $left_edge [expr {([lindex $inn_bus 0] + [lindex $inn_bus 1]) / 2.0}]
set output_label [expr {$inner_edge + 0.145 + 2 * $load_pitch}]
pin outp m2 [expr {-$output_label}] $output_mid
pin outn m2 $output_label $output_mid
pin fbp m1 [expr {-$psub_ring_x + 0.7}] [expr {$n1_y + $feedback_edge}]
pin fbn m1 [expr {$psub_ring_x - 0.7}] [expr {$n1_y + $feedback_edge}]
pin vtail m1 [expr {-$tail_end - 0.5}] [lindex $tail_y 0]
pin vload m1 0 $load_y
pin vsink m1 0 [lindex $sink_y 0]
pin vcg m1 0 $vcg_y
pin vdd m1 [expr {-$nwell_ring_x}] [expr {($nwell_top + $nwell_bottom) / 2.0}]
pin vss m1 [expr {-$psub_ring_x}] [expr {$psub_bottom + 0.6}]
pin xp m2 [expr {-$drop_x + 0.3}] $n1_mid
pin xn m2 [expr {$drop_x - 0.3}] $n1_mid
net_label src m2 0 $source_mid
net_label sfp m3 [expr {-$feedback_x + $feedback_contact}] [expr {$n1_y - 3.0}]
net_label sfn m3 [expr {$feedback_x - $feedback_contact}] [expr {$n1_y - 3.0}]

gds write preamp.gds
quit -noprompt
