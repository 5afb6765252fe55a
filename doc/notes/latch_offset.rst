Latch offset over its share of the untrimmed budget
===================================================

The untrimmed offset missed its 5 mV stretch row at 5.86 mV sigma, and most of it came from the latch. The latch_offset testbench bisects the trip point of the latch alone, with 2 kΩ in each input at 0.95 V, on single decisions. Over 40 fixed-seed mismatch samples at tt, the extracted latch with the 2 µm by 0.15 µm pair gave 21.7 mV sigma (-51.0 to +54.1 mV), which is 5.6 mV at the comparator input through a preamp gain of 3.85. The latch's share of the budget is about 2.2 mV there, or 8.5 mV at the latch input.

Cause
-----

The kit draws a threshold offset for every device with a sigma of 3.36 mV·µm (nfet_01v8) or 5.86 mV·µm (pfet_01v8) over the square root of its area, multiplied by factors that grow for short and narrow devices. For a finger of 1 µm by 0.15 µm the product of these factors is 2.36 for the nfet and 3.05 for the pfet. The extracted netlist gives every finger its own draw, so the old pair, drawn in 1 µm fingers, had about 14.5 mV of threshold sigma a device, against 11.2 mV for the single 2 µm device of its schematic.

Gate offsets on one device at a time in a scratch copy of the schematic at tt gave the trip point shift of each device. With the threshold sigma of the drawn fingers they give the shares below, which add in quadrature to 5.85 mV, the figure of 100 samples.

============================== ================= ==================
Devices                        Shift (mV per mV) Share of the sigma
============================== ================= ==================
xm1, xm2 (input pair)          1.03              5.5 mV
xm3, xm4 (regenerating nmos)   0.15              1.5 mV
xm19, xm20 (kickback pmos)     0.03              1.0 mV
xm5, xm6 (regenerating pmos)   0.016             0.6 mV
xm11, xm13 (first inverters)   0.005             0.3 mV
xm7, xm8 (output precharge)    0.003             0.2 mV
============================== ================= ==================

Fix
---

The pair is 5 µm by 0.3 µm, five times the old area, drawn in fingers of 2.5 µm. xm3 and xm4 are 2 µm by 0.25 µm in one finger. xm5 and xm6 stay at 0.15 µm in one 2 µm finger, because they turn on only after the outputs have fallen by a threshold. Lengthening them to 0.18 µm took under 0.01 mV off the sigma and added 57 ps at ss_cold in a scratch schematic with estimated wiring. The tail is 8 µm and xm21 two fingers of 1 µm. The kickback pmos stay at 4 µm (Latch input capacitance with the larger pair).

Results
-------

The previous drawing is commit 40b88ea, run through the same testbench in a scratch configuration whose schematic was its extracted netlist. The new figures are from ``signoff run signoff/latch.toml`` and ``signoff sim signoff/latch.toml latch_offset --corner tt --samples 100``.

====================================== ========== ==========
Figure (extracted latch)               Previous   Now
====================================== ========== ==========
Offset sigma, 40 samples at tt         21.7 mV    5.89 mV
Same through a gain of 3.85            5.6 mV     1.53 mV
Offset sigma, 100 samples at tt                   5.85 mV
latch_delay at tt                      0.607 ns   0.500 ns
latch_delay at ss_hot                  0.789 ns   0.652 ns
latch_delay at ff_cold                 0.449 ns   0.391 ns
latch_delay at ss_cold                 1.282 ns   0.837 ns
Area                                   157.5 µm²  243.2 µm²
Wiring capacitance                     42.7 fF    51.6 fF
====================================== ========== ==========

The nominal trip point is in Latch redraw offset from the dummies and the output crossing, and the input capacitance in Latch input capacitance with the larger pair.
