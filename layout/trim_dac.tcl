# device sizes, as in the schematic
set unit_width 1.1
set unit_length 2
set cascode_length 0.5
set switch_length 0.15
set buffer_length 0.15
set buffer_width {p 0.84 n 0.42}
set cascode_width {0 0.42 1 0.42 2 0.5 3 1 4 2 5 4 h 0.42 d 0.42}
set switch_width {0 0.42 1 0.42 2 0.42 3 0.42 4 0.6 5 0.6 h 0.42 d 0.42}
foreach bit {0 1 2 3 4 5} {
    dict set cascode_width e$bit [dict get $cascode_width $bit]
    dict set switch_width e$bit [dict get $switch_width $bit]
}

# slices left to right, each a cascode over a switch pair: code input, cascode gate and source,
# switch gates on the outp and outn sides (t follows the input, tb is its complement).
# d is the idle copy of the half unit and e0 to e5 the idle copies of the bits, each with its cascode
# gate and source on vss and its switches the other way round
set slices {
    {0 trim0 vcasc c0 t tb}
    {e0 trim0 vss vss tb t}
    {1 trim1 vcasc c1 t tb}
    {e1 trim1 vss vss tb t}
    {2 trim2 vcasc c2 t tb}
    {e2 trim2 vss vss tb t}
    {3 trim3 vcasc c3 t tb}
    {e3 trim3 vss vss tb t}
    {4 trim4 vcasc c4 t tb}
    {e4 trim4 vss vss tb t}
    {5 trim5 vcasc c5 t tb}
    {e5 trim5 vss vss tb t}
    {h trim_en vcasc ch tb t}
    {d trim_en vss vss t tb}
}

# unit array, top row first, ringed by dummies when drawn. the three dummy columns at each side
# make room below for the slices
# 0 to 5: unit finger of that bit, a and b: the two half-unit fingers (XMUHa, XMUHb), .: dummy
set plan {
    {. . . . 5 4 5 4 5 4 5 4 5 . . . .}
    {. . . 5 3 5 3 5 a 5 3 5 3 5 . . .}
    {. . . . 4 5 4 2 . 4 5 4 5 . . . .}
    {. . . . 5 2 5 1 0 1 5 2 5 . . . .}
    {. . . . 5 4 5 4 . 2 4 5 4 . . . .}
    {. . . 5 3 5 3 5 b 5 3 5 3 5 . . .}
    {. . . . 5 4 5 4 5 4 5 4 5 . . . .}
}

proc finger {symbol} {
    switch -- $symbol {
        . {return {vss vss vss}}
        a {return {vdac vss chm}}
        b {return {vdac chm ch}}
        default {return [list vdac vss c$symbol]}
    }
}

proc um {value} {format %.3fum $value}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc vleg {layer x y1 y2 {width 0.23}} {
    rect $layer [expr {$x - $width/2}] $y1 [expr {$x + $width/2}] $y2
}

proc hleg {layer y x1 x2 {width 0.23}} {
    rect $layer $x1 [expr {$y - $width/2}] $x2 [expr {$y + $width/2}]
}

