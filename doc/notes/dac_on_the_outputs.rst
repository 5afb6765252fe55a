Trim DAC on the preamplifier outputs
====================================

Once trim_dac was drawn and extracted, decide at codes 0 and 63 failed all four ±2 mV decisions at ss_hot and ff_hot. After a full-scale input the output that carried every switched DAC source was still 70 mV from its final value at the latch instant. The DAC's switches connect the source nodes c0 to c5 to whichever output the code selects, and in the drawn array these nodes carry several hundred femtofarads of wiring and drain junction. At codes 0 and 63 all of it hangs on one output, which swings by about 0.4 V at full scale, and it also pushes the DAC sources out of saturation when that output rises to within 0.2 V of vdd. On the schematic, before the extraction, the same decisions had already failed at code 63 (2 errors at ss_hot, 1 at ff_hot), with the preamplifier output at the trip point shifted by 11 mV through the unequal latch kickback.

The DAC now feeds the summing nodes xp and xn, which the preamplifier brings out as ports. A current into an output flows on through M2 into the summing node, so the trim acts as before at DC. M2 carries the load current and holds each summing node within a few tens of millivolts, so the DAC's source nodes barely move and the DAC keeps its headroom. With the schematic DAC, codes 0 and 63 then decided correctly at ss_hot with a residue of 7 mV, and the trip point at the trip search was within 0.1 mV of the static output.

The outputs then carried only the latch, and the bandwidth of the extracted preamplifier rose to 900 MHz at ss_hot with 0.6 dB of peaking, which raised its noise share to 0.51 mV. A 3 µm by 3 µm MIM on each output now brings the bandwidth to about 600 MHz at ss_hot and the noise share to 0.36 mV.
