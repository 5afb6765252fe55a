Preamplifier layout failures
============================

These were met while drawing layout/preamp.tcl and checking it with the preamp sign-off configuration.

- Gate contacts that the generator draws and nothing else touches are below the metal1 minimum area of 0.083 µm². The first drawing had 42 of them (m1.6 in the KLayout deck), one on the unrouted side of every input pair finger and one under each dummy. The two gate contacts of each pair unit are now joined by a metal1 bar on both sides of the row, and the free contact of each dummy is widened.
- The metal1 link that joins the tail's gate bars came 0.12 µm from the via landing on the last tail strip (m1.2). The link was moved 0.05 µm further out.
- After the output bus was cut back to span only the load drains and the M2 drain, the outp and outn labels were left beyond its end. LVS then found the load and M2 drains of each side on an unnamed net, apart from the output port. The labels now sit on the bus.

The first extraction that passed DRC and LVS also lost bandwidth. Each summing node carried 53 fF of wiring, 26 fF of it to src through the full-height metal1 strips of the input pair, and each output carried 10 fF, most of it to vdd and vload in the load row. The bandwidth of preamp_block at tt fell from 787 MHz on the schematic to 738 MHz. A schematic run with 10 fF added on each output gave 647 MHz, while 40 fF on each summing node did not lower it, so the outputs set the bandwidth. The generator's contact metal now covers only the band of each strip's own bus on the input pair and the loads, and the output bus is 0.5 µm wide. The summing nodes fell to 41 fF and the outputs to 6.1 fF, and the bandwidth at tt is 791 MHz.