proc via1 {x y} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2 {x y} {
    box values [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc mcon {x y} {
    box values [um [expr {$x - 0.085}]] [um [expr {$y - 0.085}]] [um [expr {$x + 0.085}]] [um [expr {$y + 0.085}]]
    sky130::mcon_draw vert
}

proc tap_line {diffusion contact y x1 x2} {
    rect $diffusion $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
}

proc pin {name layer x y {index ""}} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    if {$index ne ""} {port make $index}
}

# device masters
# each generated device is read back for its gate centre, gate contact and source and drain strips
proc bbox_um {} {
    lmap value [select bbox] {magic::i2u $value}
}

proc master {device gate args} {
    magic::gencell sky130::sky130_fd_pr__$device proto {*}$args nf 1 guard 0
    set def [instance list celldef proto]
    select cell proto
    delete
    load $def
    box values -50um -50um 50um 50um
    select area $gate
    lassign [bbox_um] gx1 gy1 gx2 gy2
    set cx [expr {($gx1 + $gx2)/2}]
    set cy [expr {($gy1 + $gy2)/2}]
    if {[dict get $args topc] == 1} {
        box values -50um [um [expr {$gy2 + 0.01}]] 50um 50um
    } else {
        box values -50um -50um 50um [um [expr {$gy1 - 0.01}]]
    }
    select area metal1
    lassign [bbox_um] px1 py1 px2 py2
    box values -50um [um $gy1] [um $gx1] [um $gy2]
    select area metal1
    lassign [bbox_um] lx1 - lx2
    box values [um $gx2] [um $gy1] 50um [um $gy2]
    select area metal1
    lassign [bbox_um] rx1 - rx2
    select clear
    load trim_dac
    return [dict create def $def cx $cx cy $cy half [expr {($gy2 - $gy1)/2}] \
        pad [list [expr {$px1 - $cx}] [expr {$py1 - $cy}] [expr {$px2 - $cx}] [expr {$py2 - $cy}]] \
        left [expr {($lx1 + $lx2)/2 - $cx}] right [expr {($rx1 + $rx2)/2 - $cx}]]
}

proc place {master x y name} {
    getcell [dict get $master def] child [um [dict get $master cx]] [um [dict get $master cy]] \
        parent [um $x] [um $y]
    identify $name
}

load trim_dac
units internal
snap internal
box 0 0 0 0
set unit [master nfet_01v8 nfet w $unit_width l $unit_length topc 1 botc 0]
set buffer_p [master pfet_01v8 pfet w [dict get $buffer_width p] l $buffer_length topc 0 botc 1]
set buffer_n [master nfet_01v8 nfet w [dict get $buffer_width n] l $buffer_length topc 1 botc 0]
foreach width [lsort -unique -real [dict values $cascode_width]] {
    set cascode($width) [master nfet_01v8 nfet w $width l $cascode_length topc 1 botc 0]
}
foreach width [lsort -unique -real [dict values $switch_width]] {
    set switch($width) [master nfet_01v8_lvt nfetlvt w $width l $switch_length topc 0 botc 1]
}

# common centroid check
set centre_row [expr {([llength $plan] - 1)/2.0}]
set centre_column [expr {([llength [lindex $plan 0]] - 1)/2.0}]
foreach bit {0 1 2 3 4 5} {
    set count 0
    set row_sum 0
    set column_sum 0
    set row 0
    foreach line $plan {
        set column 0
        foreach symbol $line {
            if {$symbol eq $bit} {
                incr count
                incr row_sum $row
                incr column_sum $column
            }
            incr column
        }
        incr row
    }
    if {$count == 0 || $row_sum != $centre_row*$count || $column_sum != $centre_column*$count} {
        error "bit $bit is not centred in the plan"
    }
}

# floor plan, in um, from the bottom: code buffers, vdd rail, output straps, switches, cascodes,
# vcasc strap and the unit array
set pitch 3.0
set track_pitch 0.56
set buffer_pitch 1.1
set slice_pitch 3.0
set strap_space 0.5
set nfet_top 0.92
set tb_y 1.58
set t_y 2.03
set well_bottom 1.4
set pfet_bottom 2.82
set ntap_y [expr {$pfet_bottom + [dict get $buffer_width p] + 0.45}]
set well_top [expr {$ntap_y + 0.35}]
set vdd_y [expr {$ntap_y + 0.5}]
set strap_pitch [expr {0.28 + $strap_space}]
set shield_y {}
foreach step {0 2 4} {lappend shield_y [expr {$vdd_y + 0.6 + $step*$strap_pitch}]}
set strap_y(outn) [expr {[lindex $shield_y 0] + $strap_pitch}]
set strap_y(outp) [expr {[lindex $shield_y 1] + $strap_pitch}]
set leg_bottom [expr {$strap_y(outn) - 0.2}]
set switch_bottom [expr {[lindex $shield_y 2] + 0.6}]
set cascode_bottom [expr {$switch_bottom + [tcl::mathfunc::max {*}[dict values $switch_width]] + 0.6}]
set vcasc_y [expr {$cascode_bottom + [tcl::mathfunc::max {*}[dict values $cascode_width]] + 0.8}]
set ring_bottom [expr {$vcasc_y + 0.6}]
set array_x 0.0
set array_y [expr {$ring_bottom + 0.6 + [dict get $unit half]}]
set pin_y -0.6

# array rows, bottom first, with the dummy ring
set columns [expr {[llength [lindex $plan 0]] + 2}]
set grid [list [lrepeat $columns .]]
foreach line [lreverse $plan] {lappend grid [list . {*}$line .]}
lappend grid [lrepeat $columns .]
set rows [llength $grid]

# channel above each row: gates of the row, sources and drains of the row above
set order {vss vdac c0 c1 c2 c3 c4 c5 chm ch}
set most 0
for {set row 0} {$row < $rows - 1} {incr row} {
    set nets {vss}
    foreach symbol [lindex $grid $row] {lappend nets [lindex [finger $symbol] 0]}
    foreach symbol [lindex $grid $row+1] {lappend nets {*}[lrange [finger $symbol] 1 2]}
    set tracks($row) {}
    foreach net $order {
        if {$net in $nets} {lappend tracks($row) $net}
    }
    set most [expr {max($most, [llength $tracks($row)])}]
}
set pad_top [lindex [dict get $unit pad] 3]
set first_track [expr {$pad_top + 0.27}]
set row_pitch [expr {$first_track + ($most - 1)*$track_pitch + 0.13 + [dict get $unit half]}]
set row_pitch [expr {ceil($row_pitch*100)/100.0}]
set ring_left [expr {$array_x - $pitch/2 - 0.39}]
set ring_right [expr {$array_x + ($columns - 1)*$pitch + $pitch/2 + 0.39}]
set ring_top [expr {$array_y + ($rows - 1)*$row_pitch + $pad_top + 0.47}]

proc track_y {row net} {
    global tracks array_y row_pitch first_track track_pitch
    expr {$array_y + $row*$row_pitch + $first_track + [lsearch $tracks($row) $net]*$track_pitch}
}

proc tap_y {row} {
    expr {[track_y $row vss] + 0.28}
}

# substrate taps: a ring round the array, a line in every channel and one under the vss rail.
# the lines keep the array's fingers within latch-up reach of a tap and alike
box values [um $ring_left] [um $ring_bottom] [um $ring_right] [um $ring_top]
sky130::guard_ring_draw psc psd
foreach {x1 y1 x2 y2} [list \
        $ring_left $ring_bottom $ring_left $ring_top $ring_right $ring_bottom $ring_right $ring_top \
        $ring_left $ring_bottom $ring_right $ring_bottom $ring_left $ring_top $ring_right $ring_top] {
    if {$x1 == $x2} {
        box values [um [expr {$x1 - 0.085}]] [um [expr {$y1 + 0.3}]] [um [expr {$x1 + 0.085}]] [um [expr {$y2 - 0.3}]]
        sky130::mcon_draw vert
        vleg metal1 $x1 $y1 $y2
    } else {
        box values [um [expr {$x1 + 0.3}]] [um [expr {$y1 - 0.085}]] [um [expr {$x2 - 0.3}]] [um [expr {$y1 + 0.085}]]
        sky130::mcon_draw horz
        hleg metal1 $y1 $x1 $x2
    }
}
for {set row 0} {$row < $rows - 1} {incr row} {
    tap_line psd psc [tap_y $row] $ring_left $ring_right
}
box values [um $ring_left] -0.085um [um $ring_right] 0.085um
sky130::subconn_draw
box values [um $ring_left] -0.085um [um $ring_right] 0.085um
sky130::mcon_draw horz
hleg metal1 0 $ring_left $ring_right 0.4
foreach x [list $ring_left $ring_right] {
    vleg metal1 $x 0 $ring_bottom
}

# buffer well, tapped along its top
rect nwell [expr {$ring_left + 0.6}] $well_bottom [expr {$ring_right - 0.6}] $well_top
tap_line nsd nsc $ntap_y [expr {$ring_left + 0.9}] [expr {$ring_right - 0.9}]

# unit array
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$array_y + $row*$row_pitch}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$array_x + $column*$pitch}]
        set symbol [lindex $grid $row $column]
        lassign [finger $symbol] gate source drain
        place $unit $x $y unit_${row}_$column
        set bottom [expr {$y - [dict get $unit half]}]
        set pad_bottom [expr {$y + [lindex [dict get $unit pad] 1]}]
        if {$row == $rows - 1} {
            vleg metal1 $x $pad_bottom $ring_top
        } else {
            set target [track_y $row $gate]
            vleg metal1 $x $pad_bottom $target
            via1 $x $target
            lappend reach($row,$gate) $x
        }
        foreach net [list $source $drain] side {left right} {
            set xs [expr {$x + [dict get $unit $side]}]
            if {$row == 0} {
                vleg metal1 $xs $bottom $ring_bottom
            } else {
                set target [track_y [expr {$row - 1}] $net]
                vleg metal1 $xs $bottom $target
                via1 $xs $target
                if {$net eq "vss"} {mcon $xs [tap_y [expr {$row - 1}]]}
                lappend reach([expr {$row - 1}],$net) $xs
            }
        }
        if {$symbol eq "a"} {set bus_x(chm) $x}
    }
}
set bus_x(vdac) $array_x

