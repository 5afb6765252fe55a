Clocked comparator macro
========================

The macro is a clocked comparator for the analog front end of a microcontroller, on SKY130 with 1.8 V devices only. A track-and-hold samples the differential input on the rising clock edge, an active shunt feedback preamplifier amplifies it, a StrongARM latch decides, and an SR latch holds the decision on q and qb until the next one. It resolves 2 mV right after a full-scale input of the opposite sign at 200 MS/s over the whole supply and temperature range. A 6-bit current DAC trims the offset once in production. The search for the trim code runs in trim_sar, a small synthesised block clocked with the comparator, and the code it finds is read out for fuse programming.

The preamplifier, the latch and the trim DAC are drawn. The track-and-hold, the SR latch, the clock generator and the bias stay schematic, so the macro is not yet a complete hard layout. Every figure in this document names the run that made it. Unless a figure says otherwise, it comes from the CI run (`bash .ci/run` in a clean clone with an empty HOME) on commit fb7612a, in which preamp, latch and trim_dac were simulated from their extracted layouts and the other blocks from their schematics, and every configuration ended SIGNOFF PASS.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Port
     - Direction
     - Description
   * - vinp, vinn
     - input
     - Differential input, 0.5 V common mode, ±400 mV differential. Held on the rising clk edge and free to move 100 ps after it.
   * - vcm_p, vcm_n
     - input
     - 0.5 V reference, sampled in place of vinp and vinn while trim_en is high. Both pins are tied to the same reference.
   * - clk
     - input
     - Sample clock, 200 MHz (250 MHz at the typical corner), 50 % duty.
   * - ibias
     - input
     - 10 µA bias current into the macro, constant over temperature.
   * - trim5 to trim0
     - input
     - Trim code, offset binary. Code 32 is untrimmed, and the trip point rises with the code.
   * - trim_en
     - input
     - Selects vcm_p and vcm_n and lowers the trip point by half a step, for the trim search.
   * - q, qb
     - output
     - q is high when vinp - vinn exceeds the trip point. Held until the next decision, 20 fF load each.
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V.

trim_sar adds its own ports.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - The comparator's clock.
   * - rst_n
     - input
     - Asynchronous reset, active low. Sets code to 32 and clears trim_en and done.
   * - start
     - input
     - Starts a search when high at a rising clk edge.
   * - q
     - input
     - The comparator's q.
   * - code[5:0]
     - output
     - Trim code, to trim5 to trim0 during the search and held after it.
   * - trim_en
     - output
     - High during the search, to the macro's trim_en.
   * - done
     - output
     - High from the end of the search until reset.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - Supply
     - 1.62 to 1.98 V
     -
   * - Temperature
     - -40 to 125 C
     -
   * - Input common mode
     - 0.5 V
     -
   * - Differential input
     - ±400 mV
     -
   * - Source resistance
     - 250 Ω each input
     - as simulated
   * - Output load
     - 20 fF each of q and qb
     - as simulated
   * - Bias current
     - 10 µA into ibias
     -

The decision is valid 50 ns after a 100 ns supply ramp from 0 V during which the 10 µA already flows into ibias, the case that the startup testbench runs. It is not valid 50 ns after a faster ramp, or when ibias rises with the supply, because the bias current must first charge the gates on ibias before the reference's start-up device can turn the reference on. Decisions 50 ns after a 10 ns ramp fail (scratch runs of the extracted chain at the five corners, not in CI). The bias reference starts by itself from a zero-current state with the clock stopped.

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Event at 200 MS/s
     - Time
     - Note
   * - clk falls
     - 0
     - Track begins and the latch resets. The input may change here.
   * - clk rises
     - 2.5 ns
     - The sampling instant.
   * - latch clock rises
     - 2.5 ns + t_d
     - t_d is 0.41 ns at tt and 0.64 ns at ss_hot (a run of clock_gen loaded by track_hold and latch, outside CI).
   * - q valid
     - 2.5 ns + clock-to-q
     - 1.05 ns at tt and 1.50 ns at ss_cold for 2 mV after a full-scale input of the other sign, 1.62 ns at ss_cold for 1 mV (model testbench).
   * - next sampling edge
     - 7.5 ns
     - q is settled before it.

