# device sizes, as in the schematic. load_count and sink_count are fingers a side
set tail_width 2
set tail_length 1
set tail_count 46
set pair_width 200
set pair_length 0.6
set pair_fingers 20
set common_gate_width 5
set common_gate_length 0.15
set common_gate_fingers 2
set load_width 2.4
set load_length 1.2
set load_count 14
set sink_width 1
set sink_length 2
set sink_count 24
set feedback_width 12
set feedback_length 0.25
set degeneration_width 1.41
set degeneration_length 7.5

# arrangement
set tail_rows 2
set sink_rows 3
set feedback_fingers 4

# loads and sinks are drawn as units of two fingers about one drain. the load strips carry three
# tracks and the feedback strips four, which sets their least widths
if {$load_count % 2 || $sink_count % (2 * $sink_rows)} {
    error "load_count must be even and sink_count a multiple of twice sink_rows"
}
if {$load_width < 2.2 || double($feedback_width) / $feedback_fingers < 2.8} {
    error "load fingers need 2.2 um and feedback fingers 2.8 um"
}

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

# unit order for n units a side, ABBA from the left and mirrored about the axis. for odd n the
# halves cannot mirror exactly, so the unit just right of the axis changes sides
proc centroid {n} {
    set half {}
    for {set unit 0} {$unit < $n} {incr unit} {
        lappend half [lindex {A B B A} [expr {$unit % 4}]]
    }
    set pattern [concat $half [lreverse $half]]
    if {[llength [lsearch -all $pattern A]] != $n} {
        lset pattern $n [string map {A B B A} [lindex $pattern $n]]
    }
    return $pattern
}

# end fingers of a row are dummies, each with its top gate contact joined to its outer strip
proc dummy_ends {end pitch y width pad} {
    set edge [expr {$width / 2.0 + $pad}]
    foreach side {-1 1} {
        set outer [expr {$side * $end}]
        set inner [expr {$side * ($end - $pitch + 0.165)}]
        rect m1 [expr {$outer - 0.115}] [expr {$y + $width / 2.0 - 0.2}] \
            [expr {$outer + 0.115}] [expr {$y + $edge + 0.115}]
        rect m1 $outer [expr {$y + $edge - 0.115}] $inner [expr {$y + $edge + 0.115}]
    }
}

# metal1 contact on a strip that the generator left as bare local interconnect
proc strip_contact {x y1 y2} {
    box values [um [expr {$x - 0.085}]] [um $y1] [um [expr {$x + 0.085}]] [um $y2]
    sky130::mcon_draw vert
}

proc stack_via {x y} {
    pad_via1 $x $y
    pad_via2 $x $y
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
set feedback_pitch [pitch $feedback_length]

set pair_finger_width [expr {double($pair_width) / $pair_fingers}]
set common_gate_finger_width [expr {double($common_gate_width) / $common_gate_fingers}]
set feedback_finger_width [expr {double($feedback_width) / $feedback_fingers}]
set pair_total [expr {2 * $pair_fingers}]
set pair_end [expr {$pair_total / 2.0 * $pair_pitch}]
set tail_rows_list [split_rows $tail_count $tail_rows]
set tail_end [expr {[lindex $tail_rows_list 0] / 2.0 * $tail_pitch}]

# input pair units of two fingers around a shared drain
set units $pair_fingers
set pattern [centroid [expr {$units / 2}]]

# shorted dummies sit one diffusion space beyond each end of the pair row
set dummy_offset [expr {$pair_end + 0.57 + $pair_pitch / 2.0}]
set dummy_outer [expr {$dummy_offset + $pair_pitch / 2.0 + 0.145}]

# load row and sink rows end in a dummy finger on each side, and their gate bars stop short of it
set load_fingers [expr {2 * $load_count + 2}]
set load_end [expr {$load_fingers / 2.0 * $load_pitch}]
set load_bar [expr {$load_end - $load_pitch - 0.165}]
set sink_row_count [expr {$sink_count / $sink_rows}]
set sink_fingers [expr {2 * $sink_row_count + 2}]
set sink_end [expr {$sink_fingers / 2.0 * $sink_pitch}]
set sink_bar [expr {$sink_end - $sink_pitch - 0.165}]
set sink_join [expr {$sink_end + 0.6}]

# feedback fingers, one to an island, with a dummy island at each end
set feedback_pattern [concat D [centroid $feedback_fingers] D]
set island_pitch [expr {$feedback_pitch + 0.71}]
set feedback_end [expr {([llength $feedback_pattern] - 1) / 2.0 * $island_pitch}]
set feedback_reach [expr {$feedback_end - $island_pitch + 0.54}]

# degeneration stripes, dummy, sfp, sfn, dummy from the top
set resistor sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $degeneration_width]]
set stripe_pitch [expr {$degeneration_width + 0.48}]
set resistor_half [expr {2 * $stripe_pitch}]
set terminal [expr {$degeneration_length / 2.0 + 1.0}]
set degeneration_drop [expr {max($terminal, $feedback_end + 0.7)}]

