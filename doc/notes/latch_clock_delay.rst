Latch clock delay over budget at ss_hot
=======================================

The first delay chain of clock_gen used L = 0.5 µm inverters and gave t_d = 0.87 ns at ss_hot, over the 0.8 ns allowed there. The chain now uses L = 0.4 µm, which gives 0.405 ns at tt and 0.640 ns at ss_hot (scratch run of clock_gen loaded by track_hold and latch).
