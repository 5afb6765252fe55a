Latch delay at ss_cold
======================

When ss_cold joined the latch's own corners, latch_delay of the previous drawing (commit 40b88ea) read 1.282 ns there, over its 1.0 ns limit. Its schematic gave 0.652 ns at the same corner, so the 42.7 fF of extracted wiring nearly doubled the delay. Removing the wiring capacitance of out_s and out_r alone from the extracted netlist brought it to 0.898 ns, and 1.1 fF of it lay between out_s and out_r, which counts twice in regeneration.

The regenerating nmos discharge the outputs through the input pair, so the pair's current also sets the regeneration speed. In a scratch schematic with estimated wiring, a 6 µm pair of 0.3 µm length resolved 2 mV at ss_cold in 0.61 ns against 0.72 ns for a 4 µm pair, while lengthening the regenerating pmos from 0.15 µm to 0.2 µm cost 73 ps.

The latch now has a 5 µm by 0.3 µm pair, an 8 µm tail and output wiring that stays between the nmos and pmos rows, with 0.92 fF between out_s and out_r. latch_delay from ``signoff run signoff/latch.toml``:

======= ========= ========
Corner  Previous  Now
======= ========= ========
tt      0.607 ns  0.500 ns
ss_hot  0.789 ns  0.652 ns
ff_cold 0.449 ns  0.391 ns
ss_cold 1.282 ns  0.837 ns
======= ========= ========
