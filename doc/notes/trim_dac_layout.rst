Trim DAC layout
===============

The trim DAC is drawn by layout/trim_dac.tcl as a unit array above a row of slices, one slice for each current, and a row of code buffers at the bottom. The unit array holds the nfet_01v8 unit fingers of every bit about one common centre, ringed by dummies, in the p-substrate without an n-well. Each slice is a cascode above a pair of switches, and the two output straps run below the slices. The outputs therefore touch only the switch drains, and the array's long source nodes c0 to c5 stay behind the cascodes.

================= =============================== ==============================================================
Row, from the top Devices                         Arrangement
================= =============================== ==============================================================
Unit array        XMU0 to XMU5, XMUHa, XMUHb      the grid of the plan in the script, a dummy ring round it, a metal2 channel above every row
vcasc strap       gates of XMC0 to XMC5 and XMCH  one metal1 strap
Cascodes          XMC0 to XMC5, XMCH, XMCD        bottoms aligned, drain strip over the middle of the slice's switch pair
Switches          XSP and XSN of every slice      outp on the left and outn on the right of each pair, bottoms aligned
Output straps     outp, outn                      metal2, each between vss shields
Code buffers      XNI and XPI of every input      two inverters to the right of the input's slices, in an n-well tapped along its top
================= =============================== ==============================================================

The source nodes leave the array on metal3 buses that come down to the cascode sources. The gate of every unit finger is on vdac, and every dummy has gate, source and drain on vss. A p-tap line runs through every channel of the array, joined to the ring at both ends and to each vss leg that crosses it, which keeps every finger within latch-up reach of a tap and gives all fingers the same surroundings.

Each output leg steps out from its switch, clear of the gate contact, and runs down past the lower strap. Every leg therefore crosses the other output's strap once, and the two outputs see the same wiring. The switch gates run down past the straps to the code buffers. The half unit's slice and its idle copy share the buffers of trim_en, and the idle copy's cascode has gate and source on vss.

Sizes
-----

The device sizes are variables at the top of the script, and the placement follows them. A change of a width moves the rows apart, but never the slices.

============================ ==========================================================================
Variable                     Meaning
============================ ==========================================================================
``cascode_width``            cascode width of every slice (0 to 5, h for the half unit, d for its idle copy)
``switch_width``             width of both switches of every slice
``cascode_length``           length of every cascode
``switch_length``            length of every switch
``buffer_width``             widths of the code buffers' pfet (p) and nfet (n)
``slices``                   one row a slice: its code input, cascode gate and source, and the buffer output on each switch gate
``plan``                     the unit array, one symbol a finger
============================ ==========================================================================

Removing the row of d from ``slices`` removes the idle copy. The script stops with an error when a bit is not centred in the plan, when two metal3 buses come closer than 0.8 µm, or when the slices and buffers are wider than the array. DRC passed in both decks with wider cascodes and switches (up to 8 µm and 2 µm) and with the idle copy removed, and LVS then differed from the schematic only in those devices.

Figures from ``signoff run signoff/trim_dac.toml`` on top of commit af91a5e, with the capacitances read from the extracted netlist that it simulates. trim_dac_steps feeds the unit gate from one unit finger at 0.55 µA, holds vcasc at 1.0 V and holds both outputs at 0.6 V.

============================== ===================
Figure                         Value
============================== ===================
Area                           2278.9 µm²
Wiring                         300.1 fF
outp, outn                     11.54, 11.53 fF
outp to outn                   1.50 fF
c5, c0 (behind the cascodes)   50.3, 8.3 fF
d5, d0                         1.43, 0.49 fF
dac_step_error                 0.105 LSB (ss_hot)
============================== ===================

Each output also couples to the buffer output on its own switch gates, about 0.26 fF for every bit (t0 to outp and t0b to outn). Each source node couples to outp alone, about 0.02 fF, because the cascode's source strip sits on the outp side of its slice.

Failures met while drawing
--------------------------

- The output legs first stepped 0.36 µm out from the switch's outer strip. Below the step they ran 0.13 µm from the strip (met1.2, 52 places in Magic and 16 in the KLayout deck). The step is now 0.45 µm.
- The half unit's slice and its idle copy first stood 2.6 µm apart, so that the outn leg of one touched the outp leg of the other, and LVS found outp and outn shorted. The slices now stand 3.0 µm apart.
- The first drawing that passed DRC and LVS had the outn strap between the vdd rail and the outp strap, 0.24 µm from each. It put 4.87 fF between the outputs and 3.74 fF from outn to vdd, and outp carried 10.96 fF against 13.06 fF on outn. Each strap now lies between thin vss shields, the switches are aligned at their bottoms with the output legs leaving at the bottom of each strip, which shortens the legs of the narrowest switches by about 1.3 µm, and the straps end at the last slice. The figures above are from that drawing.

The PMOS array that came before this one taught two rules that the drawing keeps. Its array was tapped only by the ring round it, and Magic reported 24 places in its middle more than 15 µm from a tap (LU.3), which the tap line in every channel now prevents. Its straps were narrower than their via pads, and the notches beside the pads gave metal1 and metal2 spacing errors under 0.14 µm in both decks, so straps that carry vias along their length are drawn as wide as the pads (0.36 µm).