The clock-to-q delay grows with the logarithm of the overdrive's inverse, and the figure below compares the whole transistor chain at tt with the model at the same corner, each overdrive following a full-scale input of the other sign.

.. image:: plots/delay_overdrive.png

Electrical characteristics
--------------------------

Every row of the specification and every row of the project's own, with its worst figure over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) or over 12 fixed-seed mismatch samples. Core means the whole chain with preamp, latch and trim_dac extracted and the other blocks schematic. The noise is an estimate from three .noise runs, because ngspice has no periodic noise analysis. The rows measured on a block alone come from the analog configurations of the drawn blocks in the same run, and preamp_saturation from the preamp_margins configuration, which reads device parameters by instance name and so simulates the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 18 16

   * - Row
     - Limit
     - Worst
     - Where
     - From
   * - decisions_typical
     - 0 errors
     - 0
     - tt
     - core
   * - decisions
     - 0 errors
     - 0
     - every corner
     - core
   * - output_settled
     - at least 0 ps
     - 3395 ps
     - ss_hot
     - core
   * - power
     - at most 1.5 mW
     - 1.001 mW
     - tt
     - core
   * - decisions_250 (stretch)
     - 0 errors
     - 0
     - tt
     - core
   * - trim_range_up
     - at least 20 mV
     - 25.1 mV
     - ff_cold
     - core
   * - trim_range_down
     - at least 20 mV
     - 25.9 mV
     - ff_cold
     - core
   * - offset_trimmed
     - at most 1 mV
     - 0.64 mV
     - tt, sample 7 of 12
     - core
   * - offset_trimmed_held
     - at most 3 mV
     - 1.11 mV
     - tt, sample 3 of 12
     - core
   * - offset_untrimmed_sigma (stretch)
     - at most 5 mV
     - 1.90 mV
     - tt, 12 samples
     - core
   * - preamp_gain
     - at least 9 dB
     - 10.21 dB
     - ss_cold
     - core
   * - preamp_bandwidth
     - at least 400 MHz
     - 467 MHz
     - ss_hot
     - core
   * - preamp_peaking
     - at most 1 dB
     - 0.0004 dB
     - ff_hot
     - core
   * - preamp_phase_margin
     - at least 45 deg
     - 82.6 deg
     - ss_hot, over codes 0, 32 and 63
     - core
   * - noise (estimate)
     - at most 0.6 mV rms
     - 0.433 mV
     - ss_cold and ss_hot, 125 C
     - core, .noise
   * - startup
     - 0 errors
     - 0
     - every corner
     - core
   * - model_delay
     - at most 15 %
     - 10.6 %
     - ss_cold, -5 mV
     - model against the core
   * - logic_bench
     - 0 failures
     - 0 (one listed miss)
     - RTL
     - RTL and model
   * - logic_reset
     - 0 outputs
     - 0
     - RTL
     - RTL
   * - logic_route
     - 0 violations
     - 0
     - routed
     - routed netlist
   * - logic_setup_slack
     - at least 0 ns
     - 0.132 ns
     - slow
     - routed netlist
   * - logic_hold_slack
     - at least 0 ns
     - 0.091 ns
     - fast
     - routed netlist
   * - decisions_code0 (own)
     - 0 errors
     - 0
     - every corner
     - core
   * - decisions_code63 (own)
     - 0 errors
     - 0
     - every corner
     - core
   * - startup_forced (own)
     - 0 errors
     - 0
     - every corner
     - core
   * - startup_forced_time (own)
     - at most 100 ns
     - 39.7 ns
     - ss_cold
     - core
   * - preamp_gain_mismatch (own)
     - at least 9 dB
     - 9.54 dB
     - ss_cold, sample 11 of 12
     - core
   * - trim_carry_step (own)
     - at least 0 mV
     - 0.80 mV
     - ff_hot
     - core
   * - preamp_block_gain (own, preamp alone)
     - at least 9 dB
     - 10.72 dB
     - ss_hot
     - extracted preamp
   * - latch_delay (own, latch alone)
     - at most 1.0 ns
     - 0.837 ns
     - ss_cold
     - extracted latch
   * - dac_step_error (own, trim_dac alone)
     - at most 0.5 LSB
     - 0.044 LSB
     - ff_cold
     - extracted trim_dac
   * - latch_offset_sigma (own, latch alone)
     - at most 8.5 mV
     - 5.89 mV
     - tt, 40 samples
     - extracted latch
   * - preamp_saturation (own)
     - at least 50 mV
     - 120.6 mV
     - ss_hot
     - schematic, by instance name

