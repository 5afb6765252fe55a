Latch kickback at the end codes
===============================

At code 63 and ff_hot the decide testbench made 2 errors: the +2 mV decision after -400 mV read low with +20.8 mV of preamp output at the latch instant. With the input held at the trip point, the preamp output was +21.6 mV at the latch instant and -11.2 mV 100 ps later (at code 32 the same swing was under 1 mV). The StrongARM input pair's gate charge pulled both preamp outputs down by about 52 mV common mode as the tail turned on, and with the unequal DAC currents at the end codes the two outputs answered unequally, so about 70 % of it came back as a differential step. The tail also floated in reset at the larger input minus a threshold, at a level that depended on the previous decision (0.57 V, 0.81 V or 0.70 V at ff_hot), so the kick and the threshold moved with the history.

The input pair is now W = 2 µm in place of 4 µm, a PMOS of W = 4 µm on each input with its source and drain on clk returns about the charge that the pair draws, and a PMOS precharges the tail to vdd in reset. The swing at ff_hot and code 63 fell under 10 mV, and decide has 0 errors at codes 0, 32 and 63 at all five corners. The latch noise through the preamp gain rose from 0.17 to 0.21 mV at tt and 125 C.

The pair later grew to 5 µm by 0.3 µm for its offset (Latch offset over its share of the untrimmed budget). The kickback pmos stayed at 4 µm, because the drawn clk wiring beside the input columns returns part of the charge (Latch input capacitance with the larger pair).
