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

The run on the drawn core met every row at every crossing but one. At fs and 125 C the preamplifier bandwidth is 364 MHz, under the 400 MHz limit. There the fast PMOS lowers the input pair's common source while the slow NMOS diode that sets the summing nodes raises them, and M1 sits about 65 mV inside triode at every code. The decisions at 200 MS/s are still correct there, with codes 0 and 63 included, and the gain is 10.5 dB. The 250 MS/s sequence, a stretch row of the typical corner, makes 2 errors at this crossing. The feedback devices Mf sit 20 mV and 28 mV inside triode at codes 0 and 63 at ff, 1.62 V, 125 C with low passives and at sf, 125 C, where every row holds. Both cases are in the pending list. A summing-node bias that follows the input pair's source, rather than an NMOS threshold, would widen the window for M1 and Mf together, and it is not built yet.

.. include:: crossings_results.rst

`make offset-statistics` runs the trip-point bisection of the whole chain at code 32 (the trip_code testbench) at tt over 100 fixed mismatch seeds, from which signoff forms the standard deviation of the untrimmed offset.

.. include:: offset_statistics_results.rst
