# Clocked comparator macro

A clocked comparator hard macro for the analog front end of a microcontroller, on SKY130 with 1.8 V devices only. It samples a differential input of up to ±400 mV about 0.5 V, amplifies it in an active shunt feedback preamplifier, decides in a StrongARM latch and holds the decision in an SR latch until the next one. It resolves 2 mV right after a full-scale input of the opposite sign at 200 MS/s, over a 1.62 to 1.98 V supply and -40 to 125 C. A 6-bit current DAC trims the offset once in production, and a synthesisable successive-approximation block (trim_sar) finds the code for fuse programming. The preamplifier, the latch and the trim DAC are drawn in Magic and signed off on their extracted netlists.

```
                                     trim[5:0]
                                         |
 vinp ----+                          trim_dac
 vinn ----+   +------------+   +---------+--------+   +-----------+   +----------+
 vcm_p ---+---| track_hold |---| preamp  xp, xn   |---| latch     |---| sr_latch |--- q, qb
 vcm_n ---+   | MIM, dummy | hp| M1 -> x -> M2 -> |op | StrongARM |sb +----------+
 trim_en -----|            | hn| Mf: out -> x     |on |           |rb
              +-----+------+   +---------+--------+   +-----+-----+
 clk ---- clock_gen: track, track_b -----+  latch_clk ------+
 ibias -- bias: vtail, vload, vcg, vdac (constant-gm reference for the input pair)
 trim_sar (logic): clk, q -> code[5:0], trim_en, done
```

The circuits are SPICE subcircuits under `cells/`, one block a file, with `cells/comparator.spice` wiring them together. preamp, latch and trim_dac also have a Magic Tcl script under `layout/`, which places the kit's generated devices and wires them (`make layout` writes the GDS into `build/layout/`). track_hold, sr_latch, clock_gen and bias stay schematic. The testbenches are plain ngspice decks under `benches/`, and the trim search is `rtl/trim_sar.sv`.

The trim DAC sinks its current from the preamplifier outputs, where the specification places it. Its binary-weighted NMOS units sit behind cascodes and only the lvt switches and the cascode drains reach the outputs, so the array keeps its headroom while the outputs swing. Each bit also has an idle copy of its switched node, so the capacitance on each output does not change with the code (`doc/notes/dac_output_capacitance.rst`). An earlier DAC of PMOS sources on the outputs failed every ±2 mV decision at codes 0 and 63 at ss_hot and ff_hot (`doc/notes/dac_on_the_outputs.rst`).

The datasheet, `doc/datasheet.rst`, gives the ports, timing, operating conditions and electrical characteristics, the trim procedure with trim_sar, and the real-number model (`rtl/comparator_model.sv`) with its parameters at each corner.

## Results

Worst figure of each row over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and, for the offset rows, over 12 fixed-seed mismatch samples at tt. preamp, latch and trim_dac are simulated from their extracted layouts (capacitance only) and track_hold, sr_latch, clock_gen and bias from their schematics, which is why signoff reports every row as met on the schematic. The figures are copied from the spec tables of `bash .ci/run` on commit fb7612a in a clean clone with an empty HOME, on a machine whose python3 had neither pytest nor matplotlib, in which every configuration ended SIGNOFF PASS. The noise figure is an estimate from three .noise runs, because ngspice has no periodic noise analysis.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| decisions_typical | 0 errors | 0 | tt | met |
| decisions | 0 errors | 0 | all corners | met |
| output_settled | at least 0 ps | 3395 ps | ss_hot | met |
| power | at most 1.5 mW | 1.001 mW | tt | met |
| decisions_250 (stretch) | 0 errors | 0 | tt | met |
| trim_range_up | at least 20 mV | 25.1 mV | ff_cold | met |
| trim_range_down | at least 20 mV | 25.9 mV | ff_cold | met |
| offset_trimmed | at most 1 mV | 0.64 mV | tt, sample 7 | met |
| offset_trimmed_held | at most 3 mV | 1.11 mV | tt, sample 3 | met |
| offset_untrimmed_sigma (stretch) | at most 5 mV | 1.90 mV | tt, 12 samples | met |
| preamp_gain | at least 9 dB | 10.21 dB | ss_cold | met |
| preamp_bandwidth | at least 400 MHz | 467 MHz | ss_hot | met |
| preamp_peaking | at most 1 dB | 0.0004 dB | ff_hot | met |
| preamp_phase_margin | at least 45 deg | 82.6 deg | ss_hot | met |
| noise (estimate) | at most 0.6 mV rms | 0.433 mV | ss_cold and ss_hot at 125 C | met |
| startup | 0 errors | 0 | all corners | met |
| model_delay | at most 15 % | 10.6 % | ss_cold | met |
| logic_bench | 0 failures | 0, one listed miss | RTL | met |
| logic_reset | 0 outputs | 0 | RTL | met |
| logic_route | 0 violations | 0 | routed | met |
| logic_setup_slack | at least 0 ns | 0.132 ns | slow | met |
| logic_hold_slack | at least 0 ns | 0.091 ns | fast | met |
| decisions_code0 (own) | 0 errors | 0 | all corners | met |
| decisions_code63 (own) | 0 errors | 0 | all corners | met |
| startup_forced (own) | 0 errors | 0 | all corners | met |
| startup_forced_time (own) | at most 100 ns | 39.7 ns | ss_cold | met |
| preamp_gain_mismatch (own) | at least 9 dB | 9.54 dB | ss_cold, sample 11 | met |
| trim_carry_step (own) | at least 0 mV | 0.80 mV | ff_hot | met |
| preamp_saturation (own) | at least 50 mV | 120.6 mV | ss_hot | met |

