`timescale 1ns / 1ps

module trim_statistics_tb #(
    parameter real TRIP32_MV = 0.0,
    parameter real STEP_MV = 1.08,
    parameter real NOISE_MV = 0.43,
    parameter int  SEED = 1,
    parameter real PREAMP_GAIN = 3.4,
    parameter real PREAMP_LIMIT_MV = 300.0,
    parameter real T0_NS = 0.9,
    parameter real TAU_NS = 0.05,
    parameter real SWING_MV = 300.0,
    parameter real T_META_NS = 2.5,
    parameter real VDD = 1.8
);

  localparam real PERIOD_NS = 5.0;
  localparam int  SEARCH_CYCLES = 6 * 18;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [5:0] code;
  logic trim_en, done;
  real offset_mv = 0.0;
  int samples;
  int fd;

  trim_search_unit #(
      .TRIP32_MV(TRIP32_MV),
      .STEP_MV(STEP_MV),
      .NOISE_MV(NOISE_MV),
      .SEED(SEED),
      .PREAMP_GAIN(PREAMP_GAIN),
      .PREAMP_LIMIT_MV(PREAMP_LIMIT_MV),
      .T0_NS(T0_NS),
      .TAU_NS(TAU_NS),
      .SWING_MV(SWING_MV),
      .T_META_NS(T_META_NS),
      .VDD(VDD)
  ) search (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .offset_mv(offset_mv),
      .code(code),
      .trim_en(trim_en),
      .done(done)
  );

  always #(PERIOD_NS / 2) clk = !clk;

  // one offset a line
  initial begin
    if (!$value$plusargs("samples=%d", samples)) $fatal(1, "no +samples=COUNT");
    $display("parameters %0.6f %0.6f %0.6f %0.6f %0.6f %0.6f %0.6f %0.6f %0.6f", TRIP32_MV, STEP_MV, NOISE_MV,
             PREAMP_GAIN, PREAMP_LIMIT_MV, T0_NS, TAU_NS, SWING_MV, T_META_NS);
    fd = $fopen("offsets.txt", "r");
    if (fd == 0) $fatal(1, "offsets.txt is missing");

    for (int sample = 0; sample < samples; sample++) begin
      if ($fscanf(fd, "%f\n", offset_mv) != 1) $fatal(1, "offsets.txt ends at sample %0d", sample);

      // reset, then start on the second rising edge
      rst_n = 1'b0;
      @(negedge clk);
      @(negedge clk);
      rst_n = 1'b1;
      if (code !== 6'd32 || trim_en !== 1'b0 || done !== 1'b0) $fatal(1, "sample %0d: reset state wrong", sample);
      @(negedge clk);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;

      // search
      repeat (SEARCH_CYCLES + 2) @(posedge clk);
      #(0.1);
      if (done !== 1'b1 || trim_en !== 1'b0) $fatal(1, "sample %0d: search did not finish", sample);
      $display("trimmed %0d %0.5f %0d", sample, offset_mv, code);
    end
    $fclose(fd);
    $finish;
  end

endmodule
