Design review findings
======================

The architecture was reviewed before design work by reviewers who had only the specification and the plan. The first table keeps each finding, the fix now in the design (or the reason for none), the run or row that covers it, and its status. A second reading of the plan gave the cases S1 to S3. The first transistor-level cut was then reviewed in turn, which gave R13 to R18 in the second table. The figures in the status columns come from the CI run that the README names, with preamp, latch and trim_dac simulated from their extracted layouts and the other blocks from their schematics, unless a scratch run is stated.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 17 20

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
     - Status
   * - R1
     - high
     - tt, 12 mismatch samples. A search that keeps the last code still reading positive leaves a residual in (0, 1 step], and with 0.4 mV of noise the worst sample exceeds 1 mV in about 30 % of seeds.
     - trim_dac has a half-unit source steered to outp while trim_en is high and to outn otherwise, so the search sees the trip point half a step lower and rounds.
     - Row offset_trimmed (trim testbench), row logic_bench (cases at ±0.95 of a step).
     - Met. offset_after_mv at most 0.68 mV over 12 samples. The half unit is two unit fingers in series with an idle copy on the other output. The logic testbench ends offsets of ±0.95 of a step at codes 31 and 33, applied both as an input offset and as the model's trip point.
   * - R2
     - high
     - Every corner, code 32. Mf carries the M1, M2 and DAC currents, so gm1/gmf falls to 6 to 9.3 dB.
     - A sink at each summing node takes 30 µA, 10 µA below the 40 µA load alone, so Mf carries about the M1 current plus that side's DAC current and never starves. Each Mf has a res_high_po in its source, so the gain is about gm1 (1/gmf + RS).
     - Row preamp_gain at every corner, row preamp_saturation at every corner (preamp_margins configuration, on the schematic).
     - Gain met, 10.59 dB (ss_cold) to 13.87 dB (ff_hot). Saturation not met: on the schematic both Mf sit 44 mV inside triode at ff_hot at codes 0 and 63 (R19). The margins were read outside CI until row preamp_saturation put them in CI.
   * - R3
     - high
     - ss_hot, -400 mV then +2 mV. With M1's gate in the hold capacitance the time constant reaches 0.46 ns and the +2 mV sample can be held near -0.3 mV.
     - 9 µm nfet_01v8_lvt switches and a 76 fF MIM beside the 130 fF gate of M1. Scratch runs gave a time constant of 0.114 ns at tt and 0.157 ns at ss_hot.
     - Rows decisions at every corner, hold_error_mv of decide.
     - Met. hold_error_mv 0.12 mV at tt and 0.08 mV at ss_hot at code 32.
   * - R4
     - high
     - Every corner. With 25 fF on the output and 50 to 80 fF on the summing node, damping is about 0.34, phase margin about 37 degrees and peaking about 3.9 dB.
     - A 3 µm by 3 µm cap_mim_m3_1 (about 20 fF) on each output. The first cut carried none, because the DAC and latch loaded the outputs heavily. Once the DAC moved to the summing nodes (R16) the outputs carried only the latch, and the capacitor brings the bandwidth back from about 900 MHz to about 550 MHz at ss_hot for the sake of noise.
     - Rows preamp_phase_margin, preamp_peaking, preamp_bandwidth, noise.
     - Met. Phase margin 79.0 degrees and above, no peaking, bandwidth 549 MHz (ss_hot) and above, noise 0.43 mV at worst (R18).
   * - R5
     - high
     - A sample trimmed at 27 C and held at 125 C. With I_u constant and gm1 falling, the correction grows 28 %.
     - The input pair is biased from a constant-gm reference (beta multiplier with a res_high_po, MA a replica of one M1 at M1's current density, cascoded so that both reference devices see the same drain-source voltage), and I_u is a fixed share of ibias. The DAC feeds the summing nodes, so no share of the trim is lost through M2. The reference has a start-up path.
     - Row offset_trimmed_held, step_mv of trim_range at every corner, rows startup and startup_forced.
     - Met. offset_held_mv at most 1.66 mV over 12 samples. The step moves +3.7 % from -40 to 125 C at tt (trim_range with --at temp=-40,125, scratch run).
   * - R6
     - high
     - model_delay at every corner. t0 and τ from the latch alone leave out t_d and t_sr.
     - The model bench fits t0 and τ on clock_gen, latch and sr_latch together with the 20 fF loads, the latch driven through the preamplifier's output resistance and capacitance, and takes the preamplifier's transfer from operating points at ±1 to ±400 mV.
     - Row model_delay.
     - Met. The largest delay error is 7.15 % (ss_cold, +20 mV) and 4.87 to 6.78 % at the other corners. Most of it is q rising about 75 ps later than q falling at tt, which the model's single t0 splits.
   * - R7
     - medium
     - The trim testbench. With one vcm pin, noise on it is common mode and the majority is never exercised.
     - vcm_p and vcm_n are separate pins, each driven by its own seeded source during the search.
     - Row offset_trimmed, split_votes of the trim testbench.
     - Met. split_votes is 1 or 2 in every sample.
   * - R8
     - medium
     - The logic testbench. A model that subtracts the trim with the opposite sign ends a +1 mV offset at code 63.
     - One convention: q is high when vinp - vinn exceeds the trip point, and the trip point rises with the code. trim_range prints the signed trip points.
     - Rows logic_bench and model_delay, trip32_mv and step_mv of trim_range and of the model bench. The 12 signed samples of the transistor trim testbench (tests/cases) in the logic testbench.
     - Met. The trip point rises with the code at every corner in the chain and in the model. The model ends each recorded sample within one code of the transistor's code, on it in 8 of 12 with noise off.
   * - R9
     - medium
     - The planted MSB fault (16 units for 32) moves only the down range.
     - The fault entry names spec:trim_range_down. Since trim_dac is drawn, the fault is a patch to its layout script that connects only 16 of the MSB's 32 unit fingers, and the layout is rebuilt.
     - The fault entry.
     - Met. The fault is caught (faults check of the CI run).
   * - R10
     - medium
     - offset_untrimmed_sigma. A sigma of magnitudes reads about 0.6 of the true sigma.
     - offset_before_mv is printed with its sign.
     - Row offset_untrimmed_sigma.
     - Built. Sigma 6.03 mV over 12 samples, over the 5 mV of the stretch row, which is printed as missed. make offset-statistics reads 5.86 mV over 100 samples (the crossings document).
   * - R11
     - medium
     - -400 mV then +2 mV. M2 nearly cuts off, the output slews, and the undershoot arrives about 3.5 ns after the step.
     - The first cut did not recover in time (residue -1 mV at tt). The gain was brought to about 11 dB with more gm1, a smaller RS and a wider Mf. The loop is overdamped, so no undershoot appears. The residue is now measured against the preamp output with the input at the trip point (R16).
     - Rows decisions at every corner, residue_mv of decide.
     - Met. residue_mv at least 6.56 mV at code 32 and 3.41 mV at codes 0 and 63 (ss_cold).
   * - R12
     - medium
     - CI time. 4,900 cycles of the chain at 1 to 2 s each do not fit 30 minutes on 8 cores.
     - Trip points by bisection in the ngspice control language, two cycles a step, bracketed to ±64 mV.
     - The CI log, the README.
     - See the README for the measured cost of a chain cycle and the CI time.
   * - S1
     - high
     - A part trimmed to code 0 or 63. With a sink of the M2 current less a few µA, one side's Mf starves at full scale and the output collapses.
     - The sink is 10 µA below the load current alone, and the DAC current flows in Mf. The DAC feeds the summing nodes (R16).
     - Rows decisions_code0 and decisions_code63 (decide at codes 0 and 63, every corner).
     - Met at all five corners on the extracted core, residue at least 3.41 mV.
   * - S2
     - high
     - An input that moves during hold. A track-and-hold that never holds passes a testbench whose input stays still until clk falls.
     - decide swings the input to the opposite full scale 100 ps after each sampling edge and applies the next value when clk falls. The switch gate falls 78 ps after clk at ss_hot.
     - Rows decisions at every corner, hold_error_mv of decide.
     - Met.
   * - S3
     - high
     - A fast supply ramp starts the self-biased reference through coupling and hides a dead start-up path.
     - startup_forced starts from the zero-current state forced through the operating point at full supply with the clock stopped for 100 ns, and requires the tail gate to leave vdd within those 100 ns. Without its start-up device the reference started only after 459 ns, through leakage (scratch run at tt).
     - Rows startup_forced and startup_forced_time at every corner.
     - Met. 11.1 to 25.7 ns.

Review of the first cut
-----------------------

The first cut was read as netlists and testbenches and rerun at the corners, at eight crossings and with 12 mismatch samples of the preamplifier at ss_cold. Every locked row held on the schematic. The findings below stood between that schematic and a signed-off extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 17 20

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
     - Status
   * - R13
     - high
     - LVS of the drawn preamp. 0 V sources joined each output to its Mf gate (the loop testbench's injection points), and a third joined ibias and vsink in bias. LVS refuses ideal elements.
     - The Mf gates are ports fbp and fbn, joined to the outputs in the top cell, and preamp_loop injects between output and port in the testbench. bias has one ibias port, which the sink gates share. No cell holds a source.
     - LVS of preamp. The Mf fault, now a slip in the top cell's wiring of fbp and fbn.
     - Met. preamp, latch and trim_dac match their schematics. The Mf fault fails decisions_typical (4 errors at tt in a scratch run) and is caught.
   * - R14
     - high
     - preamp_ac on the extracted preamp. The testbench read M1 and Mf through device names, which extraction renumbers, and noise pinned latch nets by name.
     - preamp_ac prints no device parameter. The saturation margins of M1, M2 and Mf moved to preamp_margins, which runs on the schematic through make margins and make crossings, outside CI. The latch nets that noise pins (out_s, out_r) are labelled in its layout.
     - preamp_ac and noise at every corner on the extracted blocks.
     - Met.
   * - R15
     - high
     - preamp_gain at ss_cold over 12 mismatch samples. The reference pair (7 and 14 µm²) and its W = L = 2 µm mirrors moved the tail current by about 12 % sigma, and the gain ranged from 7.65 to 10.20 dB.
     - The reference runs at ten times its former current. MA is a replica of one M1 (W = 200 µm), MB is twice MA, the NMOS mirrors are W = 20 µm and L = 2 µm, and one reference copy feeds ten tail-diode fingers.
     - Project row preamp_gain_mismatch (preamp_ac at ss_cold, 12 samples).
     - Met. 10.23 dB at worst, sigma 0.23 dB.
   * - R16
     - medium
     - ss_hot, code 0, -2 mV after +400 mV. Mf kept 5 µA when M1 and the DAC current were on the other side, and residue_mv, measured against 0 V, flagged the wrong decision as the weak one.
     - The sink is 10 µA below the load. The residue is measured against the preamp output with the input held at the trip point, at the same code. Once trim_dac was drawn, its source nodes on the outputs failed every ±2 mV decision at codes 0 and 63 at ss_hot and ff_hot, so the DAC now feeds the summing nodes, the place that the plan gives for a DAC that the outputs cannot serve.
     - Rows decisions_code0 and decisions_code63, residue_mv of decide.
     - Met. residue_mv at least 3.41 mV at codes 0 and 63, 6.56 mV at code 32.
   * - R17
     - medium
     - preamp_bandwidth at ss_hot. preamp_ac loaded the preamp with the latch in reset and without the wires between blocks, and read 498 MHz where the loads of use gave 444 MHz.
     - preamp_ac, preamp_loop and noise load the preamp through one subcircuit: its own bias, trim_dac, the latch clocked with its integrating nodes at vdd, and the top cell's wire loads. The loads are narrower, the tail current is higher and the DAC left the outputs.
     - preamp_bandwidth on the extracted preamp at every corner.
     - Met. 549 MHz at ss_hot.
   * - R18
     - low
     - noise ran only code 32. At code 0 it read 0.573 mV at ss_hot. The preamp share was 0.41 mV against 0.22 mV budgeted.
     - noise runs codes 0, 32 and 63 and reports the worst. The MIM on each output narrows the noise bandwidth.
     - The noise row.
     - Met. 0.43 mV at worst (code 0, ss corners at 125 C), of which the preamp share is 0.35 mV.

Review of the drawn core
------------------------

The core with preamp, latch and trim_dac drawn and extracted was rerun one testbench at a time, at the corners, at the crossings and with mismatch samples. The findings below led to the present preamplifier, trim DAC and latch. Figures are from the CI run that the README names unless stated.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 17 20

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
     - Status
   * - R19
     - high
     - The operating window closed when hot. At ff_hot both Mf sat 44 mV inside triode at codes 0 and 63, and at fs, 1.62 V, 125 C M1 sat 59 to 68 mV inside triode, where the bandwidth fell to 364 MHz. The summing nodes sat one NMOS diode drop above vss, which tracks neither bound, and the constant-gm tail grows by about half from 27 to 125 C.
     - M1 and its replicas in the reference are L = 0.6 µm, which lifts the common source by 0.13 to 0.15 V. The summing nodes follow a replica of the input pair's common source through a divider. Mf is an nfet_01v8 of 12 by 0.25 µm in four fingers with RS of 7.5 µm. The DAC current leaves at the outputs, with 14 load copies and 24 sink fingers a side.
     - Row preamp_saturation at the five corners in CI (preamp_margins configuration, schematic). make crossings at the nine crossings.
     - Met. 120.6 mV at worst over the five corners (ss_hot), 90.6 mV at fs, 1.62 V, 125 C (M1) in the crossings run, where the bandwidth is 487 MHz and the gain over 12 mismatch samples 10.44 dB. The gain over mismatch misses at sf, 1.62 V, -40 C (8.75 dB, listed as pending).
   * - R20
     - high
     - The saturation check had left CI, so the ff_hot triode was recorded nowhere, and preamp_loop showed stability at code 32 alone while the two Mf currents differed by 33 µA at codes 0 and 63.
     - The preamp_margins configuration runs in CI on the schematic, because device parameters are read by instance name. preamp_loop reports one phase margin for each of codes 0, 32 and 63.
     - Rows preamp_saturation and preamp_phase_margin.
     - Met. The phase margin is at least 82.6 degrees (ss_hot) over the three codes.
   * - R21
     - medium
     - The extracted latch had 16.9 mV offset sigma at its input over 12 samples, about 4.4 mV at the comparator input, most of the untrimmed sigma that missed the stretch row.
     - The latch input pair is 5 by 0.3 µm (five times the area), the cross-coupled NMOS 2 by 0.25 µm, and the pair is drawn ABBA with dummies. The kickback devices stay at 4 µm because 8 µm cost 24 MHz of preamplifier bandwidth.
     - Row latch_offset_sigma (40 samples) and latch_delay at four corners with ss_cold, in the latch configuration. make offset-statistics. Row offset_trimmed_held.
     - Met. Latch sigma 5.89 mV over 40 samples, latch_delay 0.837 ns at ss_cold, untrimmed sigma 1.90 mV over 12 samples and 2.41 mV over 100 seeds (make offset-statistics), held offset 1.11 mV over 12 samples. The held offset over more samples has not been run (pending).
   * - R22
     - medium
     - The trim DAC fed the summing nodes, while the specification places it at the preamplifier output.
     - NMOS binary-weighted sinks behind cascodes, with lvt switches at the outputs. Each bit has an idle copy of its cascode drain and switch pair switched the other way, so the output capacitance does not change with the code. The loads carry the DAC current.
     - decide at codes 0, 32 and 63 at every corner, rows trim_range_up and trim_range_down, dac_step_error, trim_carry_step, offset_trimmed.
     - Met. No wrong decision, trim range at least 25.1 mV (ff_cold), offset after trim at most 0.64 mV.
   * - R23
     - medium
     - .ci/run installed only pytest, and tests/test_plots.py imports matplotlib, so CI stopped at the unit tests on a machine without it.
     - .ci/run installs pytest, matplotlib and klayout. A unit test collects the third-party modules that the project's Python files import and fails when .ci/run does not install one.
     - Unit test test_ci_packages, .ci/run in a clean clone.
     - Met. The CI run named in the README ran on a machine whose python3 had neither pytest nor matplotlib.
   * - R24
     - low
     - The two Mf sat at opposite edges of the preamplifier layout and the loads and sinks were mirrored halves. The DAC switch comment claimed under 50 mV of drop.
     - Mf, the loads, the sinks and RS are drawn interdigitated with dummies about the input pair's axis. The switch comment gives the measured drop.
     - LVS of the preamp and trim_dac configurations, make offset-statistics.
     - Met.
   * - D1
     - low
     - The datasheet's start-up sentence held only for a 100 ns ramp with ibias flowing; 10 ns ramps fail. The model comment called an earlier core's defaults present tt figures.
     - Both texts now state what holds.
     - Row startup.
     - Corrected.
