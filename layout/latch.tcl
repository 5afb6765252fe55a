# strongarm latch, drawn about the input pair's axis at x = 0
# the left half is the s side and the right half its mirror image for the r side

load latch

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# kit device centred at x y, gate contacts left without metal
proc device {name model w l nf x y {flip 0}} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 0 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 400.0}]um [expr {$y - ($y2 - $y1) / 400.0}]um
    if {$flip} {sideways}
    select clear
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# metal on the gate contact at x y, with a via just outside it (dir 1 above, -1 below)
proc gate {x y dir {via 1}} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - $dir * 0.115}] [expr {$x + 0.145}] [expr {$y + $dir * 0.205}]
    if {$via} {via1 $x [expr {$y + $dir * 0.045}]}
}

# poly contact with metal1 at x y, joined in poly to the gate pads at x_pad
proc tap_gate {x y x_pad} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect poly $x [expr {$y - 0.165}] $x_pad [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

proc track {y x1 x2} {rect m2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]}
proc column {x y1 y2} {rect m3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2}
proc riser {x y1 y2} {rect m2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2}
proc strap {x y1 y2} {rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2}
proc wire {y x1 x2} {rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]}

# tap strip under a supply rail on metal1 and metal2
proc rail {contact diffusion half y} {
    rect li -$half [expr {$y - 0.085}] $half [expr {$y + 0.085}]
    rect $diffusion -$half [expr {$y - 0.085}] $half [expr {$y + 0.085}]
    rect $contact [expr {0.3 - $half}] [expr {$y - 0.085}] [expr {$half - 0.3}] [expr {$y + 0.085}]
    rect mcon [expr {0.3 - $half}] [expr {$y - 0.085}] [expr {$half - 0.3}] [expr {$y + 0.085}]
    rect m1 -$half [expr {$y - 0.2}] $half [expr {$y + 0.2}]
    rect via1 [expr {0.3 - $half}] [expr {$y - 0.13}] [expr {$half - 0.3}] [expr {$y + 0.13}]
    rect m2 -$half [expr {$y - 0.2}] $half [expr {$y + 0.2}]
}

# row centres: tail, input pair, nmos of the regenerating pairs, their pmos, kickback pmos
set yt 1.7
set yp 5.44
set yn 8.85
set ym 11.9
set yk 14.65
set top 16.15
set half 7.1

# gate pads between the nmos and pmos rows, and the 1 um pmos aligned with the row's lower edge
set ygap 10.375
set ynarrow [expr {$ym - 0.5}]

# tracks across the pair: dr below, tail, ds above, each input outside them with a vss shield beyond
set tdr [expr {$yp - 0.6}]
set tds [expr {$yp + 0.6}]
set tinp [expr {$yp - 1.57}]
set tinn [expr {$yp + 1.57}]
set tclk [expr {$yt + 1.32}]
set shield_low [expr {$yp - 1.99}]
set shield_high [expr {$yp + 1.99}]

# each output crosses to the far side's gates over the nmos row, on the lower track on its own side
# and the upper track on the far side
set tlow 8.3
set thigh 8.7
set tsource 9.4
set tvss 9.3
set tvdd [expr {$ynarrow + 0.3}]
set tpre [expr {$ynarrow + 0.865}]

# tail device, tail precharge, and the middle of the ABBA pair: both xm2 fingers about tail
device xm0 nfet_01v8 2 0.15 4 0 $yt
device xm21 pfet_01v8 1 0.15 2 0 $ynarrow
device xpair_b nfet_01v8 2.5 0.3 2 0 $yp

foreach s {-1 1} side {s r} {
    # an xm1 finger on its own diffusion at each end of the pair, with tail outside, then a dummy
    device xpair_a_$side nfet_01v8 2.5 0.3 1 [expr {$s * 1.445}] $yp
    device xdummy_$side nfet_01v8 2.5 0.3 1 [expr {$s * 2.595}] $yp

    # regenerating nmos, then the nmos of both output inverters
    device xn_$side nfet_01v8 2 0.25 1 [expr {$s * 2.81}] $yn
    device xmid_n_$side nfet_01v8 0.5 0.15 1 [expr {$s * 4.86}] [expr {$yn + 0.75}]
    device xout_n_$side nfet_01v8 1 0.15 1 [expr {$s * 6.08}] [expr {$yn + 0.5}]

    # internal node precharge, regenerating pmos, output precharge, the inverters' pmos
    device xpre_d_$side pfet_01v8 1 0.15 1 [expr {$s * 1.26}] $ynarrow
    device xp_$side pfet_01v8 2 0.15 1 [expr {$s * 2.86}] $ym
    device xpre_o_$side pfet_01v8 1 0.15 1 [expr {$s * 3.86}] $ynarrow
    device xmid_p_$side pfet_01v8 1 0.15 1 [expr {$s * 4.86}] $ynarrow
    device xout_p_$side pfet_01v8 2 0.15 1 [expr {$s * 6.08}] $ym

    # kickback cancellation
    device xkick_$side pfet_01v8 1 0.15 4 [expr {$s * 1.24}] $yk [expr {$s > 0}]
}

