Latch redraw offset from the dummies and the output crossing
============================================================

The first drawing of the larger pair kept the ABBA row of two halves of two fingers each, with ds on the outer drains, dr on the inner ones and a dummy at each end. The trip point of the extracted latch was +11.6 mV at tt. ds had 1.06 fF to vss against 0.36 fF on dr, from the dummies' metal1 beside the outer drains, and making that pair of couplings equal in the extracted netlist alone brought the trip point to +3.0 mV. Moving the dummies 0.6 µm further out still left 0.79 fF against 0.36 fF and +8.9 mV.

The pair is now three diffusions. Each xm1 finger has its own diffusion at an end of the row with tail on its outer side, and both xm2 fingers share the middle diffusion about tail. The fingers still read ABBA, every ds diffusion faces a dr diffusion across the gap between the islands, and only tail faces the dummies. This left +3.0 mV, mostly from the two tracks that carry the outputs to the far side's gates at different heights. out_s had 1.48 fF to vss against 1.23 fF on out_r (about 1.7 mV), and ds and dr coupled unequally to the far output (about 1.9 mV). The outputs now swap tracks at the axis, with out_s passing under out_r in metal1, so that each has the neighbours of the other's mirror image. The ds and dr columns also both cross the two input tracks.

Trip point of the extracted latch alone (latch_offset without mismatch, ``signoff sim signoff/latch.toml latch_offset --corner tt,ss_hot,ff_cold,ss_cold --samples 0``):

======= ===================== ========
Corner  First drawing, tt     Now
======= ===================== ========
tt      +11.6 mV              +0.86 mV
ss_hot                        +1.00 mV
ff_cold                       +0.78 mV
ss_cold                       +0.60 mV
======= ===================== ========

With every coupling set equal to its mirror image in the netlist, the trip point at tt is +0.08 mV, so the rest comes from several couplings that differ by up to 0.2 fF. The largest of them, 0.20 fF more from inp than from inn to vss, comes from the dummies beside the xm1 gate contacts and moves the trip point by -0.25 mV.