The power at tt, 1.001 mW, is 5.0 pJ a decision at 200 MS/s. Every crossing of the supply, temperature and process ranges that `make crossings` runs is recorded in the project's crossings document, and the untrimmed sigma over 100 seeds with it. The listed miss of logic_bench is a noisy trim case that leaves 0.947 mV, within the 1 mV limit after trim and over the testbench's own bound of half a step plus one noise sigma.

Trim
----

The trim DAC sinks (2 × code - 63) unit currents differentially from the preamplifier outputs, and the trip point moves by one step a code. A half unit is steered to the other side while trim_en is high, so the search sees the trip point half a step lower and rounds the code rather than truncating it. The binary-weighted units sit behind cascodes and only the switches reach the outputs, and each bit has an idle copy of its switched node, so the output capacitance is the same at every code.

.. image:: plots/trip_code.png

The trim is found on the tester:

1. Tie vcm_p and vcm_n to the 0.5 V reference and run clk at 200 MHz.
2. Assert rst_n low for at least one clock cycle, then release it.
3. Hold start high for one rising clk edge. trim_sar raises trim_en and sets code to 32.
4. For each bit from the MSB, trim_sar sets the bit, waits two cycles for the DAC and preamplifier to settle, takes 16 decisions and keeps the bit when at least 9 of them are high.
5. 108 cycles after start, trim_sar lowers trim_en, raises done and holds code until reset.
6. Read code[5:0] and program it into the fuses, which then drive trim5 to trim0.

Over the 12 mismatch samples of the transistor trim testbench at tt, the search left 0.02 to 0.64 mV, and the code held over 1.62 to 1.98 V and -40 to 125 C left at most 1.11 mV. The step is 0.811 mV at ff_cold and 1.389 mV at ss_cold, and the trip point rises by 0.80 to 1.36 mV at the MSB carry (model bench). On the model with the tt figures of the earlier core (step 1.081 mV), over 1,000 untrimmed offsets drawn with a sigma of 5.86 mV, the search left a sigma of 0.345 mV and at most 0.81 mV, every sample within 1 mV (`make trim-statistics` on commit 9fa1bb7). It was not rerun on the present core. The model trims in equal steps, so this figure leaves out the carry error and the drift of the step.

trim_sar closes timing at a 4 ns clock through the kit's OpenROAD flow, so one netlist serves 200 and 250 MS/s, with q budgeted to arrive 2.0 ns after the clock edge. The search itself sits at the trip point, where the comparator resolves slowest, so it is run at 200 MHz. The extra nanosecond then lets q arrive up to about 3.1 ns after the edge, beyond the longest clock-to-q of the model (T_META_NS, 1.83 ns at ss_cold).

Behavioural model
-----------------

comparator_model (``rtl/comparator_model.sv``) is a real-number SystemVerilog model with the macro's ports, the analog pins carried as ``real``. At each rising clk edge it forms

.. math::

   v = v_{in} - 10^{-3}\left(\mathrm{TRIP32\_MV} + (\mathrm{code} - 32)\,\mathrm{STEP\_MV} - \tfrac{1}{2}\,\mathrm{STEP\_MV}\cdot\mathrm{trim\_en}\right) + n

where v_in is vinp - vinn, or vcm_p - vcm_n while trim_en is high, and n is a Gaussian draw of NOISE_MV rms from the seed SEED. The preamplifier limits it to

.. math::

   v_{latch} = \mathrm{PREAMP\_LIMIT} \tanh\left(\frac{\mathrm{PREAMP\_GAIN}\; v}{\mathrm{PREAMP\_LIMIT}}\right)

and q takes the sign of v_latch after

.. math::

   t = \min\left(\mathrm{T0\_NS} + \mathrm{TAU\_NS}\,\ln\frac{\mathrm{SWING\_MV}}{|v_{latch}|},\ \mathrm{T\_META\_NS}\right)

