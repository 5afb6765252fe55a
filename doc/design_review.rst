Design review findings
======================

The architecture was reviewed before design work by reviewers who had only the specification and the plan. The table keeps each finding, the fix now in the design (or the reason for none), the run or row that covers it, and its status after the first transistor-level cut. A second reading of the plan gave the cases S1 to S3. The figures in the status column come from the CI run on the schematic that the README names, unless a scratch run is stated.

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
     - Row offset_trimmed (trim testbench).
     - Met. offset_after_mv at most 0.84 mV over 12 samples. The half unit is two unit fingers in series with an idle copy on the other output, and trim_en moves the trip point by 0.48 to 0.51 of a step (scratch runs). The logic testbench case with the offset at 0.95 of a step is not built yet (pending with the logic testbench).
   * - R2
     - high
     - Every corner, code 32. Mf carries the M1, M2 and DAC currents, so gm1/gmf falls to 6 to 9.3 dB.
     - A sink at each summing node takes 35 µA, 5 µA below the 40 µA load alone, so Mf carries about the M1 current plus that side's DAC current and never starves. Each Mf has a res_high_po in its source, so the gain is about gm1 (1/gmf + RS).
     - Row preamp_gain at every corner, vds_margin_mv of preamp_ac.
     - Met. Gain 9.22 dB (ss_cold) to 12.03 dB.
   * - R3
     - high
     - ss_hot, -400 mV then +2 mV. With M1's gate in the hold capacitance the time constant reaches 0.46 ns and the +2 mV sample can be held near -0.3 mV.
     - 9 µm nfet_01v8_lvt switches and a 76 fF MIM beside the 130 fF gate of M1. Scratch runs gave a time constant of 0.114 ns at tt and 0.157 ns at ss_hot.
     - Rows decisions at every corner, hold_error_mv of decide.
     - Met. hold_error_mv 0.048 mV at tt, 0.073 mV at ss_hot (code 32).
   * - R4
     - high
     - Every corner. With 25 fF on the output and 50 to 80 fF on the summing node, damping is about 0.34, phase margin about 37 degrees and peaking about 3.9 dB.
     - No output capacitor. The DAC and latch load each output more heavily than the plan assumed, and the loop shows 89 to 98 degrees of margin without one. An 8 fF MIM cost 40 % of the bandwidth.
     - Rows preamp_phase_margin, preamp_peaking, preamp_bandwidth, noise.
     - Met. Phase margin 89.3 to 97.2 degrees, no peaking, bandwidth 498 MHz (ss_hot) and above. The preamp noise part is 0.41 mV at tt and 125 C, over its 0.22 mV budget, because the noise bandwidth is wider without the capacitor. The total, 0.54 mV at worst, meets the limit.
   * - R5
     - high
     - A sample trimmed at 27 C and held at 125 C. With I_u constant and gm1 falling, the correction grows 28 %.
     - The input pair is biased from a constant-gm reference (beta multiplier with a res_high_po, made of M1 fingers at M1's current density, cascoded so that both devices see the same drain-source voltage), and I_u comes from ibias less one tail finger, which offsets the trim lost through M2 when hot. The reference has a start-up path.
     - Row offset_trimmed_held, step_mv of trim_range at every corner, rows startup and startup_forced.
     - Met. offset_held_mv at most 1.46 mV over 12 samples. The step moves +2.2 % from -40 to 125 C at tt and -0.7 % at ff (trim_range with --at temp=-40,125).
   * - R6
     - high
     - model_delay at every corner. t0 and τ from the latch alone leave out t_d and t_sr.
     - The model is to be fitted on clock_gen, latch and sr_latch together with the 20 fF loads, with a .dc transfer of the preamp.
     - Row model_delay.
     - Not built yet (pending).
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
     - Rows logic_bench and model_delay, trip32_mv and step_mv of trim_range.
     - Convention held in the transistor chain (trip point rises with the code at every corner). Model and logic testbench not built yet.
   * - R9
     - medium
     - The planted MSB fault (16 units for 32) moves only the down range.
     - The fault entry is to name spec:trim_range_down.
     - The fault entry.
     - Not built yet (pending).
   * - R10
     - medium
     - offset_untrimmed_sigma. A sigma of magnitudes reads about 0.6 of the true sigma.
     - offset_before_mv is printed with its sign.
     - Row offset_untrimmed_sigma.
     - Built. Sigma 4.33 mV over 12 samples (stretch row, met).
   * - R11
     - medium
     - -400 mV then +2 mV. M2 nearly cuts off, the output slews, and the undershoot arrives about 3.5 ns after the step.
     - The first cut did not recover in time (residue -1 mV at tt). The gain was brought to about 11 dB with more gm1, a smaller RS and a wider Mf, which raised the bandwidth to 870 MHz at tt. The loop is overdamped, so no undershoot appears.
     - Rows decisions at every corner, residue_mv of decide.
     - Met. residue_mv 5.4 mV at tt and 5.6 mV at ss_hot at code 32. At ss_hot and codes 0 and 63 it is -0.4 mV and the decisions are still correct.
   * - R12
     - medium
     - CI time. 4,900 cycles of the chain at 1 to 2 s each do not fit 30 minutes on 8 cores.
     - Trip points by bisection in the ngspice control language, two cycles a step, bracketed to ±64 mV. A chain cycle costs about 0.6 s at tt, and the whole CI run took 6 min 17 s on 8 cores.
     - The CI log, the README.
     - See the README for the measured cost.
   * - S1
     - high
     - A part trimmed to code 0 or 63. With a sink of the M2 current less a few µA, one side's Mf starves at full scale and the output collapses.
     - The sink is 5 µA below the load current alone, and the DAC current flows in Mf.
     - Rows decisions_code0 and decisions_code63 (decide at codes 0 and 63, every corner).
     - Met at all five corners. The first run failed at ff_hot and code 63 through latch kickback, which is now fixed in the latch.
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
     - Met. 13.6 to 34.4 ns.
