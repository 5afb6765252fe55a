Control-language vectors lost between analyses
==============================================

The first decide testbench defined some vectors (the power window, the trip point) after its first transient. ngspice puts a new vector into the current plot, and the next analysis starts a new plot, so those vectors vanished and a later meas read a wrong window. Every vector that must survive an analysis is now defined before the first one, in the constant plot, and later lines only update it.

A related trap: a meas at the exact stop time of a transient fails as out of interval. Each run now stops 20 ps after its last read point, and every meas result is preset to an impossible value and checked, because a failed meas keeps its old value.

The same preset caught a real decision as missing. At ss_cold q settles about 40 nV below ground, and a test for a negative result read it as a failed meas, so trim_range and decide at code 63 stopped there. The preset is -1 V and the test is now for a result below -0.5 V.