# the output lines rise just beyond the ends of the load row, where neither crosses the other
# output's track
set common_gate_x [expr {$load_end + 0.6}]

# horizontal plan
set drop_x [expr {max(max($pair_end, $sink_join + 0.75), $common_gate_x + 1.0)}]
set nwell_ring_x [expr {max(max($dummy_outer, $tail_end + 0.6), $drop_x + 0.2) + 0.65}]
set psub_ring_x [expr {max($drop_x + 0.2, $terminal + 1.55) + 0.55}]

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
set common_gate_y [expr {$psub_top - 2.6}]
set feedback_gate [expr {$feedback_finger_width / 2.0 + $nfet_pad}]
set feedback_half [expr {$feedback_gate + 0.75}]
set feedback_y [expr {$common_gate_y - 1.64 - 0.5 - $feedback_half}]
set resistor_y [expr {$feedback_y - $feedback_half - 0.5 - $resistor_half}]
set sink_half [row_half $sink_width $nfet_pad]
set sink_track [expr {$sink_half + 0.2}]
set sink_y {}
# a substrate tap line above the sinks keeps every row of a tall stack within 15 um of a tap
set sink_tap_y [expr {$resistor_y - $resistor_half - 0.75}]
set y [expr {$sink_tap_y - 0.75 - $sink_track - 0.15}]
for {set row 0} {$row < $sink_rows} {incr row} {
    lappend sink_y $y
    set y [expr {$y - 2 * $sink_track}]
}
set psub_bottom [expr {[lindex $sink_y end] - $sink_track - 0.7}]

# wells and taps
rect nwell [expr {-$nwell_ring_x - 0.6}] [expr {$nwell_bottom - 0.6}] \
    [expr {$nwell_ring_x + 0.6}] [expr {$nwell_top + 0.6}]
tap_ring n [expr {-$nwell_ring_x}] $nwell_bottom $nwell_ring_x $nwell_top
tap_ring p [expr {-$psub_ring_x}] $psub_bottom $psub_ring_x $psub_top
tap_side p [expr {-$psub_ring_x}] [expr {$sink_tap_y - 0.205}] $psub_ring_x [expr {$sink_tap_y + 0.205}]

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

# loads, outp drains on the top track, outn drains on the bottom one and vdd between them
set load_pattern [centroid [expr {$load_count / 2}]]
set load_tracks [dict create \
    A [expr {$load_y + $load_width / 2.0 - 0.45}] \
    B [expr {$load_y - $load_width / 2.0 + 0.45}]]

# drains get metal1 only under their own track, so that neither output track crosses the other's
# drain metal, and both tracks span the whole row to load the outputs alike
place sky130_fd_pr__pfet_01v8 0 $load_y 0 \
    w $load_width l $load_length nf $load_fingers guard 0 viasrc 20 viadrn 0
