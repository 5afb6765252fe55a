# strongarm latch, drawn about the input pair's axis at x = 0
# the left half is the s side and the right half its mirror image for the r side

load latch

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# kit device centred at x y, gate contacts left without metal
proc device {name model w nf x y {flip 0}} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l 0.15 nf $nf guard 0 viagate 0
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

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

proc track {y x1 x2} {rect m2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]}
proc column {x y1 y2} {rect m3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2}
proc riser {x y1 y2} {rect m2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2}
proc strap {x y1 y2} {rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2}
proc gateline {x y1 y2} {rect poly [expr {$x - 0.075}] $y1 [expr {$x + 0.075}] $y2}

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

# row centres: tail, input pair, nmos of the cross-coupled pair, pmos and precharge, kickback pmos
set y0 1.2
set y1 4.15
set y2 6.55
set y3 9.55
set y4 11.75
set top 12.95
set half 5.65

# the ABBA pair has ds on its outer drains and dr on its inner ones. ds leaves the pair upwards and dr
# downwards on equal metal, and a vss shield keeps the tail device's clk off the dr track, because
# unequal wiring on ds and dr, on the inputs or on the outputs moved the trip point by several mV.
set tds [expr {$y1 + 1.28}]
set tdr [expr {$y1 - 1.28}]
set tout_s [expr {$y2 + 1.3}]
set tout_r [expr {$y2 + 1.7}]

# tail device and tail precharge
device xm0 nfet_01v8 1 4 0 $y0
device xm21 pfet_01v8 0.5 2 0 $y3

foreach s {-1 1} side {s r} {
    set flip [expr {$s > 0}]

    # input pair as ABBA, each half with its dummy
    device xpair_$side nfet_01v8 1 2 [expr {$s * 0.76}] $y1 $flip
    device xdummy_$side nfet_01v8 1 1 [expr {$s * 2.02}] $y1

    # cross-coupled nmos, then the nmos of both output inverters
    device xn_$side nfet_01v8 1 2 [expr {$s * 2.22}] $y2 $flip
    device xmid_n_$side nfet_01v8 0.5 1 [expr {$s * 3.78}] [expr {$y2 + 0.25}]
    device xout_n_$side nfet_01v8 1 1 [expr {$s * 4.82}] $y2

    # cross-coupled pmos with output and internal node precharge, then the inverters' pmos
    device xp_$side pfet_01v8 1 4 [expr {$s * 2.04}] $y3 $flip
    device xmid_p_$side pfet_01v8 1 1 [expr {$s * 3.78}] $y3
    device xout_p_$side pfet_01v8 1 2 [expr {$s * 5.04}] $y3 $flip

    # kickback cancellation
    device xkick_$side pfet_01v8 1 4 [expr {$s * 1.94}] $y4 $flip
}

# wells and taps
rect nwell -5.85 [expr {$y3 - 1.05}] 5.85 [expr {$top + 0.3}]
rail psc psd $half 0
rail nsc nsd $half $top

# gates joined in poly, through the channel where a pmos sits above an nmos
rect poly -0.795 [expr {$y0 + 0.61}] 0.885 [expr {$y0 + 0.94}]
rect poly -0.315 [expr {$y3 + 0.36}] 0.405 [expr {$y3 + 0.735}]
foreach s {-1 1} {
    rect poly [expr {$s * 2.535}] [expr {$y2 + 0.61}] [expr {$s * 1.815}] [expr {$y2 + 0.94}]
    rect poly [expr {$s * 2.925}] [expr {$y3 - 0.61}] [expr {$s * 2.205}] [expr {$y3 - 0.985}]
    gateline [expr {$s * 2.4}] [expr {$y2 + 0.9}] [expr {$y3 - 0.9}]
    gateline [expr {$s * 3.78}] [expr {$y2 + 0.9}] [expr {$y3 - 0.9}]
    gateline [expr {$s * 4.82}] [expr {$y2 + 0.9}] [expr {$y3 - 0.9}]
    rect poly [expr {$s * 1.875}] [expr {$y3 + 0.61}] [expr {$s * 1.155}] [expr {$y3 + 0.985}]
    rect poly [expr {$s * 5.445}] [expr {$y3 - 0.61}] [expr {$s * 4.725}] [expr {$y3 - 0.985}]
    rect poly [expr {$s * 2.825}] [expr {$y4 - 0.61}] [expr {$s * 1.145}] [expr {$y4 - 0.985}]
}

