Preamplifier layout
===================

The preamplifier is drawn by layout/preamp.tcl about one vertical axis, the centre line of the input pair. Every matched pair has its centroid on that axis, with both devices in the same orientation and dummies at the ends of its row. The tail and the input pair sit in the n-well, above the loads. The common gate devices, the feedback devices, the degeneration resistors and the sinks sit below them in that order. The summing nodes run down both edges of the cell on metal3.

============================== ========================== ==================================================================
Row, from the top              Devices                    Arrangement
============================== ========================== ==================================================================
Tail                           XMT                        40 fingers in two rows
Input pair                     XM1p, XM1n                 20 two-finger units about shared drains, ABBA, a shorted dummy at each end
Loads                          XMLp, XMLn                 one row of 8 two-finger units (ABBAABBA), a dummy finger at each end
Common gate, output capacitors XM2p, XM2n, XCp, XCn       mirror images about the axis
Feedback                       XMfp, XMfn                 four single fingers (ABBA), source on the left in each, a dummy at each end
Degeneration                   XRSp, XRSn                 four horizontal stripes centred on the axis: dummy, XRSp, XRSn, dummy
Sinks                          XMSp, XMSn                 three rows of four two-finger units (ABBA), a dummy finger at each end
============================== ========================== ==================================================================

In the load row the outp drains are contacted under a metal2 track near the top of the strips and the outn drains under one near the bottom, with vdd between them and vdd lines over both gate bars. Each output leaves on metal3 just beyond its own end of the row, so neither output crosses the other's track. In the feedback row the drains go to metal2 tracks near the ends of the strips and the sources to metal3 tracks between them, and every track and gate bus spans the active fingers of both sides. Each sink row takes xp to a metal3 track on one side and xn to one on the other, and every second row is turned over and has its sides swapped, so that neighbouring rows share a track of the same net.

The dummy fingers at the ends of the load and sink rows have their gates tied to their outer strips. LVS drops a dummy only when its gate is on the same net as its source and drain. One left on the row's bias net is counted as an extra device.

Sizes
-----

Sizes and finger counts are variables at the top of the script, and the placement follows from them.

====================================== ============================================================================
Variable                               Meaning and limits
====================================== ============================================================================
``load_count``, ``sink_count``         fingers a side, drawn as two-finger units. ``load_count`` must be even.
``sink_rows``                          rows of sinks. ``sink_count`` must be a multiple of twice this number.
``feedback_width``                     width of each Mf
``feedback_fingers``                   fingers a side of Mf. Each finger must be at least 2.8 µm wide.
``degeneration_width`` and ``_length`` RS stripe. The width must be one of the kit's res_high_po widths.
``load_width``                         load finger width, at least 2.2 µm
``damping_size``                       side of each output capacitor
``tail_count``, ``tail_rows``          tail fingers and rows
====================================== ============================================================================

An odd number of units a side cannot mirror exactly about the axis. The unit just right of the axis then changes sides, and in the sink rows an even number of rows restores the balance. DRC passed in both decks with load_count 12 and 16, sink_count 16 and 24 in four rows and 18 in three, feedback_width 9, 10 and 12 with two or four fingers a side, and RS stripes of 1.41 × 12 µm and 2.85 × 10 µm. LVS then differed from the schematic only in those sizes.

First drawing
-------------

The first drawing had the two Mf near opposite edges of the cell, 23.6 µm apart, and the loads and sinks as mirrored halves. These failures were met while drawing it.

- Gate contacts that the generator draws and nothing else touches are below the metal1 minimum area of 0.083 µm². The first drawing had 42 of them (m1.6 in the KLayout deck), one on the unrouted side of every input pair finger and one under each dummy. The two gate contacts of each pair unit are now joined by a metal1 bar on both sides of the row, and the free contact of each dummy is widened.
- The metal1 link that joins the tail's gate bars came 0.12 µm from the via landing on the last tail strip (m1.2). The link was moved 0.05 µm further out.
- After the output bus was cut back to span only the load drains and the M2 drain, the outp and outn labels were left beyond its end. LVS then found the load and M2 drains of each side on an unnamed net, apart from the output port. The labels now sit on the bus.

The first extraction that passed DRC and LVS also lost bandwidth. Each summing node carried 53 fF of wiring, 26 fF of it to src through the full-height metal1 strips of the input pair, and each output carried 10 fF, most of it to vdd and vload in the load row. The bandwidth of preamp_block at tt fell from 787 MHz on the schematic to 738 MHz. A schematic run with 10 fF added on each output gave 647 MHz, while 40 fF on each summing node did not lower it, so the outputs set the bandwidth. The generator's contact metal now covers only the band of each strip's own bus on the input pair and the loads, and the output bus is 0.5 µm wide. The summing nodes fell to 41 fF and the outputs to 6.1 fF, and the bandwidth at tt is 791 MHz.

