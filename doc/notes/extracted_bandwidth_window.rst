Preamplifier bandwidth after the window was opened
===================================================

The widened preamplifier met every target on the schematic, but the first extraction of the redrawn core (preamp, trim_dac and the larger latch) read 368 MHz at ss_hot in preamp_ac, under the 400 MHz limit, against 549 MHz on the schematic in the same tree. The loop is far from its second pole (phase margin above 90 degrees), so the bandwidth is set by the output node, at about gmf_eff / C_out with gmf_eff fixed by the gain. An operating point of the loaded schematic at ss_hot put Mf's gate capacitance at 60 fF, about half of the output node, because Mf had been widened to 24 µm at L = 0.5 µm for its saturation voltage. The extracted DAC and preamp wiring added about 22 fF to each output.

Mf is now 12 µm by 0.25 µm in four fingers, with the same W/L and a quarter of the gate area, and its far gate contacts got metal1 pads because the generator's contacts at that length are under the least metal1 area. Its mismatch share of the untrimmed offset rises to about the 1.2 mV that the budget gives Mf. The tail has 46 copies of the bias diode in place of 40 and RS is 7.5 µm in place of 9.5 µm, which trades about 0.6 dB of gain for bandwidth. Each step was run on the extracted core with signoff sim preamp_ac at ss_hot: 368 MHz as drawn first, 410 MHz with Mf at 16.8 by 0.35 µm, 441 MHz at 12 by 0.25 µm, 474 MHz with the tail and RS changes, 401 MHz once the DAC's idle switch copies were added (note "Trim DAC steps lost to output capacitance"), and 467 MHz with the final loads. The saturation margins on the schematic stayed above 74 mV at every corner and crossing through these steps.
