Trim DAC steps lost to output capacitance
=========================================

With the NMOS DAC on the preamplifier outputs, the trim range and the DAC's own steps were correct, but the trim search left 1.07 mV in one of the 12 mismatch samples (row offset_trimmed). The trip point against code at ff_cold (trip_code, codes 30 to 33) showed why. On the schematic, bit 0 moved the trip point by 0.02 mV where its current alone gives 0.84 mV, and the carry from code 31 to 32 moved it by 3.05 mV. The DC output of the loaded preamplifier moved by the same 3.3 mV at every one of those codes, so the currents were right and the error was dynamic.

Each bit's cascode drain and switch sources are joined to the output that its switch selects, so the capacitance on each output changed with the code. The latch's kickback at the start of each decision then moved the two outputs by unequal amounts, against the bit's current. Larger kickback devices (7 µm in place of 4 µm) only moved bit 0 to 0.14 mV.

Each bit now has an idle copy of its cascode drain and switch pair, with the cascode's gate and source on vss and the switches driven the other way, as the half unit already had. Each output then carries one live or idle node of every bit at every code. On the extracted core at ff_cold the steps from code 30 to 33 are 0.84, 0.84 and 0.84 mV. The copies added about 8 fF of wiring to each output, and the array gained three dummy columns a side to make room for the slices below it.