Redraw about the common centre
------------------------------

These failures were met while redrawing Mf, the loads, the sinks and RS about the axis.

- The load and sink rows first ended in dummy fingers that shared the row's gate bar. LVS kept them as a fourth pfet_01v8 and a third nfet_01v8 against the schematic. Their gates are now tied to the outer strips, the gate bars stop one finger short, and each sink row reaches its gate join over metal2.
- The vsink label sat at the centre of the first sink row, above the top of the gate join, and all 24 sink gates formed an unnamed net. The label now sits on the join.
- The output capacitors first stood too close to the metal3 output lines. The kit requires 1.2 µm from the bottom plate (capm.2b) and 1.34 µm from the top plate (capm.11) to other metal3, and the capacitors now keep those distances.
- In the first redraw that passed, both output tracks crossed full-height drain metal of the other side, and the outp line crossed the outn track. outp and outn carried 9.0 and 8.1 fF with 0.76 fF between them, against 7.1 fF each and 0.01 fF before. The load drains are now bare except under their own track, and the output lines rise beyond the ends of the row. The outp track, the nearer to the input pair, then took 0.50 fF from inp against 0.01 fF on outn, and the vdd lines over the gate bars now hold both under 0.03 fF. They cost about 0.3 fF on each output (3 MHz at tt), and both output lines run to the upper track so that they are alike.
- xp and xn carried 8.0 fF between them in the first redraw that passed. Turning every second sink row over, so that neighbouring rows share a track of the same net, and moving the feedback drain tracks to the ends of the strips brought that to 6.5 fF. Most of the rest is Magic's coupling between the alternating xp and xn tracks of the sink rows, about 0.6 fF a row.

Figures before and after the redraw, on top of commit 40b88ea, from ``signoff run signoff/preamp.toml`` (area, wiring and nets of the extracted cell), ``signoff sim signoff/comparator.toml preamp_ac --corner tt,ss_hot -j 2`` (codes 0, 32 and 63), ``preamp_loop`` at tt, ss_hot and ff_cold, and ``noise`` at tt and ss_hot:

==================================== ===================== =====================
Figure                               Mirrored halves       Common centre
==================================== ===================== =====================
Area                                 1422.2 µm²            1637.6 µm²
Wiring                               307.3 fF              324.9 fF
preamp_block gain, tt                11.70 dB              11.76 dB
outp, outn                           7.1, 7.1 fF           8.0, 7.9 fF
fbp, fbn                             1.2, 1.2 fF           2.1, 1.9 fF
outp to outn                         0.01 fF               0.12 fF
inp to outp, inp to outn             0.24, 0.24 fF         0.02, 0.01 fF
xp, xn                               39.7, 39.4 fF         43.5, 44.3 fF
xp to xn                             4.5 fF                6.5 fF
preamp_ac gain, tt                   11.70 to 11.74 dB     11.76 to 11.81 dB
preamp_ac gain, ss_hot               12.03 to 12.14 dB     11.99 to 12.10 dB
preamp_ac bandwidth, tt              736.1 to 737.5 MHz    700.7 to 701.6 MHz
preamp_ac bandwidth, ss_hot          549.4 to 556.9 MHz    531.2 to 538.4 MHz
preamp_loop phase margin             79.3 to 80.9°         80.4 to 82.3°
noise, tt and ss_hot at 125 C        0.411, 0.429 mV       0.409, 0.426 mV
==================================== ===================== =====================

In that redraw the schematic gave each Mf as one 6 µm finger, while the layout had two 3 µm fingers a side. The present schematic and layout both give Mf as four 3 µm fingers a side. Drawn with one 6 µm finger a side (feedback_fingers 1, A beside B, with no gate buses), the same layout gave 711.1 to 712.3 MHz at tt and the same gain as the old layout. The split therefore costs about 11 MHz, partly through the models' narrower fingers and partly through about 0.7 fF of gate bus on each output, and it raises the gain by 0.06 dB. It also moved the latch common mode in the noise bench at tt from 1.033 to 1.046 V, which the wiring cannot do. The rest of the loss is the longer wiring of the interdigitated rows. The bandwidth row needs 400 MHz at ss_hot.

Two DRC failures came with the sizes of the opened window. With 28 sink fingers a side in seven rows, the upper rows lay more than 15 µm from any substrate tap (LU.2 in Magic), so a tap line now runs above the sink stack, joined to the ring at both ends. With Mf at L = 0.25 µm, the generator's gate contact at the unrouted end of each finger, dummies included, fell under the least metal1 area (m1.6), so each gets a pad that grows away from the channel. A first pad that grew toward the channel came within 0.14 µm of the drain contacts (m1.2).
