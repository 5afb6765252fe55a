Cascoded ibias diode and the start-up
=====================================

To give the trim DAC's units the drain voltage of their diode, the ibias diode was first placed behind a copy of the DAC cascode. The startup testbench then stopped at tt, ss_cold and ff_cold with a time step too small, 63 to 77 ns into the supply ramp. The ibias current had no path to vss until the cascode gate rose, and that gate needs the supply and the load diode, which ibias itself feeds. The testbench's ideal 10 µA source then drove the ibias node far above the supply.

The diode is a plain diode again, so ibias always has a path. The units, at about 0.3 V of drain voltage, carry about 3 % less than their share of the diode current, which the range and the step drift already include. startup and startup_forced have 0 errors at the five corners, and the reference starts from its forced zero-current state in 14.7 to 38.7 ns.
