# source array, top row first, ringed by dummies when drawn
# 0 to 5: unit finger of that bit, a and b: the two half-unit fingers (XMUHa, XMUHb),
# i: idle unit (XMUD), .: dummy
set plan {
    {. 5 4 5 4 5 4 5 4 5 .}
    {5 3 5 3 5 a 5 3 5 3 5}
    {. 4 5 4 2 i 4 5 4 5 .}
    {. 5 2 5 1 0 1 5 2 5 .}
    {. 5 4 5 4 . 2 4 5 4 .}
    {5 3 5 3 5 b 5 3 5 3 5}
    {. 5 4 5 4 5 4 5 4 5 .}
}

# switches and code buffers, left to right
# each switch: width, gate (t follows the pin, tb is its complement), drain, source
# the first switch of a pair has its drain on the left
set groups {
    {trim0 {{0.42 tb outn c0} {0.42 t outp c0}}}
    {trim1 {{0.42 tb outn c1} {0.42 t outp c1}}}
    {trim2 {{0.5 tb outn c2} {0.5 t outp c2}}}
    {trim3 {{1 tb outn c3} {1 t outp c3}}}
    {trim4 {{2 tb outn c4} {2 t outp c4}}}
    {trim5 {{4 tb outn c5} {4 t outp c5}}}
    {trim_en {{0.42 tb outn cd} {0.42 t outp cd} {0.42 tb outp ch} {0.42 t outn ch}}}
}

proc finger {symbol} {
    switch -- $symbol {
        . {return {vdd vdd vdd}}
        i {return {vdd vdd cd}}
        a {return {vdac vdd chm}}
        b {return {vdac chm ch}}
        default {return [list vdac vdd c$symbol]}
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
set unit [master pfet_01v8 pfet w 1 l 2 topc 1 botc 0]
set buffer_p [master pfet_01v8 pfet w 0.84 l 0.15 topc 0 botc 1]
set buffer_n [master nfet_01v8 nfet w 0.42 l 0.15 topc 1 botc 0]
foreach group $groups {
    foreach switch [lindex $group 1] {
        set width [lindex $switch 0]
        if {![info exists switch_master($width)]} {
            set switch_master($width) [master pfet_01v8 pfet w $width l 0.15 topc 0 botc 1]
        }
    }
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

# floor plan, in um
set pitch 3.0
set track_pitch 0.56
set buffer_pitch 1.1
set nfet_top 0.92
set tb_y 1.58
set t_y 2.03
set well_bottom 1.4
set pfet_bottom 2.82
set widest 0
foreach group $groups {
    foreach switch [lindex $group 1] {set widest [expr {max($widest, [lindex $switch 0])}]}
}
set joint_y [expr {$pfet_bottom + $widest + 0.4}]
set rail_y(vdd) [expr {$joint_y + 0.56}]
set rail_y(outn) [expr {$joint_y + 1.12}]
set rail_y(outp) [expr {$joint_y + 1.68}]
set ring_bottom [expr {$rail_y(outp) + 0.6}]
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
set order {vdd vdac c0 c1 c2 c3 c4 c5 chm ch cd}
set most 0
for {set row 0} {$row < $rows - 1} {incr row} {
    set nets {vdd}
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
    expr {[track_y $row vdd] + 0.28}
}

# well and taps
rect nwell [expr {$ring_left - 0.265}] $well_bottom [expr {$ring_right + 0.265}] $ring_bottom
box values [um $ring_left] [um $ring_bottom] [um $ring_right] [um $ring_top]
sky130::nwell_draw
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

# one n-tap line in every channel keeps the fingers within latch-up reach of a tap and alike
for {set row 0} {$row < $rows - 1} {incr row} {
    set y [tap_y $row]
    rect nsd $ring_left [expr {$y - 0.085}] $ring_right [expr {$y + 0.085}]
    rect li $ring_left [expr {$y - 0.085}] $ring_right [expr {$y + 0.085}]
    rect nsc [expr {$ring_left + 0.3}] [expr {$y - 0.085}] [expr {$ring_right - 0.3}] [expr {$y + 0.085}]
}

box values [um $ring_left] -0.085um [um $ring_right] 0.085um
sky130::subconn_draw
box values [um $ring_left] -0.085um [um $ring_right] 0.085um
sky130::mcon_draw horz
hleg metal1 0 $ring_left $ring_right 0.4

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
                if {$net eq "vdd"} {
                    set y_tap [tap_y [expr {$row - 1}]]
                    box values [um [expr {$xs - 0.085}]] [um [expr {$y_tap - 0.085}]] \
                        [um [expr {$xs + 0.085}]] [um [expr {$y_tap + 0.085}]]
                    sky130::mcon_draw vert
                }
                lappend reach([expr {$row - 1}],$net) $xs
            }
        }
        if {$symbol eq "a"} {set bus_x(chm) $x}
    }
}
set bus_x(vdac) $array_x

