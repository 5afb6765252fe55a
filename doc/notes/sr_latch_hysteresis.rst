SR latch input load gave hysteresis
===================================

The first sr_latch drove its NAND inputs from the upper devices of the series stacks, so the capacitance that the StrongARM outputs saw depended on the stored state. The latch then repeated its previous decision at ±1 mV. Moving sb and rb to the lower devices left about 0.4 mV of hysteresis (0.3 mV failed, 0.5 mV passed).

Two inverters on each StrongARM output now isolate the regenerating nodes from the SR latch, and ±0.03 mV resolves at tt. The buffers cost about 45 ps of clock-to-q at 1 mV and about 6 µW. Found in a scratch deck of latch and sr_latch with ideal inputs.