# slices and code buffers, left to right
set inputs {}
foreach slice $slices {
    set input [lindex $slice 1]
    if {$input ni $inputs} {lappend inputs $input}
    dict lappend group $input $slice
}
set x [expr {$array_x + 2.0}]
set vcasc_reach {}
foreach input $inputs {
    set t_x {}
    set tb_x {}
    foreach slice [dict get $group $input] {
        lassign $slice name - cascode_gate source outp_gate outn_gate
        set width [dict get $switch_width $name]
        set master $switch($width)

        # switch pair about the drain node, outp on the left. the output legs step out clear of the
        # gate contacts, and both run down past the lower strap, so that every leg crosses the other
        # output's strap once and the two outputs see the same wiring
        set separation [expr {[dict get $master right] + 0.28}]
        set y [expr {$switch_bottom + $width/2.0}]
        set jog_y [expr {$switch_bottom + 0.115}]
        set pad_bottom [expr {$y + [lindex [dict get $master pad] 1]}]
        foreach side {-1 1} net {outp outn} gate [list $outp_gate $outn_gate] {
            set centre [expr {$x + $side*$separation}]
            place $master $centre $y switch_${name}_$net
            set outer [expr {$centre + $side*[dict get $master right]}]
            set leg [expr {$outer + $side*0.45}]
            hleg metal1 $jog_y $outer $leg
            vleg metal1 $leg $leg_bottom $jog_y
            via1 $leg $strap_y($net)
            lappend strap_reach $leg
            if {$gate eq "t"} {
                vleg metal1 $centre $t_y $pad_bottom
                via1 $centre $t_y
                lappend t_x $centre
            } else {
                vleg metal1 $centre $tb_y $pad_bottom
                lappend tb_x $centre
            }
        }
        set inner [expr {$separation - [dict get $master right]}]
        set top [expr {$switch_bottom + $width}]
        hleg metal1 [expr {$top - 0.115}] [expr {$x - $inner}] [expr {$x + $inner}]

        # cascode with its drain strip over the pair
        set width [dict get $cascode_width $name]
        set master $cascode($width)
        set centre [expr {$x - [dict get $master right]}]
        set y [expr {$cascode_bottom + $width/2.0}]
        place $master $centre $y cascode_$name
        vleg metal1 $x [expr {$top - 0.23}] [expr {$cascode_bottom + 0.1}]
        set drain_label($name) [list $x [expr {$cascode_bottom - 0.3}]]
        set pad_top [expr {$y + [lindex [dict get $master pad] 3]}]
        set source_x [expr {$centre + [dict get $master left]}]
        if {$cascode_gate eq "vcasc"} {
            vleg metal1 $centre $pad_top $vcasc_y
            lappend vcasc_reach $centre
            via1 $source_x $y
            via2 $source_x $y
            set bus_x($source) $source_x
            set bus_low($source) $y
        } else {
            # idle copy, gate and source up to the ring, over the vcasc strap on metal2
            rect metal1 [expr {$source_x - 0.115}] [expr {$y + $width/2.0 - 0.2}] [expr {$centre + 0.115}] $pad_top
            set hop [expr {$vcasc_y - 0.4}]
            vleg metal1 $centre $pad_top $hop
            via1 $centre $hop
            vleg metal2 $centre $hop $ring_bottom 0.26
            via1 $centre $ring_bottom
        }
        set x [expr {$x + $slice_pitch}]
    }

    # two inverters: b drives t, a drives tb from the input
    set x [expr {$x - $slice_pitch + $separation + 1.0}]
    foreach stage {b a} {
        set py [expr {$pfet_bottom + [dict get $buffer_p half]}]
        set ny [expr {$nfet_top - [dict get $buffer_n half]}]
        place $buffer_p $x $py buffer_${input}_${stage}p
        place $buffer_n $x $ny buffer_${input}_${stage}n
        set gate_low [expr {$ny + [lindex [dict get $buffer_n pad] 1]}]
        set gate_high [expr {$py + [lindex [dict get $buffer_p pad] 3]}]
        vleg metal1 $x $gate_low $gate_high
        set source_x [expr {$x + [dict get $buffer_p right]}]
        vleg metal1 $source_x [expr {$py + [dict get $buffer_p half]}] $vdd_y
        mcon $source_x $ntap_y
        via1 $source_x $vdd_y
        vleg metal1 [expr {$x + [dict get $buffer_n right]}] [expr {$ny - [dict get $buffer_n half]}] 0
        set drain_x [expr {$x + [dict get $buffer_p left]}]
        via1 $drain_x $py
        via1 $drain_x $ny
        vleg metal2 $drain_x $ny $py 0.26
        set stage_x($stage) $x
        set stage_drain($stage) $drain_x
        set x [expr {$x + $buffer_pitch}]
    }

    set jog [expr {$stage_x(a) - 0.6}]
    hleg metal2 $tb_y $jog $stage_drain(a) 0.36
    via1 $jog $tb_y
    hleg metal1 $tb_y [expr {[tcl::mathfunc::min {*}$tb_x] - 0.115}] $jog 0.26
    hleg metal2 $t_y [expr {[tcl::mathfunc::min {*}$t_x] - 0.13}] $stage_drain(b) 0.36

    set entry [expr {$stage_x(a) + 0.7}]
    hleg metal1 $t_y $stage_x(a) $entry
    via1 $entry $t_y
    via2 $entry $t_y
    vleg metal3 $entry $pin_y $t_y 0.4
    set entry_x($input) $entry
    set x [expr {$entry + $separation + 0.6}]
}
if {$entry > $ring_right - 0.6} {
    error "slices and buffers are wider than the array"
}

