Model testbench stopped at three corners
========================================

The model testbench fits t0 and τ to the clock-to-q of clock_gen, latch and sr_latch at a set of latch inputs, each sign in turn, so that q changes at every edge. The set first ran from ±0.1 to ±300 mV. The first runs stopped at tt, ss_hot and ff_cold without a figure, and at ss_cold in three other places.

The extracted latch, driven through the preamplifier's output impedance, has a trip point of its own, -0.29 to -0.96 mV at its inputs over the five corners (-0.63 mV at tt). The first sequence was applied about 0 V, so at tt q stayed high from +0.1 mV through -0.5 mV and there was no edge to time. At ss_hot and ff_cold the first decision, at exactly 0 V, left q high, and +0.1 mV then gave no rising edge. In the chain this offset is part of the trip point at code 32, which the model already carries. The testbench now bisects the latch's own trip point first (10 steps over ±8 mV), applies every input about it, and starts from -300 mV, so that q is low before the first positive input.

The trip searches read q after a single decision from the operating point, where the sr_latch sits halfway between its states. At ss_cold an input within 0.1 mV of the trip point at code 32 did not resolve before the latch was reset, and q read 0.60 V against a supply of 1.62 V. q and qb now start from an initial condition, low and high, so an unresolved decision reads as low and moves the trip point by less than the search resolution.

The noise estimate could not be measured at ss_cold, because the noise testbench had only been run at 125 C. At -40 C the common mode of the latch's integrating nodes fell to 0.749 V, short of vdd less the PMOS threshold (0.730 V) before the pair regenerated, so the integration time had no end. The noise testbench now times the lower of the two nodes where the common mode never gets there, which gives an integration time of 804 ps at ss_cold. The common mode is timed as before wherever it crosses, which covers every corner at 125 C.

At ss_cold the latch then took 2.95 ns at +0.1 mV, past the fall of the clock 2.5 ns after its rise, and did not resolve -0.1 mV at all. The set now starts at 1 mV. The smallest overdrive of the comparison, 1 mV, reaches the latch at about 3.5 mV, so the fit still covers every latch input that the comparison uses.

With the testbench running at every corner, most of the remaining delay error comes from q rising about 75 ps later than q falling, in the latch testbench and in the chain alike. The model has one t0 for both, so the fit sits between them.

Under the planted fault with the MSB source drawn at 16 units, the first CI run (commit eeb739c) stopped the model testbench at ss_cold. The fault moves the preamplifier's output common mode at code 32 from 0.943 V to 0.926 V, and the latch testbench's +1 mV input, which takes about 2.35 ns at ss_cold on the sound design, then did not reach q within the clock's high time of 2.5 ns. The testbench raised an error and printed nothing, so signoff read no value at that corner and the fault counted as not caught, although the carry row failed at the other four. A latch input that is not resolved before the latch resets is past the metastable limit, so it is now left out of the fit with a printed line. A decision that the chain does not make within the window counts as a delay error of 100 %, written as undecided in delays.csv. The testbench goes on to print every figure in both cases.