for {set j 0} {$j <= $load_fingers} {incr j} {
    set x [expr {-$load_end + $j * $load_pitch}]
    if {$j % 2} {
        pad_via1 $x $load_y
    } elseif {$j == 0 || $j == $load_fingers} {
        strip_contact $x [expr {$load_y - 0.2}] [expr {$load_y + $load_width / 2.0 - 0.15}]
        pad_via1 $x $load_y
    } else {
        set y [dict get $load_tracks [lindex $load_pattern [expr {$j / 2 - 1}]]]
        strip_contact $x [expr {$y - 0.2}] [expr {$y + 0.2}]
        pad_via1 $x $y
    }
}
foreach side {A B} direction {-1 1} {
    set y [dict get $load_tracks $side]
    rect m2 [expr {$direction * ($load_pitch - $load_end)}] [expr {$y - 0.15}] \
        [expr {$direction * ($common_gate_x + 0.2)}] [expr {$y + 0.15}]
}

# vdd on metal2 along the middle and over both gate bars. the outer lines keep the input pair's
# inp bus off the outp track, which is the nearer one
set load_shield [expr {$load_width / 2.0 + $pfet_pad + 0.15}]
foreach y [list [expr {$load_y + $load_shield}] $load_y [expr {$load_y - $load_shield}]] {
    rect m2 [expr {-$nwell_ring_x}] [expr {$y - 0.15}] $nwell_ring_x [expr {$y + 0.15}]
    foreach x [list [expr {-$nwell_ring_x}] $nwell_ring_x] {pad_via1 $x $y}
}
gate_bars [expr {-$load_bar}] $load_bar $load_y $load_width $pfet_pad
dummy_ends $load_end $load_pitch $load_y $load_width $pfet_pad

# common gate devices, with their drains taken up to the output tracks on metal3. both lines rise
# to the upper track, so that they are alike
set common_gate_bus [list [expr {$common_gate_y - 0.9}] [expr {$common_gate_y - 0.3}]]
set common_gate_mid [expr {$common_gate_y - 0.6}]
set common_gate_edge [expr {$common_gate_finger_width / 2.0 + $nfet_pad}]
foreach side {-1 1} orient {h 0} track {A B} {
    set x [expr {$side * $common_gate_x}]
    place sky130_fd_pr__nfet_01v8_lvt $x $common_gate_y $orient \
        w $common_gate_finger_width l $common_gate_length nf $common_gate_fingers guard 0
    set left [expr {-$common_gate_fingers / 2.0 * $common_gate_pitch}]
    for {set j 0} {$j <= $common_gate_fingers} {incr j} {
        set strip_x [expr {$x + $side * ($left + $j * $common_gate_pitch)}]
        if {$j % 2} {
            set output_y [dict get $load_tracks $track]
            via1 $strip_x [expr {$common_gate_y + 0.3}] [expr {$common_gate_y + 0.56}]
            via2 $strip_x [expr {$common_gate_y + 0.72}] [expr {$common_gate_y + 1.0}]
            rect m2 [expr {$strip_x - 0.13}] [expr {$common_gate_y + 0.25}] \
                [expr {$strip_x + 0.13}] [expr {$common_gate_y + 1.05}]
            m3_line $strip_x [expr {$common_gate_y + 0.72}] [expr {[dict get $load_tracks A] + 0.2}]
            pad_via2 $strip_x $output_y
        } else {
            via1 $strip_x [lindex $common_gate_bus 0] [lindex $common_gate_bus 1]
        }
    }
    rect m2 [expr {$side * ($common_gate_x + $left - 0.13)}] [lindex $common_gate_bus 0] \
        [expr {$side * ($drop_x + 0.2)}] [lindex $common_gate_bus 1]
    pad_via2 [expr {$side * $drop_x}] $common_gate_mid

    # gate contacts alternate between top and bottom at this length, so a loop joins them
    set loop [expr {$x - $side * (-$left + 0.87)}]
    set reach [expr {$x + $side * (-$left - 0.095)}]
    rect m1 [expr {$loop - 0.13}] [expr {$common_gate_y - $common_gate_edge - 0.115}] \
        [expr {$loop + 0.13}] [expr {$common_gate_y + $common_gate_edge + 0.115}]
    rect m1 $loop [expr {$common_gate_y + $common_gate_edge - 0.115}] \
        $reach [expr {$common_gate_y + $common_gate_edge + 0.115}]
    rect m1 $loop [expr {$common_gate_y - $common_gate_edge - 0.115}] \
        $reach [expr {$common_gate_y - $common_gate_edge + 0.115}]
}
set vcg_y [expr {$common_gate_y - $common_gate_edge}]
set vcg_x [expr {$common_gate_x + $left - 0.74}]
rect m1 [expr {-$vcg_x}] [expr {$vcg_y - 0.115}] $vcg_x [expr {$vcg_y + 0.115}]

