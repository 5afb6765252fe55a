Latch layout offset from unequal wiring
=======================================

The first drawing of the latch collected ds on a metal2 track across the input pair and dr on a metal1 plate between the inner drains, took inp from the lower gate contacts and inn from the upper ones on tracks and columns of different length, and crossed out_s and out_r on tracks of different length. Its extracted netlist had 3.68 fF on ds against 3.08 fF on dr, and 1.33 fF from clk to inp against 0.93 fF to inn. With 2 kΩ in each input, latch_delay read the wrong sign at ss_hot and ff_cold. With the wiring capacitance removed, the trip point of the same netlist was -0.09 mV. Averaging each coupling with its mirror image (s and r nets exchanged) moved the trip point by up to 11 mV for the inputs alone, and the inputs, ds and dr and the outputs pulled it in directions that differed between corners.

The layout now draws each such pair of nets alike. ds leaves the outer drains upwards and dr the inner drains downwards on straps and tracks of equal length, and both columns start below the pair. The input tracks are mirror images and both input columns start at the lower track. xm21 is two fingers of 0.5 µm with tail on the middle diffusion, and each output reaches the gates of the far side over a track of equal length and a metal1 drop.

Two differences remain, because the outer drains face the dummies while the inner ones face each other, and because dr runs towards the clocked tail device. Alone, the first moved the trip point by about +5 mV and the second by about -5 mV. A vss shield between the dr track and the tail device, tied to the dummies, brings each of them to about 1 mV, and they still partly cancel.

Trip point of the extracted latch alone, from a bisection on a single decision with the inputs of latch_delay:

======= ============ ========
Corner  First layout Now
======= ============ ========
tt      +0.59 mV     -0.41 mV
ss_hot  +3.03 mV     -0.34 mV
ff_cold -3.41 mV     -0.41 mV
======= ============ ========

The dummies' metal1 also first formed a ring around a 0.13 µm² hole, under the 0.14 µm² minimum hole area of the kit's KLayout deck (m1.7). Each dummy is now covered in solid metal1.

This drawing was replaced when the pair grew, and the redraw met the same kind of offset (Latch redraw offset from the dummies and the output crossing).