The design targets for the extracted core are tighter than the limits:

| Target | Figure | Where | Status |
|---|---|---|---|
| Gain at least 9.5 dB, also over the mismatch samples | 10.21 dB, 9.54 dB over 12 samples | ss_cold | met |
| Bandwidth at least 460 MHz at every corner and crossing | 467 MHz at the corners, 437 MHz at the crossings | ss_hot; ff, 1.98 V, -40 C, high passives | met at the corners, missed at one crossing |
| Noise at most 0.55 mV | 0.433 mV | ss_cold and ss_hot at 125 C | met |
| Power at tt at most 1.0 mW | 1.001 mW, 5.0 pJ a decision | tt | missed by 1 µW |
| Trim range at least 22 mV | 25.1 mV | ff_cold | met |
| Residue of every ±2 mV decision at least +1 mV, codes 0, 32 and 63 | 5.52 mV | ff_cold, code 0 | met |
| Saturation margin at least 50 mV, five corners and every crossing | 120.6 mV at the corners, 90.6 mV at the crossings | ss_hot; fs, 1.62 V, 125 C | met |

The power target was set at 1.0 mW when the core drew 0.93 mW. The larger loads that let an output carrying the whole DAC current recover at ff_hot (`doc/notes/dac_end_code_recovery.rst`) and the larger tail for the extracted bandwidth (`doc/notes/extracted_bandwidth_window.rst`) brought it to 1.001 mW, 0.1 % over the target and well inside the 1.5 mW limit. The energy a decision at 200 MS/s is 5.0 pJ.

The figures below come from the testbench logs of the same run unless stated. At tt the preamplifier gain is 10.9 dB, its bandwidth 513 MHz and its phase margin at least 87.6 degrees over codes 0, 32 and 63. The trim range is +32.6 mV and -33.6 mV with a step of 1.05 mV, and the trip point at code 32 is +1.15 mV. The noise estimate at tt and 125 C is 0.16 mV sampled, 0.30 mV preamplifier and 0.20 mV latch, 0.40 mV in all. The trim search left 0.02 to 0.64 mV after trim over the 12 samples. The untrimmed offset of these 12 samples has a sigma of 1.90 mV, and 2.41 mV over 100 seeds (`make offset-statistics`, `doc/crossings.rst`). `make crossings` on the same design met every row at the nine crossings except the gain over 12 mismatch samples at sf, 1.62 V, -40 C, 8.75 dB against 9 dB, which stands in the pending list. The residue (the preamplifier output at the latch instant less its output at the trip point, signed toward the right decision) is at least 6.26 mV at code 32 and 5.52 mV at codes 0 and 63. The saturation margins of M1, M2, Mf, the sinks, the loads, the tail and the DAC's cascodes and units are read on the schematic by the preamp_margins configuration, because extraction renumbers devices. The four planted faults were caught in that run. The Mf gate ports joined to the opposite outputs made 4 errors in decisions_typical, and the majority of 8 made 17 failures in logic_bench. The MSB source drawn at 16 units left trim_range_down at 12.9 mV (ff_cold), and in the model testbench it turned the step at the MSB carry to between -11.9 and -19.9 mV, so trim_carry_step failed at every corner. What is not met is listed in `signoff/pending`, which CI prints.

