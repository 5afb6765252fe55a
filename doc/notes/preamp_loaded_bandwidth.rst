Preamplifier bandwidth as loaded in use
=======================================

With the latch clocked at the start of its evaluation (its kickback devices conduct then) and the top cell's wire loads, preamp_ac read 444 MHz at ss_hot, against 498 MHz with the latch in reset. A sensitivity run put the effective output capacitance at 68 fF, so the bandwidth was set at the outputs. The loads were four-micron fingers of L = 1 µm, whose drains made up a third of it. They are now W = 2.4 µm and L = 0.6 µm fingers with the same W/L, and the bias diodes that they copy changed with them. The tail current rose by 18 % (RB shortened), and the bandwidth at ss_hot reached 478 MHz on the schematic. A load finger of W = 2 µm had been tried first, but the layout script's drain and source buses do not fit a finger narrower than about 2.3 µm and shorted outp to vdd.
