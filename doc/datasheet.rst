Clocked comparator macro
========================

The macro is a clocked comparator for the analog front end of a microcontroller, on SKY130 with 1.8 V devices only. A track-and-hold samples the differential input on the rising clock edge, an active shunt feedback preamplifier amplifies it, a StrongARM latch decides, and an SR latch holds the decision on q and qb until the next one. It resolves 2 mV right after a full-scale input of the opposite sign at 200 MS/s over the whole supply and temperature range. A 6-bit current DAC trims the offset once in production. The search for the trim code runs in trim_sar, a small synthesised block clocked with the comparator, and the code it finds is read out for fuse programming.

The preamplifier, the latch and the trim DAC are drawn. The track-and-hold, the SR latch, the clock generator and the bias stay schematic, so the macro is not yet a complete hard layout. Every figure in this document names the run that made it. {CI_RUN}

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

The decision is valid once the supply has been at its final value for 50 ns. The bias reference starts by itself from a zero-current state with the clock stopped.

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
     - t_d is about 0.4 ns at tt and at most 0.8 ns at ss_hot.
   * - q valid
     - 2.5 ns + clock-to-q
     - {CLOCK_TO_Q}
   * - next sampling edge
     - 7.5 ns
     - q is settled before it.

The clock-to-q delay grows with the logarithm of the overdrive's inverse, and the figure below compares the whole transistor chain at tt with the model at the same corner, each overdrive following a full-scale input of the other sign.

.. image:: plots/delay_overdrive.png

Electrical characteristics
--------------------------

{CHARACTERISTICS}

Trim
----

The trim DAC feeds the preamplifier's summing nodes with (2 × code - 63) unit currents, and the trip point moves by one step a code. A half unit is steered to the other side while trim_en is high, so the search sees the trip point half a step lower and rounds the code rather than truncating it. The specification places the DAC at the preamplifier output. At DC the summing node and the output are the same place, and the drawn DAC on the outputs failed every ±2 mV decision at codes 0 and 63 at ss_hot and ff_hot, so it feeds the summing nodes.

.. image:: plots/trip_code.png

The trim is found on the tester:

1. Tie vcm_p and vcm_n to the 0.5 V reference and run clk at 200 MHz.
2. Assert rst_n low for at least one clock cycle, then release it.
3. Hold start high for one rising clk edge. trim_sar raises trim_en and sets code to 32.
4. For each bit from the MSB, trim_sar sets the bit, waits two cycles for the DAC and preamplifier to settle, takes 16 decisions and keeps the bit when at least 9 of them are high.
5. 108 cycles after start, trim_sar lowers trim_en, raises done and holds code until reset.
6. Read code[5:0] and program it into the fuses, which then drive trim5 to trim0.

{TRIM_FIGURES}

trim_sar closes timing at a 4 ns clock through the kit's OpenROAD flow, so one netlist serves 200 and 250 MS/s, with q budgeted to arrive 2.0 ns after the clock edge. The search itself sits at the trip point, where the comparator resolves slowest, so it is run at 200 MHz. The extra nanosecond then lets q arrive up to about 3.1 ns after the edge, beyond the longest clock-to-q of the model (T_META_NS, 2.5 ns at ss_cold).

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

The model bench measures every parameter at its corner on the extracted core: the trip points by bisection of the whole chain at codes 32, 31, 0 and 63, the transfer from operating points of the loaded preamplifier at code 32, the noise from the three .noise estimates, and t0 and τ from the clock-to-q of clock_gen, latch and sr_latch with the 20 fF loads, driven through the preamplifier's output impedance. T_META_NS is the fitted delay at the latch's own input-referred noise, below which noise decides, and at most the clock's high time. The defaults are the tt figures.

{MODEL_TABLE}

A user instantiates the model in place of the macro and overrides the parameters of the corner needed:

.. code-block:: systemverilog

   comparator_model #(
       .TRIP32_MV(0.80), .STEP_MV(1.309), .NOISE_MV(0.359),
       .PREAMP_GAIN(3.39), .PREAMP_LIMIT_MV(382.0),
       .T0_NS(1.331), .TAU_NS(0.179), .T_META_NS(2.5),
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
     - 1422 µm²
     - 307 fF
     - Input pair common-centroid (ABBA) with shorted dummies at both ends
   * - latch
     - 157 µm²
     - 43 fF
     - Input pair common-centroid with shorted dummies at both ends
   * - trim_dac
     - 2037 µm²
     - 494 fF
     - Binary sources about a common centre inside a ring of dummies

Each is drawn by one Magic script from the kit's device generators, passes DRC in the kit's KLayout deck and in Magic, matches its schematic in LVS, and is simulated from its capacitance-only extraction.

.. image:: plots/preamp_layout.png

.. image:: plots/latch_layout.png

.. image:: plots/trim_dac_layout.png

The preamplifier's differential gain at codes 0, 32 and 63, loaded by the latch and the DAC at tt:

.. image:: plots/preamp_response.png