### Drawn blocks

Each drawn block has a configuration of kind analog: DRC in both the kit's KLayout deck and Magic's full rules, LVS against its schematic, capacitance extraction, and its rows measured on the block alone at tt, ss_hot and ff_cold, with ss_cold added for the latch. Figures from the same CI run:

| Block | Area | Wiring | Row | Limit | Worst |
|---|---|---|---|---|---|
| preamp | 2751 µm² | 483 fF | preamp_block_gain | at least 9 dB | 10.72 dB (ss_hot) |
| latch | 243 µm² | 52 fF | latch_delay (2 mV) | at most 1.0 ns | 0.837 ns (ss_cold) |
| latch | | | latch_offset_sigma | at most 8.5 mV | 5.89 mV (tt, 40 samples) |
| trim_dac | 3322 µm² | 361 fF | dac_step_error | at most 0.5 LSB | 0.044 LSB (ff_cold) |

The input pairs of the preamplifier and of the latch are common-centroid with shorted dummies at both ends. In the preamplifier, Mf, the loads, the summing-node sinks and RS are interdigitated with dummies about the input pair's axis. The DAC's unit sinks sit about a common centre inside a ring of dummies, with each bit's cascode and switch pair, and its idle copy, in a slice below the array. The planted layout fault, a dummy gate of the preamplifier's input pair tied to inp, fails the preamp's LVS. Pictures of the three layouts are in `doc/plots/` (`make plots`).

### Trim search logic

The logic bench runs two testbenches of trim_sar in Icarus. The search testbench places trim_sar around comparator_model with the model bench's tt figures in `benches/logic/model_tt.svh` (step 1.081 mV, noise 0.383 mV rms, preamplifier gain 3.86), and checks every search as well as its result. These figures, and the model's parameter defaults, were taken from the model bench on the core before its preamplifier window, DAC and latch were changed. On the present core the model bench gives a step of 1.051 mV, 0.340 mV of noise and a gain of 3.51 at tt, so the testbench exercises the search on a comparator close to, but not the same as, the one signed off. The model bench itself derives every parameter from the present core at each corner in CI. done must rise exactly 108 cycles after start, trim_en must be high until then and low afterwards, and the code must hold through a later start. The offset is the trip point at code 32, so a positive offset needs a lower code.

| Case | Check |
|---|---|
| Offsets of -30 to +30 mV in 0.75 mV steps, noise off | The rounded code exactly, residual at most half a step |
| The same offsets, noise on (fixed seed) | Within one code of the rounded code, residual at most half a step plus one noise sigma, and at most the 1 mV limit after trim |
| +40 and -40 mV | Codes 0 and 63 |
| Offsets of ±0.95 step, as an input offset and as the model's trip32 | Codes 31 and 33, residual within half a step |
| The 12 samples of the transistor trim bench at tt on commit fa75acb (`tests/cases/trim_recorded_tt.csv`) | Within one code of the transistor's code, with noise off and on |
| q driven with exactly 8, 9, 0 or 16 positive votes of 16 for each bit, the settle reads at the opposite level | Each trial code in turn, a bit kept on 9 votes and cleared on 8 |

A CI run on commit 9cf27f2 made 54,813 checks, and the run on fb7612a gave the same result. One fails and is a listed miss (`tests/cases/logic_listed_misses.txt`), printed by the logic bench and kept out of its count: with noise on, the +15 mV case ends one code high and leaves 0.947 mV, over half a step plus one noise sigma (0.924 mV) and within the 1 mV limit, which the same case also checks. A majority of 16 taken 1.06 sigma from its level errs with a probability of about 1e-4, so the bound itself can be missed by a correct search. The model ends on the transistor's code in 8 of the 12 recorded samples with noise off, one code higher in samples 1, 9 and 11 and one lower in sample 7. With noise on, sample 7 also matches. The planted fault that keeps a bit on 8 votes fails 17 checks, all in the cases that drive q directly, since with noise a tied vote is rare.