# switch pairs and code buffers
set x [expr {$array_x + 1.0}]
foreach group $groups {
    lassign $group input switches
    set t_x {}
    set tb_x {}
    set index 0
    foreach switch $switches {
        lassign $switch width gate drain source
        set master $switch_master($width)
        set y [expr {$pfet_bottom + $width/2.0}]
        place $master $x $y switch_${input}_$index
        set top [expr {$y + $width/2.0}]
        set left [expr {$x + [dict get $master left]}]
        set right [expr {$x + [dict get $master right]}]
        if {$index % 2 == 0} {
            set drain_x $left
            set source_x $right
        } else {
            set drain_x $right
            set source_x $left
        }
        vleg metal1 $drain_x $top $rail_y($drain)
        via1 $drain_x $rail_y($drain)
        lappend rail_reach($drain) $drain_x
        vleg metal1 $source_x $top $joint_y
        if {$index % 2 == 1} {
            hleg metal1 $joint_y $previous_source $source_x 0.36
            set middle [expr {($previous_source + $source_x)/2}]
            via1 $middle $joint_y
            via2 $middle $joint_y
            set bus_x($source) $middle
        }
        set previous_source $source_x
        set pad_top_switch [expr {$y + [lindex [dict get $master pad] 3]}]
        if {$gate eq "t"} {
            vleg metal1 $x $pad_top_switch $t_y
            via1 $x $t_y
            lappend t_x $x
        } else {
            vleg metal1 $x $pad_top_switch $tb_y
            lappend tb_x $x
        }
        incr index
        set x [expr {$x + $buffer_pitch}]
    }

    # two inverters: b drives t, a drives tb from the input
    foreach stage {b a} {
        set py [expr {$pfet_bottom + [dict get $buffer_p half]}]
        set ny [expr {$nfet_top - [dict get $buffer_n half]}]
        place $buffer_p $x $py buffer_${input}_${stage}p
        place $buffer_n $x $ny buffer_${input}_${stage}n
        set gate_low [expr {$ny + [lindex [dict get $buffer_n pad] 1]}]
        set gate_high [expr {$py + [lindex [dict get $buffer_p pad] 3]}]
        vleg metal1 $x $gate_low $gate_high
        set source_x [expr {$x + [dict get $buffer_p right]}]
        vleg metal1 $source_x [expr {$py + [dict get $buffer_p half]}] $rail_y(vdd)
        via1 $source_x $rail_y(vdd)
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
    lappend inputs $input $entry
    set x [expr {$x - $buffer_pitch + 1.3}]
}

# tracks and buses
for {set row 0} {$row < $rows - 1} {incr row} {
    foreach net $tracks($row) {
        set y [track_y $row $net]
        set span $reach($row,$net)
        if {$net eq "vdd"} {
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
foreach net [array names bus_reach] {
    set low [tcl::mathfunc::min {*}$bus_reach($net)]
    set high [tcl::mathfunc::max {*}$bus_reach($net)]
    if {$net eq "vdac"} {set high [expr {$ring_top + 0.6}]}
    if {$net ni {vdac chm}} {set low $joint_y}
    vleg metal3 $bus_x($net) [expr {$low - 0.2}] [expr {$high + 0.2}] 0.4
}

# rails
set block_right [expr {$ring_right + 0.265}]
hleg metal2 $rail_y(vdd) $ring_left $ring_right 0.36
foreach x [list $ring_left $ring_right] {
    via1 $x $rail_y(vdd)
    vleg metal1 $x $rail_y(vdd) $ring_bottom
}
foreach net {outn outp} {
    hleg metal2 $rail_y($net) [expr {[tcl::mathfunc::min {*}$rail_reach($net)] - 0.13}] $block_right 0.36
}

# ports in schematic order, then the source nodes
set index 1
foreach {input entry} $inputs {set entry_x($input) $entry}
foreach input {trim5 trim4 trim3 trim2 trim1 trim0 trim_en} {
    pin $input metal3 $entry_x($input) [expr {$pin_y + 0.1}] $index
    incr index
}
pin outp metal2 [expr {$block_right - 0.1}] $rail_y(outp) 8
pin outn metal2 [expr {$block_right - 0.1}] $rail_y(outn) 9
pin vdac metal3 $bus_x(vdac) [expr {$ring_top + 0.5}] 10
pin vdd metal1 $ring_left [expr {($ring_bottom + $ring_top)/2}] 11
pin vss metal1 $ring_left 0 12
foreach net {c0 c1 c2 c3 c4 c5 ch} {
    pin $net metal3 $bus_x($net) [expr {($joint_y + $ring_bottom)/2}]
}

gds write trim_dac
quit -noprompt