# wells and taps
rect nwell -7.3 10.4 7.3 [expr {$top + 0.3}]
rail psc psd $half 0
rail nsc nsd $half $top

# tail device: vss down to the rail, tail up to its column, clk on the joined upper gate pads
# the kit generator puts the gate pads of 0.15 um fingers at alternate ends, so the fingers of such
# a device are joined by a poly strap over their ends
rect poly -0.885 [expr {$yt + 1.11}] 0.885 [expr {$yt + 1.44}]
foreach x {-0.96 0 0.96} {strap $x 0 [expr {$yt - 0.9}]}
foreach x {-0.48 0.48} {via1 $x [expr {$yt + 0.55}]}
track [expr {$yt + 0.55}] -0.48 0.48
via2 0 [expr {$yt + 0.55}]
gate -0.24 [expr {$yt + 1.275}] 1
gate 0.72 [expr {$yt + 1.275}] 1
track $tclk -2.4 2.4

# pair: tail across the middle, ds and dr tracks of equal length, inputs on tracks of equal length
track $yp -1.74 1.74
via1 0 $yp
via2 0 $yp
track $tds -1.15 1.15
via2 -1.04 $tds
track $tdr -1.15 1.15
via2 1.04 $tdr
track $tinp -1.7 1.445
track $tinn -1.445 1.7
via2 -1.7 $tinp
via2 1.7 $tinn

# vss shields between the clk track and inp, and above inn at the same distance
track $shield_low -3.55 3.55
track $shield_high -3.55 3.55

# cross-coupling: the outputs swap tracks at the axis, out_s passing under out_r in metal1, so that
# each sees the same neighbours as the other's mirror image
via1 -3.08 $tlow
track $tlow -3.08 -0.75
via1 -0.75 $tlow
wire $tlow -0.75 0.3
rect m1 0.17 [expr {$tlow - 0.115}] 0.43 $thigh
via1 0.3 $thigh
track $thigh 0.3 2.06
via1 2.06 $thigh
via1 3.08 $tlow
track $tlow -0.3 3.08
riser -0.3 $tlow $thigh
track $thigh -2.06 -0.3
via1 -2.06 $thigh

# pmos row: supply across, clk to the precharge gates above, the two gates of xm21 joined
track $tvdd -6.8 6.8
track $tpre -3.86 3.86
stack 0 [expr {$ynarrow - 0.22}]
foreach x {-0.48 0.48} {via1 $x $tvdd}
rect poly -0.405 [expr {$ynarrow + 0.6}] 0.405 [expr {$ynarrow + 0.985}]
gate 0.24 [expr {$ynarrow + 0.82}] 1

# kickback pmos: every diffusion on clk
foreach x {-2.2 -1.72 -1.24 -0.76 -0.28 0.28 0.76 1.24 1.72 2.2} {via1 $x $yk}
track $yk -2.4 2.4

# columns: tail, ds and dr, inputs, clk
column 0 [expr {$yt + 0.55}] [expr {$ynarrow - 0.22}]