# vcasc strap, vdd rail and output straps, each strap between vss shields
hleg metal1 $vcasc_y [expr {[tcl::mathfunc::min {*}$vcasc_reach] - 0.115}] \
    [expr {[tcl::mathfunc::max {*}$vcasc_reach] + 0.115}]
hleg metal2 $vdd_y $ring_left $ring_right 0.36
foreach y $shield_y {
    hleg metal2 $y $ring_left $ring_right 0.2
    via1 $ring_left $y
    via1 $ring_right $y
}
set strap_left [expr {[tcl::mathfunc::min {*}$strap_reach] - 0.13}]
set strap_right [expr {[tcl::mathfunc::max {*}$strap_reach] + 0.13}]
foreach net {outn outp} {
    hleg metal2 $strap_y($net) $strap_left $strap_right 0.36
}

# tracks and buses
for {set row 0} {$row < $rows - 1} {incr row} {
    foreach net $tracks($row) {
        set y [track_y $row $net]
        set span $reach($row,$net)
        if {$net eq "vss"} {
            lappend span $ring_left $ring_right
            via1 $ring_left $y
            via1 $ring_right $y
        } else {
            lappend span $bus_x($net)
            via2 $bus_x($net) $y
            lappend bus_reach($net) $y
        }
        hleg metal2 $y [expr {[tcl::mathfunc::min {*}$span] - 0.13}] [expr {[tcl::mathfunc::max {*}$span] + 0.13}] 0.36
    }
}
set placed {}
foreach net [array names bus_reach] {
    foreach other $placed {
        if {abs($bus_x($net) - $bus_x($other)) < 0.8} {error "buses $net and $other overlap"}
    }
    lappend placed $net
    set low [tcl::mathfunc::min {*}$bus_reach($net)]
    set high [tcl::mathfunc::max {*}$bus_reach($net)]
    if {$net eq "vdac"} {set high [expr {$ring_top + 0.6}]}
    if {[info exists bus_low($net)]} {set low $bus_low($net)}
    vleg metal3 $bus_x($net) [expr {$low - 0.2}] [expr {$high + 0.2}] 0.4
}

# ports in schematic order, then the inner nodes
set index 1
foreach input {trim5 trim4 trim3 trim2 trim1 trim0 trim_en} {
    pin $input metal3 $entry_x($input) [expr {$pin_y + 0.1}] $index
    incr index
}
pin outp metal2 [expr {$strap_right - 0.1}] $strap_y(outp) 8
pin outn metal2 [expr {$strap_right - 0.1}] $strap_y(outn) 9
pin vdac metal3 $bus_x(vdac) [expr {$ring_top + 0.5}] 10
pin vcasc metal1 [lindex $vcasc_reach 0] $vcasc_y 11
pin vdd metal2 [expr {$ring_left + 0.1}] $vdd_y 12
pin vss metal1 $ring_left 0 13
foreach net {c0 c1 c2 c3 c4 c5 ch} {
    pin $net metal3 $bus_x($net) [expr {($vcasc_y + $ring_bottom)/2}]
}
foreach name [array names drain_label] {
    pin d$name metal1 {*}$drain_label($name)
}

gds write trim_dac
quit -noprompt