# tail device: vss below, tail above, clk on the gates
foreach x {-0.96 0 0.96} {via1 $x [expr {$y0 - 0.21}]}
track [expr {$y0 - 0.21}] -4.3 4.3
foreach x {-0.48 0.48} {via1 $x [expr {$y0 + 0.21}]}
track [expr {$y0 + 0.21}] -0.48 0.48
via2 0 [expr {$y0 + 0.21}]
gate -0.24 [expr {$y0 + 0.775}] 1
track [expr {$y0 + 0.82}] -2.42 2.42

# input pair: tail across the row, ds and dr tracks of equal length, shield under dr
track $y1 -1.24 1.24
via2 0 $y1
track $tds -1.24 1.24
via2 -1.08 $tds
track $tdr -1.24 1.24
via2 1.08 $tdr
track [expr {$y1 - 1.7}] -2.2 2.2

# inputs on tracks of equal length
track [expr {$y1 - 0.82}] -1.7 1.24
track [expr {$y1 + 0.82}] -1.24 1.7

# cross-coupling: each output runs to the far side's gates and drops to them in metal1
gate 1.98 [expr {$y2 + 0.775}] 1 0
strap 1.98 [expr {$y2 + 0.9}] $tout_s
via1 1.98 $tout_s
track $tout_s -2.7 1.98
gate -1.98 [expr {$y2 + 0.775}] 1 0
strap -1.98 [expr {$y2 + 0.9}] $tout_r
via1 -1.98 $tout_r
track $tout_r -1.98 2.7

# tail precharge, supply across the pmos row, clk to the precharge gates
stack 0 [expr {$y3 - 0.21}]
via1 -0.48 [expr {$y3 + 0.1}]
via1 0.48 [expr {$y3 + 0.1}]
track [expr {$y3 + 0.21}] -5.52 5.52
gate 0.24 [expr {$y3 + 0.57}] 1 0
strap 0.24 [expr {$y3 + 0.6}] [expr {$y3 + 0.865}]
via1 0.24 [expr {$y3 + 0.865}]
track [expr {$y3 + 0.865}] -2.42 2.42
track [expr {$y4 - 0.21}] -2.9 2.9

# tail column
column 0 [expr {$y0 + 0.21}] [expr {$y3 - 0.21}]

