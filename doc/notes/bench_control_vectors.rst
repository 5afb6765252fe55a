Control-language vectors lost between analyses
==============================================

The first decide testbench defined some vectors (the power window, the trip point) after its first transient. ngspice puts a new vector into the current plot, and the next analysis starts a new plot, so those vectors vanished and a later meas read a wrong window. Every vector that must survive an analysis is now defined before the first one, in the constant plot, and later lines only update it.

A related trap: a meas at the exact stop time of a transient fails as out of interval. Each run now stops 20 ps after its last read point, and every meas result is preset to an impossible value and checked, because a failed meas keeps its old value.