The reset test starts with the clock running and every register and q unknown, asserts rst_n, and inspects code, trim_en and done at each clock edge and each output change from 1 ps after reset is asserted. It then releases reset with q still unknown, runs a search to done, and asserts reset again in the middle of a search. None of the 378 inspections found an unknown output.

The flow bench runs the kit's OpenROAD flow (`flow/trim_sar/`) on trim_sar for sky130hd at a 4 ns clock through detailed routing, on 2 cores, with the slow and fast corners repaired together. It then times the routed design in OpenROAD with one corner loaded at a time, a 5 % derate early and late, and the flow's own OpenRCX parasitics, which the platform extracts at its one nominal corner. The input delays are 20 % of the period on rst_n and start and 50 % on q, whose clock-to-q is budgeted at 2.0 ns at ss and 125 C, and the outputs have 20 %.

| Figure | Slow (ss, 100 C, 1.60 V) | Fast (ff, -40 C, 1.95 V) |
|---|---|---|
| Setup slack | 0.132 ns | 1.364 ns |
| Hold slack | 0.478 ns | 0.091 ns |

The detailed router ends with no violation. The routed block holds 148 cells, 23 of them registers, on a 60 µm square, and the worst setup path runs from q to code[5], so q may arrive up to 2.13 ns after the edge. At ss_cold the decide bench finds q settled to within 10 % of the supply 2.15 ns after the edge with a 20 fF load, a figure that is not directly comparable with the 50 % point timed here.

## Use

The project needs the `signoff` command, ngspice 45 with d_cosim, Icarus Verilog, Magic, Yosys with read_slang, OpenROAD and the OpenROAD flow scripts at FLOW_HOME, GNU make and Python 3 with pytest, and the SKY130 kit under PDK_ROOT. `signoff` judges what the project builds. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Set up the tools and run everything that CI runs:

    bash .ci/run

Run the main testbench, the decision sequence at the typical corner:

    make sim BENCH=decide CORNER=tt

Run the tests (the unit tests of the measurement code, then `signoff run` on every configuration in `signoff/`, then the pending list):

    make test

Runs outside CI, with where their results go:

    make margins             saturation margins of the preamplifier's devices on the schematic, five corners (printed)
    make crossings           each block's shortest testbench at the crossings of the ranges (doc/crossings.rst)
    make offset-statistics   untrimmed offset over 100 mismatch seeds at tt (doc/crossings.rst)
    make trim-statistics     offset after the trim search over 1,000 seeded offsets, on the model (doc/trim_statistics_results.rst)
    make plots               layout pictures, and the preamplifier response, trip point against code and delay
                             against overdrive at tt (doc/plots/)

## Run time

A cycle of the whole chain with the extracted core costs about 2.0 s of one core at tt (trim_range: 94 cycles in 186 s, measured with seven other simulations running), against 0.57 s on the first cut's schematics. The trim testbench takes about 230 cycles a mismatch sample. The model testbench takes 186 to 221 s a corner, its ngspice runs one after another, measured with three other corners running. The logic bench takes about 2 s, and the flow bench about 2 min on 2 cores (110 s of flow). The whole of `.ci/run` on commit 9cf27f2 took 24 min 58 s on 8 cores, of which the comparator's rows took 928 s and its four planted faults 543 s. On commit fb7612a it took 35 min 49 s, with `make crossings` and `make offset-statistics` running beside it at low priority on the same 8 cores, of which the comparator's rows took 1330 s and its faults 789 s. A second run in a clean clone of 89eeb3c with nothing else running took 34 min 34 s, over the 30 minutes that CI aims at, with the comparator's rows at 1355 s and its faults at 690 s, and gave the same table. The larger extracted core costs more a cycle than the earlier one, and the 12 trim samples (about 420 s each) are the longest part. The excess is in the pending list.

## Documents

- `doc/datasheet.rst` is the macro's reference manual, with its plots in `doc/plots/` (`make plots`).
- `doc/design_review.rst` keeps the findings of the design review and the runs that cover them.
- `doc/notes/` keeps a short note on each design failure met, with its cause and fix.
- `doc/crossings.rst` keeps the runs at the crossings of the ranges and the offset statistics.
- `doc/trim_statistics_results.rst` keeps the offset after trim over 1,000 seeded offsets on the model.