# feedback devices. every finger has its source on the left. drains go to metal2 tracks near the
# ends of the strips, sources to metal3 tracks between them, gates up to fbp and down to fbn
set drain_offset [expr {$feedback_finger_width / 2.0 - 0.4}]
set feedback_tracks [dict create \
    A [list [expr {$feedback_y + $drain_offset}] [expr {$feedback_y + 0.45}] \
        [expr {$feedback_y + $feedback_gate + 0.45}] 1] \
    B [list [expr {$feedback_y - $drain_offset}] [expr {$feedback_y - 0.45}] \
        [expr {$feedback_y - $feedback_gate - 0.45}] -1]]
set feedback_gates [dict create A {} B {}]

# at short lengths the generator's gate contact at the unrouted end is under the least metal1 area,
# so it gets a pad that grows away from the channel
proc far_gate_pad {x outward} {
    global feedback_y feedback_gate
    set far [expr {$feedback_y + $outward * $feedback_gate}]
    rect m1 [expr {$x - 0.13}] [expr {$far - $outward * 0.1}] [expr {$x + 0.13}] [expr {$far + $outward * 0.24}]
}
set island 0
foreach side $feedback_pattern {
    set x [expr {-$feedback_end + $island * $island_pitch}]
    incr island
    set source [expr {$x - $feedback_pitch / 2.0}]
    set drain [expr {$x + $feedback_pitch / 2.0}]
    if {$side eq "D"} {
        place sky130_fd_pr__nfet_01v8 $x $feedback_y 0 \
            w $feedback_finger_width l $feedback_length nf 1 guard 0
        rect m1 [expr {$source - 0.115}] [expr {$feedback_y + $feedback_finger_width / 2.0 - 0.5}] \
            [expr {$drain + 0.115}] [expr {$feedback_y + $feedback_gate + 0.115}]
        set outer [expr {$x < 0 ? $source : $drain}]
        set ring [expr {$x < 0 ? -$psub_ring_x : $psub_ring_x}]
        rect m1 $outer [expr {$feedback_y - 0.5}] $ring [expr {$feedback_y + 0.5}]
        far_gate_pad $x -1
        continue
    }

    # the generator takes the right strip for the source. it is left bare and contacted only under
    # its own drain track, as on the loads
    place sky130_fd_pr__nfet_01v8 $x $feedback_y 0 \
        w $feedback_finger_width l $feedback_length nf 1 guard 0 viasrc 0
    lassign [dict get $feedback_tracks $side] drain_y source_y gate_y direction
    strip_contact $drain [expr {$drain_y - 0.35}] [expr {$drain_y + 0.35}]
    pad_via1 $drain $drain_y
    stack_via $source $source_y
    set pad [expr {$feedback_y + $direction * $feedback_gate}]
    rect m1 [expr {$x - 0.13}] $pad [expr {$x + 0.13}] [expr {$gate_y + $direction * 0.2}]

    far_gate_pad $x [expr {-$direction}]
    pad_via1 $x $gate_y
    dict lappend feedback_gates $side $x
}

