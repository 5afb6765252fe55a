Sampling switch opened late at ss_hot
=====================================

With a 3 µm NMOS pulling track down, the switch gate fell 118 ps after clk at ss_hot, so an input that moves 100 ps after the sampling edge was still seen by the held node. The pull-down in clock_gen was widened to 6 µm, which brings the gate fall to 78 ps at ss_hot and the onset of failure to between 50 and 60 ps. The decide testbench moves the input to the opposite full scale 100 ps after each sampling edge (thold) to hold the design to this.
