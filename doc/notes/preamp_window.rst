Preamplifier operating window closed when hot
=============================================

The summing node of each side must sit below the input pair's common source less M1's saturation voltage and below the output less M2's, and above Mf's source plus Mf's saturation voltage. Mf's source sits at its current times RS, and with the gain close to gm1 (RS + 1/gmf) that lower bound is about the gain times I_f/gm1 above vss. The constant-gm tail grows by about a third from 27 to 125 C to hold gm1, so the lower bound rises when hot, while the common source of the lvt input pair falls with the pmos threshold. On the schematic before this change (preamp_margins at the five corners and the nine crossings), Mf was 44 mV inside triode at ff_hot and 28 mV at sf, 1.62 V, 125 C, and M1 was 68 mV inside triode at fs, 1.62 V, 125 C, where preamp_ac read 431 MHz. The summing nodes were set by one nmos diode drop, which the fs corner raises while it lowers the common source.

Four changes open the window.

- M1 and its replicas in bias (MA, MB, MCB, MCD) are L = 0.6 µm in place of 0.35 µm. At the same current the common source sits 0.13 to 0.15 V higher and gm/I falls by 2 to 5 %.
- Mf is 24 µm wide in four fingers, with RS lengthened from 8 to 9.5 µm. Its saturation voltage falls and RS carries two thirds of the gain, so the gain spread over the corners and crossings fell from 10.4 to 13.9 dB to 9.8 to 11.8 dB. An lvt Mf of this width set the outputs about 0.12 V lower, and with the summing nodes on the replica below it put M2 up to 124 mV inside triode at sf, 1.62 V, 125 C, so Mf is an nfet_01v8.
- The summing nodes follow a replica of the input pair's common source at the hot corners. A replica with a series resistor alone followed the pmos corner everywhere and left M2 57 mV inside triode at ss, 1.98 V, -40 C and 20 mV at sf, 1.62 V, 125 C, because the bound that M2 sets follows the nmos corner through Mf's gate-source voltage. A second resistor to vss turns the replica off when cold, where the window is wide, and the tail share in that resistor then sets the level.
- The 20 fF output capacitors are gone, since the outputs now carry the trim DAC's switches and larger loads. The noise estimate rose to 0.534 mV at the ss corners. Load fingers of L = 1.2 µm and a 50 fF capacitor on the DAC cascode gate brought it back to 0.512 mV.

The smallest saturation margin is now 86 mV (M1 at fs, 1.62 V, 125 C), with 89 mV for Mf there and 104 mV for M2 at sf, 1.62 V, 125 C. The bandwidth is at least 628 MHz (ss_hot) on the schematic, 548 MHz with 10 fF more on each output.
