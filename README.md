# Clocked comparator macro

A clocked comparator hard macro for the analog front end of a microcontroller, on SKY130 with 1.8 V devices only. It samples a differential input of up to ±400 mV about 0.5 V, amplifies it in an active shunt feedback preamplifier, decides in a StrongARM latch and holds the decision in an SR latch until the next one. It resolves 2 mV right after a full-scale input of the opposite sign at 200 MS/s, over a 1.62 to 1.98 V supply and -40 to 125 C. A 6-bit current DAC at the preamplifier outputs trims the offset once in production, and a synthesisable successive-approximation block (trim_sar) finds the code for fuse programming.

```
                                     trim[5:0]
                                         |
 vinp ----+                          trim_dac
 vinn ----+   +------------+   +---------+--------+   +-----------+   +----------+
 vcm_p ---+---| track_hold |---| preamp           |---| latch     |---| sr_latch |--- q, qb
 vcm_n ---+   | MIM, dummy | hp| M1 -> x -> M2 -> |op | StrongARM |sb +----------+
 trim_en -----|            | hn| Mf: out -> x     |on |           |rb
              +-----+------+   +---------+--------+   +-----+-----+
 clk ---- clock_gen: track, track_b -----+  latch_clk ------+
 ibias -- bias: vtail, vload, vsink, vcg, vdac (constant-gm reference for the input pair)
 trim_sar (logic): clk, q -> code[5:0], trim_en, done
```

The circuits are SPICE subcircuits under `cells/`, one block a file, with `cells/comparator.spice` wiring them together. The testbenches are plain ngspice decks under `benches/`, and the trim search is `rtl/trim_sar.sv`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | input | Differential input, 0.5 V common mode, ±400 mV differential |
| vcm_p, vcm_n | input | 0.5 V reference, sampled in place of the inputs while trim_en is high; tie both to the same reference |
| clk | input | Sample clock, 200 MHz, 50 % duty; the input is held on the rising edge and may move 100 ps after it |
| ibias | input | 10 µA bias current into the macro, constant over temperature |
| trim5 to trim0 | input | Offset trim code, offset binary, 32 untrimmed; the trip point rises with the code |
| trim_en | input | Selects vcm_p and vcm_n and moves the DAC half unit, for the trim search |
| q, qb | output | q high when vinp - vinn exceeds the trip point, valid from about 1.2 ns after the rising clk edge until the next decision |
| vdd, vss | supply | 1.62 to 1.98 V |

The decision is valid once the supply has been at its final value for 50 ns.

## Results

Worst figure of each row over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and, for the offset rows, over 12 fixed-seed mismatch samples at tt. Every figure is from the schematic (no layout is drawn yet), copied from `spec/table.md` of `bash .ci/run` on commit 1e8d2a1 in a clean clone with an empty HOME, whose last signoff line was SIGNOFF OPEN. The noise figure is an estimate from three .noise runs, because ngspice has no periodic noise analysis.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| decisions_typical | 0 errors | 0 | tt | met |
| decisions | 0 errors | 0 | all corners | met |
| output_settled | at least 0 ps | 2845 ps | ss_cold | met |
| power | at most 1.5 mW | 0.628 mW | tt | met |
| decisions_250 (stretch) | 0 errors | 0 | tt | met |
| trim_range_up | at least 20 mV | 22.0 mV | ff_hot | met |
| trim_range_down | at least 20 mV | 22.9 mV | ff_hot | met |
| offset_trimmed | at most 1 mV | 0.84 mV | tt, sample 1 | met |
| offset_trimmed_held | at most 3 mV | 1.46 mV | tt, sample 8 | met |
| offset_untrimmed_sigma (stretch) | at most 5 mV | 4.33 mV | tt, 12 samples | met |
| preamp_gain | at least 9 dB | 9.22 dB | ss_cold | met |
| preamp_bandwidth | at least 400 MHz | 498 MHz | ss_hot | met |
| preamp_peaking | at most 1 dB | 0 dB | all corners | met |
| preamp_phase_margin | at least 45 deg | 89.3 deg | ss_cold | met |
| noise (estimate) | at most 0.6 mV rms | 0.544 mV | ss_cold and ss_hot at 125 C | met |
| startup | 0 errors | 0 | all corners | met |
| model_delay | at most 15 % | | | not built |
| logic_bench, logic_reset | 0 | | | not built |
| logic_route, logic_setup_slack, logic_hold_slack | 0, at least 0 ns | | | not built |
| decisions_code0 (own) | 0 errors | 0 | all corners | met |
| decisions_code63 (own) | 0 errors | 0 | all corners | met |
| startup_forced (own) | 0 errors | 0 | all corners | met |
| startup_forced_time (own) | at most 100 ns | 34.4 ns | ss_cold | met |

At tt the preamplifier gain is 10.3 dB, its bandwidth 890 MHz and its phase margin 95.2 degrees. The trim range is +29.6 mV and -30.3 mV with a step of 0.95 mV, and the trip point at code 32 is +0.59 mV. The noise estimate at tt and 125 C is 0.24 mV sampled, 0.41 mV preamplifier and 0.20 mV latch, 0.52 mV in all. The trim search left 0.02 to 0.84 mV after trim over the 12 samples, with codes 26 to 39 and one or two split votes in every search. The smallest preamplifier output in the right direction at the latch instant on the ±2 mV decisions is 5.4 mV at tt, but at ss_hot and codes 0 and 63 it is -0.4 mV, so those decisions are made during the latch's integration with little margin. Both planted faults (Mf's gate on the wrong output, and the MSB source drawn at 16 units) were caught. Rows that are not met, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Use

The project needs the `signoff` command, ngspice 45 with d_cosim, Icarus Verilog, GNU make and Python 3 with pytest. `signoff` judges what the project builds. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Set up the tools and run everything that CI runs:

    bash .ci/run

Run the main testbench, the decision sequence at the typical corner:

    make sim BENCH=decide CORNER=tt

Run the tests (the unit tests of the measurement code, then `signoff run` on every configuration in `signoff/`, then the pending list):

    make test

## Run time

A cycle of the whole chain costs about 0.57 s of one core at tt (trim_range: 94 cycles in 54 s, measured on the first cut). The trim testbench took about 226 cycles and 87 s a mismatch sample on an earlier cut of the chain. The whole of `.ci/run` on commit 1e8d2a1 took 6 min 17 s on 8 cores (39 core minutes), of which the specification rows took 270 s and the two planted faults 103 s.

## Documents

- `doc/design_review.rst` keeps the findings of the design review and the runs that cover them.
- `doc/notes/` keeps a short note on each design failure met, with its cause and fix.