with qb its complement. q and qb are unknown before the first decision, and become unknown at an edge where the supply is below 1.5 V, ibias is below 5 µA, or a trim input is unknown.

The model bench measures every parameter at its corner on the extracted core: the trip points by bisection of the whole chain at codes 32, 31, 0 and 63, the transfer from operating points of the loaded preamplifier at code 32, the noise from the three .noise estimates, and t0 and τ from the clock-to-q of clock_gen, latch and sr_latch with the 20 fF loads, driven through the preamplifier's output impedance. T_META_NS is the fitted delay at the latch's own input-referred noise, below which noise decides, and at most the clock's high time. The defaults are the tt figures of the core before its preamplifier window, DAC and latch were changed (model bench on commit 9fa1bb7), so a user sets the parameters of the corner needed from the table below.

The model bench's figures on the CI run:

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - TRIP32_MV
     - +1.17
     - +1.27
     - +1.45
     - +0.89
     - +1.08
   * - STEP_MV
     - 1.051
     - 1.389
     - 1.325
     - 0.811
     - 0.840
   * - NOISE_MV
     - 0.340
     - 0.318
     - 0.433
     - 0.277
     - 0.378
   * - PREAMP_GAIN
     - 3.51
     - 3.25
     - 3.45
     - 3.67
     - 3.61
   * - PREAMP_LIMIT_MV
     - 508
     - 377
     - 577
     - 443
     - 699
   * - T0_NS
     - 0.878
     - 1.126
     - 1.296
     - 0.640
     - 0.752
   * - TAU_NS
     - 0.0355
     - 0.0967
     - 0.0494
     - 0.0247
     - 0.0272
   * - SWING_MV
     - 300
     - 300
     - 300
     - 300
     - 300
   * - T_META_NS
     - 1.107
     - 1.829
     - 1.592
     - 0.803
     - 0.916
   * - Largest delay error against the chain
     - 5.20 %
     - 10.62 %
     - 5.34 %
     - 4.41 %
     - 4.54 %


A user instantiates the model in place of the macro and overrides the parameters of the corner needed:

.. code-block:: systemverilog

   comparator_model #(
       .TRIP32_MV(1.27), .STEP_MV(1.389), .NOISE_MV(0.318),
       .PREAMP_GAIN(3.25), .PREAMP_LIMIT_MV(377.0),
       .T0_NS(1.126), .TAU_NS(0.0967), .T_META_NS(1.829),
       .SEED(11)
   ) comparator (
       .vinp(vinp), .vinn(vinn), .vcm_p(vcm), .vcm_n(vcm),
       .clk(clk), .ibias(10e-6), .trim(code), .trim_en(trim_en),
       .q(q), .qb(qb), .vdd(1.62), .vss(0.0)
   );

The model compiles in Icarus Verilog with ``-g2012``. It leaves out the difference between the rising and falling clock-to-q (about 75 ps at tt), the memory of the previous decision, the error of the DAC's carry, the drift of the step with temperature, the kickback of the latch, and every dependence on the supply other than its lower limit.

Layout
------

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 56

   * - Block
     - Area
     - Wiring
     - Matching
   * - preamp
     - 2751 µm²
     - 483 fF
     - Input pair common-centroid (ABBA) with shorted dummies at both ends, Mf, loads, sinks and RS interdigitated with dummies about the pair's axis
   * - latch
     - 243 µm²
     - 52 fF
     - Input pair common-centroid (ABBA) with shorted dummies at both ends
   * - trim_dac
     - 3322 µm²
     - 361 fF
     - Binary unit sinks about a common centre inside a ring of dummies, a cascode, switch pair and idle copy for each bit below the array

Each is drawn by one Magic script from the kit's device generators, passes DRC in the kit's KLayout deck and in Magic, matches its schematic in LVS, and is simulated from its capacitance-only extraction.

.. image:: plots/preamp_layout.png

.. image:: plots/latch_layout.png

.. image:: plots/trim_dac_layout.png

The preamplifier's differential gain at codes 0, 32 and 63, loaded by the latch and the DAC at tt:

.. image:: plots/preamp_response.png
