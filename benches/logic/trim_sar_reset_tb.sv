`timescale 1ns / 1ps

`include "model_tt.svh"

module trim_sar_reset_tb;

  localparam real PERIOD = 5.0;
  localparam int SEARCH_CYCLES = 6 * 18;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic hold_unknown = 1'b1;
  logic watching = 1'b0;

  logic       q;
  logic       qb;
  logic       model_q;
  logic [5:0] code;
  logic       trim_en;
  logic       done;

  int events = 0;
  int unknown_outputs = 0;

  always #(PERIOD / 2) clk = !clk;

  // q stays unknown through reset, as it is before the comparator's first decision
  assign q = hold_unknown ? 1'bx : model_q;

  comparator_model #(
      .STEP_MV(TT_STEP_MV),
      .NOISE_MV(TT_NOISE_MV),
      .PREAMP_GAIN(TT_PREAMP_GAIN),
      .PREAMP_LIMIT_MV(TT_PREAMP_LIMIT_MV),
      .T0_NS(TT_T0_NS),
      .TAU_NS(TT_TAU_NS),
      .T_META_NS(TT_T_META_NS)
  ) comparator (
      .vinp(0.5),
      .vinn(0.5),
      .vcm_p(0.5),
      .vcm_n(0.5),
      .clk(clk),
      .ibias(10e-6),
      .trim(code),
      .trim_en(trim_en),
      .q(model_q),
      .qb(qb),
      .vdd(1.8),
      .vss(0.0)
  );

  trim_sar dut (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .q(q),
      .code(code),
      .trim_en(trim_en),
      .done(done)
  );

  // Each output is tested on its own, because Icarus's $isunknown reports a
  // concatenation as unknown even when every bit is known.
  task automatic inspect(input string when);
    events++;
    if ($isunknown(code)) begin
      unknown_outputs++;
      $display("UNKNOWN: code %b at %0t ps, %s", code, $time, when);
    end
    if ($isunknown(trim_en)) begin
      unknown_outputs++;
      $display("UNKNOWN: trim_en %b at %0t ps, %s", trim_en, $time, when);
    end
    if ($isunknown(done)) begin
      unknown_outputs++;
      $display("UNKNOWN: done %b at %0t ps, %s", done, $time, when);
    end
  endtask

  always @(posedge clk) if (watching) inspect("rising clk");
  always @(negedge clk) if (watching) inspect("falling clk");
  always @(code or trim_en or done) if (watching) inspect("output change");

  initial begin
    int cycles;

    // clock running, q and every register unknown
    repeat (3) @(posedge clk);
    #(0.3 * PERIOD);

    // The reset is asynchronous and lands in the same time step as its edge, so
    // watching starts 1 ps later.
    rst_n = 1'b0;
    #0.001 watching = 1'b1;
    inspect("reset asserted");
    repeat (4) @(posedge clk);

    // start while in reset must do nothing
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (2) @(negedge clk);
    if (code != 6'b100000 || trim_en != 1'b0 || done != 1'b0)
      $fatal(1, "reset state: code %b trim_en %b done %b", code, trim_en, done);

    // release with q still unknown for two cycles, then a search to done
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    hold_unknown = 1'b0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = 0;
    while (done !== 1'b1 && cycles < SEARCH_CYCLES + 10) begin
      @(negedge clk);
      cycles++;
    end
    if (done !== 1'b1) $fatal(1, "search did not finish after %0d cycles", cycles);
    repeat (10) @(negedge clk);
    inspect("after the search");

    // reset again in the middle of a search, q unknown
    rst_n = 1'b0;
    #0.001 inspect("second reset");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (40) @(negedge clk);
    hold_unknown = 1'b1;
    rst_n = 1'b0;
    #0.001 inspect("reset during a search");
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);

    $display("events = %0d", events);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