# every track and bus covers the active fingers of both sides, so that the two sides see the same
# wiring. sfp leaves on the left and sfn on the right
set xp_y [lindex [dict get $feedback_tracks A] 0]
set xn_y [lindex [dict get $feedback_tracks B] 0]
set sfp_y [lindex [dict get $feedback_tracks A] 1]
set sfn_y [lindex [dict get $feedback_tracks B] 1]
rect m2 [expr {-$drop_x - 0.2}] [expr {$xp_y - 0.2}] $feedback_reach [expr {$xp_y + 0.2}]
rect m2 [expr {-$feedback_reach}] [expr {$xn_y - 0.2}] [expr {$drop_x + 0.2}] [expr {$xn_y + 0.2}]
pad_via2 [expr {-$drop_x}] $xp_y
pad_via2 $drop_x $xn_y
rect m3 [expr {-$degeneration_drop - 0.19}] [expr {$sfp_y - 0.18}] \
    $feedback_reach [expr {$sfp_y + 0.18}]
rect m3 [expr {-$feedback_reach}] [expr {$sfn_y - 0.18}] \
    [expr {$degeneration_drop + 0.19}] [expr {$sfn_y + 0.18}]
foreach side {A B} {
    set gate_y [lindex [dict get $feedback_tracks $side] 2]
    rect m2 [expr {0.25 - $feedback_reach}] [expr {$gate_y - 0.15}] \
        [expr {$feedback_reach - 0.25}] [expr {$gate_y + 0.15}]
}

# feedback degeneration, horizontal stripes on the axis. sfp takes the left end of its stripe and
# sfn the right end of its own, the other ends and both dummies go to vss
place $resistor 0 $resistor_y 90 \
    w $degeneration_width l $degeneration_length nx 4 guard 0
set stripes [list dummy sfp sfn dummy]
for {set k 0} {$k < 4} {incr k} {
    set y [expr {$resistor_y + (1.5 - $k) * $stripe_pitch}]
    foreach side {-1 1} {
        set head [expr {$side * $terminal}]
        set net [lindex $stripes $k]
        if {($net eq "sfp" && $side < 0) || ($net eq "sfn" && $side > 0)} {
            set top [expr {$net eq "sfp" ? $sfp_y : $sfn_y}]
            set x [expr {$side * $degeneration_drop}]
            pad_via1 $head $y
            rect m2 $head [expr {$y - 0.15}] $x [expr {$y + 0.15}]
            pad_via2 $x $y
            m3_line $x $top [expr {$y - 0.2}]
        } else {
            rect m1 $head [expr {$y - 0.25}] [expr {$side * $psub_ring_x}] [expr {$y + 0.25}]
        }
    }
}

# summing node sinks. the drains reach metal3 tracks between the rows, xp on one side of a row
# and xn on the other, and each next row is turned over so that it shares the track of the same net.
# turned rows also swap sides, so an odd number of units a side still balances over two rows
set sink_edge [expr {$sink_width / 2.0 + $nfet_pad}]
set row 0
foreach y $sink_y {
    set row_pattern [centroid [expr {$sink_row_count / 2}]]
    set up [expr {$row % 2 ? -1 : 1}]
    if {$row % 2} {set row_pattern [string map {A B B A} $row_pattern]}
    incr row
    set track_y [dict create A [expr {$y + $up * $sink_track}] B [expr {$y - $up * $sink_track}]]
    place sky130_fd_pr__nfet_01v8 0 $y 0 w $sink_width l $sink_length nf $sink_fingers guard 0
    for {set j 0} {$j <= $sink_fingers} {incr j} {
        set x [expr {-$sink_end + $j * $sink_pitch}]
        if {$j % 2 || $j == 0 || $j == $sink_fingers} {
            via1 $x [expr {$y - 0.45}] [expr {$y - 0.13}]
            continue
        }
        set side [lindex $row_pattern [expr {$j / 2 - 1}]]
        via1 $x [expr {$y + 0.13}] [expr {$y + 0.45}]
        via2 $x [expr {$y + 0.13}] [expr {$y + 0.45}]
        m3_line $x [expr {$y + 0.29}] [dict get $track_y $side]
    }
    set y_a [dict get $track_y A]
    set y_b [dict get $track_y B]
    rect m3 [expr {-$drop_x - 0.19}] [expr {$y_a - 0.15}] $sink_bar [expr {$y_a + 0.15}]
    rect m3 [expr {-$sink_bar}] [expr {$y_b - 0.15}] [expr {$drop_x + 0.19}] [expr {$y_b + 0.15}]
    rect m2 [expr {-$psub_ring_x}] [expr {$y - 0.5}] $psub_ring_x [expr {$y - 0.08}]
    foreach x [list [expr {-$psub_ring_x}] $psub_ring_x] {
        via1 $x [expr {$y - 0.45}] [expr {$y - 0.13}]
    }
    gate_bars [expr {-$sink_bar}] $sink_bar $y $sink_width $nfet_pad
    dummy_ends $sink_end $sink_pitch $y $sink_width $nfet_pad

    # the bottom bar reaches the gate join over the dummy on metal2
    set bar_y [expr {$y - $sink_edge - 0.075}]
    foreach side {-1 1} {
        set x [expr {$side * ($sink_bar - 0.3)}]
        pad_via1 $x $bar_y
        rect m2 $x [expr {$bar_y - 0.15}] [expr {$side * $sink_join}] [expr {$bar_y + 0.15}]
        pad_via1 [expr {$side * $sink_join}] $bar_y
    }
}
foreach x [list [expr {-$sink_join}] $sink_join] {
    rect m1 [expr {$x - 0.15}] [expr {[lindex $sink_y end] - $sink_edge - 0.265}] \
        [expr {$x + 0.15}] [expr {[lindex $sink_y 0] - $sink_edge + 0.115}]
}

