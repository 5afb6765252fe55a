Crossings and offset statistics
===============================

The five corners of the sign-off configuration pair slow devices with low supply and fast devices with high supply. The specification's ranges also allow the crossings below, which CI does not run. `make crossings` runs each block's shortest testbench once at every crossing: preamp_ac and preamp_loop for the preamplifier, decide for the chain (track_hold, latch, sr_latch and clock_gen), trim_range for trim_dac, startup_forced for the bias, and noise. It also runs preamp_margins, which reads the saturation margins of the preamplifier's devices and the DAC's cascodes and units by instance name and so runs on the schematic. The crossings are defined in the sweeps configuration, which includes the sign-off configuration and adds them as corners.

===================== ======= ====== ============ =========
Crossing              Process Supply Temperature  Passives
===================== ======= ====== ============ =========
ss_cold_high_vdd      ss      1.98 V -40 C        high
ff_hot_low_vdd        ff      1.62 V 125 C        low
ff_cold_low_vdd       ff      1.62 V -40 C        low
ss_hot_low_passives   ss      1.62 V 125 C        low
ff_cold_high_passives ff      1.98 V -40 C        high
sf_hot, sf_cold       sf      1.62 V 125 C, -40 C typical
fs_hot, fs_cold       fs      1.62 V 125 C, -40 C typical
===================== ======= ====== ============ =========

Each row of the table below is the worst figure of one testbench row at one crossing, with its status as signoff states it. A row that fails here is either mended and kept as a row of the sign-off configuration, or listed in the pending list with its figure.

The run on the present core (the design files of commit fb7612a; the results header names the later commit on which it was written) met every row at every crossing but one, and saturation held by at least 90.6 mV (M1 at fs, 1.62 V, 125 C), where the bandwidth is 487 MHz and the gain over 12 mismatch samples 10.44 dB. At sf, 1.62 V, -40 C the gain over 12 mismatch samples of the preamplifier and its bias falls to 8.75 dB against the 9 dB of row preamp_gain_mismatch, with a nominal gain of 9.33 dB. There the fast NMOS raises gmf and the slow PMOS lowers gm1, and RS, shortened to 7.5 µm for the extracted bandwidth, carries less of the gain. The case is in the pending list. The lowest bandwidth is 437 MHz at ff, 1.98 V, -40 C with high passives, over the 400 MHz limit and under the 460 MHz design target. The earlier core's misses at these crossings (364 MHz at fs, 1.62 V, 125 C, and Mf in triode at ff, 1.62 V, 125 C and at sf, 1.62 V, 125 C) are gone.

.. include:: crossings_results.rst

`make offset-statistics` runs the trip-point bisection of the whole chain at code 32 (the trip_code testbench) at tt over 100 fixed mismatch seeds, from which signoff forms the standard deviation of the untrimmed offset.

.. include:: offset_statistics_results.rst