foreach s {-1 1} {
    # pair: each ds diffusion faces a dr diffusion across the gap between the islands
    via1 [expr {$s * 1.74}] $yp
    via1 [expr {$s * 1.15}] $tds
    via1 [expr {$s * 0.59}] $tdr
    gate [expr {$s * 1.445}] [expr {$yp - 1.525}] -1
    gate [expr {$s * 0.295}] [expr {$yp + 1.525}] 1

    # dummies covered in metal1 and tied to the lower shield, which the vss risers join to the rail
    rect m1 [expr {$s * 2.185}] [expr {$yp - 2.15}] [expr {$s * 3.005}] [expr {$yp + 1.73}]
    foreach dir {-1 1} {
        rect mcon [expr {$s * 2.595 - 0.085}] [expr {$yp + $dir * 1.44}] [expr {$s * 2.595 + 0.085}] [expr {$yp + $dir * 1.61}]
    }
    via1 [expr {$s * 2.595}] $shield_low
    riser [expr {$s * 3.55}] 0 [expr {$tvss + 0.13}]

    # gate pads of each nmos and the pmos above it joined between the rows
    rect poly [expr {$s * 2.645}] [expr {$yn + 1.11}] [expr {$s * 3.025}] [expr {$ym - 1.155}]
    foreach x {4.86 6.08} {
        rect poly [expr {$s * $x - 0.165}] [expr {$yn + 1.11}] [expr {$s * $x + 0.165}] [expr {$ym - 1.155}]
    }

    # regenerating pair: gates taken below the nmos, drains joined between the rows
    tap_gate [expr {$s * 2.06}] [expr {$yn - 1.275}] [expr {$s * 2.81}]
    strap [expr {$s * 2.06}] [expr {$yn - 1.435}] [expr {$thigh + 0.16}]
    strap [expr {$s * 3.08}] [expr {$yn + 0.9}] [expr {$ym - 0.9}]
    via1 [expr {$s * 2.54}] $tsource
    track $tsource [expr {$s * 2.54}] [expr {$s * 1.04}]
    via2 [expr {$s * 1.04}] $tsource

    # output precharge drain and the first inverter's gate on the output
    strap [expr {$s * 3.64}] $ygap [expr {$ynarrow - 0.3}]
    wire $ygap [expr {$s * 3.08}] [expr {$s * 4.42}]
    tap_gate [expr {$s * 4.42}] $ygap [expr {$s * 4.86}]

    # first inverter's drain to the second inverter's gate, then sb or rb
    strap [expr {$s * 5.08}] [expr {$yn + 0.65}] [expr {$ynarrow - 0.3}]
    wire $ygap [expr {$s * 5.08}] [expr {$s * 5.58}]
    tap_gate [expr {$s * 5.58}] $ygap [expr {$s * 6.08}]
    strap [expr {$s * 6.3}] [expr {$yn + 0.65}] [expr {$ym - 0.9}]
    stack [expr {$s * 6.3}] $ygap
    column [expr {$s * 6.3}] [expr {$ygap - 0.45}] [expr {$ygap + 0.45}]

    # nmos sources to the vss track
    strap [expr {$s * 4.64}] [expr {$tvss - 0.16}] [expr {$yn + 0.65}]
    via1 [expr {$s * 4.64}] $tvss
    via1 [expr {$s * 5.86}] $tvss
    track $tvss [expr {$s * 3.55}] [expr {$s * 5.86}]

    # pmos row: ds or dr precharge, supply, clk gates
    stack [expr {$s * 1.04}] [expr {$ynarrow - 0.22}]
    foreach x {1.48 2.64 4.08 4.64 5.86} {via1 [expr {$s * $x}] $tvdd}
    riser [expr {$s * 6.8}] $tvdd $top
    gate [expr {$s * 1.26}] [expr {$ynarrow + 0.82}] 1
    gate [expr {$s * 3.86}] [expr {$ynarrow + 0.82}] 1

    # kickback pmos: gate pads joined below, input on the gate
    rect poly [expr {$s * 0.355}] [expr {$yk - 0.985}] [expr {$s * 2.125}] [expr {$yk - 0.6}]
    gate [expr {$s * 1.0}] [expr {$yk - 0.82}] -1
    track [expr {$yk - 0.865}] [expr {$s * 1.0}] [expr {$s * 1.7}]
    via2 [expr {$s * 1.7}] [expr {$yk - 0.865}]

    # columns for ds or dr, the inputs and clk
    # ds and dr both cross the two input tracks, and both inputs start at the lower one, so that their
    # couplings match
    column [expr {$s * 1.04}] $shield_low [expr {$ynarrow - 0.22}]
    column [expr {$s * 1.7}] $tinp [expr {$yk - 0.865}]
    via2 [expr {$s * 2.4}] $tclk
    via2 [expr {$s * 2.4}] $tpre
    via2 [expr {$s * 2.4}] $yk
    column [expr {$s * 2.4}] $tclk $yk
}

# ports and the nets that benches probe
pin vss m2 0 0.17
pin vdd m2 0 [expr {$top + 0.17}]
pin clk m3 -2.4 [expr {$yp + 1.0}]
pin inp m3 -1.7 [expr {$yp + 3.0}]
pin inn m3 1.7 [expr {$yp + 3.0}]
pin sb m3 -6.3 [expr {$ygap + 0.155}]
pin rb m3 6.3 [expr {$ygap + 0.155}]
pin out_s m1 -3.08 $ygap
pin out_r m1 3.08 $ygap
pin ds m3 -1.04 [expr {$yp + 3.0}]
pin dr m3 1.04 [expr {$yp + 3.0}]
pin tail m3 0 [expr {$yp + 3.0}]

gds write latch.gds
quit -noprompt