# summing nodes down the cell edges on metal3
set xp_mid [expr {([lindex $xp_bus 0] + [lindex $xp_bus 1]) / 2.0}]
set xn_mid [expr {([lindex $xn_bus 0] + [lindex $xn_bus 1]) / 2.0}]
set lowest [expr {[lindex $sink_y end] - $sink_track}]
set lowest_xp [expr {$sink_rows % 2 ? $lowest + 2 * $sink_track : $lowest}]
set lowest_xn [expr {$sink_rows % 2 ? $lowest : $lowest + 2 * $sink_track}]
m3_line [expr {-$drop_x}] [expr {$lowest_xp - 0.15}] $xp_mid
m3_line $drop_x [expr {$lowest_xn - 0.15}] $xn_mid
pad_via2 [expr {-$drop_x}] $xp_mid
pad_via2 $drop_x $xn_mid

# ports and inner nets
set left_edge [expr {-$nwell_ring_x - 0.45}]
pin inp m2 $left_edge [expr {([lindex $inp_bus 0] + [lindex $inp_bus 1]) / 2.0}]
pin inn m2 $left_edge [expr {([lindex $inn_bus 0] + [lindex $inn_bus 1]) / 2.0}]
pin outp m2 [expr {-$load_end}] [dict get $load_tracks A]
pin outn m2 $load_end [dict get $load_tracks B]
pin fbp m2 [lindex [dict get $feedback_gates A] 0] [lindex [dict get $feedback_tracks A] 2]
pin fbn m2 [lindex [dict get $feedback_gates B] end] [lindex [dict get $feedback_tracks B] 2]
pin vtail m1 [expr {-$tail_end - 0.5}] [lindex $tail_y 0]
pin vload m1 0 [expr {$load_y + $load_width / 2.0 + $pfet_pad + 0.075}]
pin vsink m1 [expr {-$sink_join}] [expr {[lindex $sink_y 0] - $sink_edge - 0.075}]
pin vcg m1 0 $vcg_y
pin vdd m1 [expr {-$nwell_ring_x}] [expr {($nwell_top + $nwell_bottom) / 2.0}]
pin vss m1 [expr {-$psub_ring_x}] [expr {$psub_bottom + 0.6}]
net_label src m2 0 $source_mid
net_label xp m2 [expr {-$drop_x + 0.5}] $xp_y
net_label xn m2 [expr {$drop_x - 0.5}] $xn_y
net_label sfp m3 [expr {-$degeneration_drop}] [expr {$sfp_y - 1.0}]
net_label sfn m3 $degeneration_drop [expr {$sfn_y - 1.0}]

gds write preamp.gds
quit -noprompt