foreach s {-1 1} {
    # pair
    via1 [expr {$s * 0.76}] $y1
    strap [expr {$s * 1.24}] $y1 $tds
    via1 [expr {$s * 1.24}] $tds
    strap [expr {$s * 0.28}] $y1 $tdr
    via1 [expr {$s * 0.28}] $tdr
    gate [expr {$s * 1.0}] [expr {$y1 - 0.775}] -1
    gate [expr {$s * 0.52}] [expr {$y1 + 0.775}] 1

    # dummies shorted to vss above and below, the shield tied to them
    rect m1 [expr {$s * 1.685}] [expr {$y1 - 0.98}] [expr {$s * 2.355}] [expr {$y1 + 0.98}]
    foreach dir {-1 1} {
        rect mcon [expr {$s * 2.02 - 0.085}] [expr {$y1 + $dir * 0.69}] [expr {$s * 2.02 + 0.085}] [expr {$y1 + $dir * 0.86}]
        rect m1 [expr {$s * 1.685}] [expr {$y1 + $dir * 0.3}] [expr {$s * 4.43}] [expr {$y1 + $dir * 0.98}]
        via1 [expr {$s * 4.3}] [expr {$y1 + $dir * 0.82}]
    }
    strap [expr {$s * 2.2}] [expr {$y1 - 0.9}] [expr {$y1 - 1.7}]
    via1 [expr {$s * 2.2}] [expr {$y1 - 1.7}]

    # cross-coupled nmos: drains up to the pmos drains, sources to the pair
    via1 [expr {$s * 2.7}] [expr {$y2 + 0.21}]
    via1 [expr {$s * 1.74}] [expr {$y2 + 0.21}]
    track [expr {$y2 + 0.21}] [expr {$s * 2.7}] [expr {$s * 1.74}]
    riser [expr {$s * 2.7}] [expr {$y2 + 0.21}] [expr {$y3 - 0.21}]
    via1 [expr {$s * 2.22}] [expr {$y2 - 0.21}]
    track [expr {$y2 - 0.21}] [expr {$s * 2.22}] [expr {$s * 1.08}]
    via2 [expr {$s * 1.08}] [expr {$y2 - 0.21}]

    # output inverters: mid on the inner column, sb or rb on the outer one
    stack [expr {$s * 3.56}] [expr {$y2 + 0.25}]
    rect m1 [expr {$s * 4.6}] [expr {$y2 + 0.04}] [expr {$s * 4.0}] [expr {$y2 + 0.36}]
    stack [expr {$s * 5.04}] [expr {$y2 + 0.21}]
    via1 [expr {$s * 4.3}] [expr {$y2 + 0.2}]
    riser [expr {$s * 4.3}] 0 [expr {$y2 + 0.2}]
    gate [expr {$s * 3.78}] [expr {$y2 + 0.775}] 1
    track [expr {$y2 + 0.82}] [expr {$s * 3.78}] [expr {$s * 2.7}]
    gate [expr {$s * 5.28}] [expr {$y3 - 0.82}] -1
    track [expr {$y3 - 0.865}] [expr {$s * 5.28}] [expr {$s * 3.56}]
    via2 [expr {$s * 3.56}] [expr {$y3 - 0.865}]

    # pmos row: drains and precharge on the lower track, vdd on the upper one
    via1 [expr {$s * 3.0}] [expr {$y3 - 0.21}]
    via1 [expr {$s * 2.04}] [expr {$y3 - 0.21}]
    track [expr {$y3 - 0.21}] [expr {$s * 3.0}] [expr {$s * 2.04}]
    stack [expr {$s * 1.08}] [expr {$y3 - 0.21}]
    stack [expr {$s * 3.56}] [expr {$y3 - 0.21}]
    stack [expr {$s * 5.04}] [expr {$y3 - 0.21}]
    foreach x {1.56 2.52 4.0 4.56 5.52} {via1 [expr {$s * $x}] [expr {$y3 + 0.21}]}
    riser [expr {$s * 4.0}] [expr {$y3 + 0.21}] $top
    gate [expr {$s * 1.32}] [expr {$y3 + 0.82}] 1

    # kickback pmos: every diffusion on clk, gate on the input
    foreach x {0.98 1.46 1.94 2.42 2.9} {via1 [expr {$s * $x}] [expr {$y4 - 0.21}]}
    gate [expr {$s * 1.7}] [expr {$y4 - 0.82}] -1
    via2 [expr {$s * 1.7}] [expr {$y4 - 0.865}]

    # columns: ds or dr, clk, inputs, mid, sb or rb
    # ds and dr both start at the dr track and both inputs at the lower input track, to match their metal
    column [expr {$s * 1.08}] $tdr [expr {$y3 - 0.21}]
    via2 [expr {$s * 2.42}] [expr {$y0 + 0.82}]
    via2 [expr {$s * 2.42}] [expr {$y3 + 0.865}]
    via2 [expr {$s * 2.42}] [expr {$y4 - 0.21}]
    column [expr {$s * 2.42}] [expr {$y0 + 0.82}] [expr {$y4 - 0.21}]
    via2 [expr {$s * 1.7}] [expr {$y1 + $s * 0.82}]
    column [expr {$s * 1.7}] [expr {$y1 - 0.82}] [expr {$y4 - 0.865}]
    column [expr {$s * 3.56}] [expr {$y2 + 0.25}] [expr {$y3 - 0.21}]
    column [expr {$s * 5.04}] [expr {$y2 + 0.21}] [expr {$y3 - 0.21}]
}

# ports and the nets that benches probe
pin vss m2 0 0
pin vdd m2 0 $top
pin clk m3 -2.42 [expr {$y1 + 1.3}]
pin inp m3 -1.7 [expr {$y2 + 1.0}]
pin inn m3 1.7 [expr {$y2 + 1.0}]
pin sb m3 -5.04 [expr {$y2 + 1.0}]
pin rb m3 5.04 [expr {$y2 + 1.0}]
pin out_s m2 -2.7 [expr {$y2 + 1.1}]
pin out_r m2 2.7 [expr {$y2 + 1.1}]
pin ds m3 -1.08 [expr {$y2 + 1.1}]
pin dr m3 1.08 [expr {$y2 + 1.1}]
pin tail m3 0 [expr {$y2 + 1.1}]

gds write latch.gds
quit -noprompt
