Latch input capacitance with the larger pair
============================================

With the kickback pmos resized to the charge of the larger pair (8 µm each), one latch input loaded the preamp with 27.1 fF at tt, clocked with its regenerating nodes at vdd as preamp_load.inc models it, against 12.3 fF for the previous drawing. preamp_bandwidth at ss_hot fell from 549.4 MHz to 448.6 MHz with the present preamp, under its 460 MHz design target.

The pmos made 9.3 fF of that and the input wiring 6.2 fF. The drawn clk wiring along the input columns (1.4 fF from clk to each input) returns part of the pair's charge itself, so the pmos can be smaller than the pair's gate charge suggests. The check is the trip point shift when one input is driven through 3 kΩ and 30 fF and the other through 2 kΩ and 20 fF, which turns the common-mode kick into a differential error as an unequal DAC load does at the end codes. Shifts from a scratch deck of the extracted latch alone (the 6 µm row changes the pmos width in the netlist of the 8 µm drawing):

======================= ======== ======== ======== ==================
Kickback pmos           tt       ff_hot   ss_cold  Input, clk high
======================= ======== ======== ======== ==================
Previous drawing, 4 µm  +4.0 mV  +7.7 mV  +0.4 mV  11.9 fF
8 µm                    +4.8 mV  +7.7 mV  +1.4 mV  26.0 fF
6 µm                    +2.9 mV  +6.0 mV  -0.3 mV  23.9 fF
4 µm, as drawn          -0.1 mV  +2.9 mV  -2.8 mV  21.7 fF
======================= ======== ======== ======== ==================

The input capacitance column is at ss_hot. The kickback pmos are 4 µm again, and preamp_bandwidth at ss_hot is 472.4 MHz (``signoff sim signoff/comparator.toml preamp_ac --corner ss_hot --samples 0``). The decide testbench on the schematic chain (``--corner tt,ff_hot --schematic --at code=0,63``) has 0 errors, with residues of 6.98 and 6.76 mV at tt and 9.32 and 9.04 mV at ff_hot for codes 0 and 63. On the extracted core (the same command without ``--schematic``) it also has 0 errors, with residues of 5.55 and 5.44 mV at tt and 9.52 and 9.29 mV at ff_hot.

Input capacitance of one input at 0.95 V with the other held, from ``signoff sim signoff/latch.toml latch_input``:

======= ========= ==========
Corner  clk low   clk high
======= ========= ==========
tt      12.2 fF   22.5 fF
ss_hot  11.9 fF   21.7 fF
ss_cold 12.2 fF   20.5 fF
ff_cold 12.5 fF   23.3 fF
======= ========= ==========

The previous drawing had 8.1 fF and 12.3 fF at tt.
