Recovery at the end codes with the DAC on the outputs
=====================================================

At codes 0 and 63 the whole DAC current, about 38 µA, is taken from one output. After a full-scale input that leaves that output low, it can rise only on its load current less the DAC current. On the extracted core at ff_hot the -2 mV decision after +400 mV at code 0 (and the mirror case at code 63) was wrong: the differential output at the latch instant was still +35 mV, falling from +206 mV 1 ns earlier. The schematic made no error there, because its outputs carry less capacitance.

Widening the DAC units for the trim range had left the load (12 copies, 55 µA) only 18 µA above the DAC current. Fewer summing-node sinks alone (28 to 18 fingers) did not help. The loads are now 14 copies, about 65 µA at tt, and the sinks 24 fingers, so that side slews up on about 27 µA and Mf keeps about 14 µA. decide at ff_hot and tt at codes 0 and 63 then made no error, with residues of at least 7 mV, at a cost of about 35 µW at tt.
