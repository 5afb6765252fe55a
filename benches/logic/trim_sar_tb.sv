`timescale 1ns / 1ps

`include "model_tt.svh"

module trim_sar_tb;

  localparam real PERIOD = 5.0;
  localparam int SEARCH_CYCLES = 6 * 18;
  localparam int WATCH_CYCLES = SEARCH_CYCLES + 30;
  localparam real RANGE_MV = 30.0;
  localparam real SWEEP_STEP_MV = 0.75;
  localparam real R1_MV = 0.95 * TT_STEP_MV;
  localparam real TRIMMED_LIMIT_MV = 1.0;

  // units: 0 quiet, 1 noisy, 2 and 3 offset set by the model's own trip point
  localparam int UNITS = 4;
  localparam int QUIET = 0;
  localparam int NOISY = 1;
  localparam int TRIP_UP = 2;
  localparam int TRIP_DOWN = 3;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  real  offset_mv = 0.0;
  real  no_offset = 0.0;

  logic [UNITS-1:0][5:0] code;
  logic [UNITS-1:0]      trim_en;
  logic [UNITS-1:0]      done;

  int done_cycle[UNITS];
  logic [5:0] done_code[UNITS];

  logic       directed_start = 1'b0;
  logic       directed_q = 1'b0;
  logic [5:0] directed_code;
  logic       directed_trim_en;
  logic       directed_done;

  int checks = 0;
  int failures = 0;

  always #(PERIOD / 2) clk = !clk;

  trim_search_unit quiet (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .offset_mv(offset_mv),
      .code(code[QUIET]),
      .trim_en(trim_en[QUIET]),
      .done(done[QUIET])
  );

  trim_search_unit #(
      .NOISE_MV(TT_NOISE_MV),
      .SEED(7)
  ) noisy (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .offset_mv(offset_mv),
      .code(code[NOISY]),
      .trim_en(trim_en[NOISY]),
      .done(done[NOISY])
  );

  trim_search_unit #(
      .TRIP32_MV(R1_MV)
  ) trip_up (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .offset_mv(no_offset),
      .code(code[TRIP_UP]),
      .trim_en(trim_en[TRIP_UP]),
      .done(done[TRIP_UP])
  );

  trim_search_unit #(
      .TRIP32_MV(-R1_MV)
  ) trip_down (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .offset_mv(no_offset),
      .code(code[TRIP_DOWN]),
      .trim_en(trim_en[TRIP_DOWN]),
      .done(done[TRIP_DOWN])
  );

  trim_sar directed (
      .clk(clk),
      .rst_n(rst_n),
      .start(directed_start),
      .q(directed_q),
      .code(directed_code),
      .trim_en(directed_trim_en),
      .done(directed_done)
  );

  task automatic check(input bit ok, input string message);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL: %s", message);
    end
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // The search rounds: it keeps the highest code whose trip point, half a step lower
  // while trim_en is high, still lies below the input.
  function automatic int rounded_code(input real trip32_mv);
    int result;
    result = int'($ceil(32.5 - trip32_mv / TT_STEP_MV)) - 1;
    if (result < 0) return 0;
    if (result > 63) return 63;
    return result;
  endfunction

  // An offset on a decision level leaves half a step either way, so both codes pass.
  function automatic bit on_level(input real trip32_mv);
    real level;
    level = 32.5 - trip32_mv / TT_STEP_MV;
    return magnitude(level - $floor(level + 0.5)) < 1e-9;
  endfunction

  function automatic real residual(input real trip32_mv, input int trim_code);
    return trip32_mv + (trim_code - 32) * TT_STEP_MV;
  endfunction

  function automatic int distance(input int a, input int b);
    return a > b ? a - b : b - a;
  endfunction

  // search on every model unit
  task automatic search(input string name);
    for (int u = 0; u < UNITS; u++) done_cycle[u] = 0;

    @(negedge clk) rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;

    for (int cycle = 1; cycle <= WATCH_CYCLES; cycle++) begin
      @(negedge clk);
      for (int u = 0; u < UNITS; u++) begin
        if (done[u] && done_cycle[u] == 0) begin
          done_cycle[u] = cycle;
          done_code[u]  = code[u];
        end
        if (done_cycle[u] == 0)
          check(trim_en[u] === 1'b1, $sformatf("%s unit %0d: trim_en low during the search, cycle %0d", name, u, cycle));
        else
          check(trim_en[u] === 1'b0 && done[u] === 1'b1,
                $sformatf("%s unit %0d: trim_en %b done %b after the search, cycle %0d", name, u, trim_en[u], done[u], cycle));
      end
    end

    // a second start must not disturb a finished search
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (2) @(negedge clk);

    for (int u = 0; u < UNITS; u++) begin
      check(done_cycle[u] == SEARCH_CYCLES,
            $sformatf("%s unit %0d: done after %0d cycles, expected %0d", name, u, done_cycle[u], SEARCH_CYCLES));
      check(code[u] === done_code[u] && done[u] === 1'b1,
            $sformatf("%s unit %0d: code moved from %0d to %0d after done", name, u, done_code[u], code[u]));
    end
  endtask

  task automatic check_quiet(input string name, input int unit, input real trip32_mv);
    int expected;
    expected = rounded_code(trip32_mv);
    check(code[unit] == expected || (on_level(trip32_mv) && distance(code[unit], expected) == 1),
          $sformatf("%s: %+.4f mV ends at code %0d, expected %0d", name, trip32_mv, code[unit], expected));
    check(magnitude(residual(trip32_mv, code[unit])) <= 0.5 * TT_STEP_MV + 1e-9,
          $sformatf("%s: %+.4f mV leaves %+.4f mV, more than half a step", name, trip32_mv,
                    residual(trip32_mv, code[unit])));
  endtask

  // With noise on, the code may land one step off where the input sits near a
  // decision level. The residual is expected within half a step plus one noise sigma,
  // but a majority of 16 still errs about once in 10,000 decisions taken one sigma from
  // the level, so the bound can be missed by a correct search. The offset limit after
  // trim, 1 mV, is checked beside it.
  task automatic check_noisy(input string name, input real trip32_mv);
    int expected;
    expected = rounded_code(trip32_mv);
    check(distance(code[NOISY], expected) <= 1,
          $sformatf("%s noisy: %+.4f mV ends at code %0d, expected %0d within one", name, trip32_mv,
                    code[NOISY], expected));
    check(magnitude(residual(trip32_mv, code[NOISY])) <= 0.5 * TT_STEP_MV + TT_NOISE_MV,
          $sformatf("%s noisy: %+.4f mV leaves %+.4f mV", name, trip32_mv, residual(trip32_mv, code[NOISY])));
    check(magnitude(residual(trip32_mv, code[NOISY])) <= TRIMMED_LIMIT_MV,
          $sformatf("%s noisy: %+.4f mV leaves %+.4f mV, over the trimmed limit", name, trip32_mv,
                    residual(trip32_mv, code[NOISY])));
  endtask

  // sweep across the trim range
  task automatic sweep;
    int steps;
    steps = int'(2.0 * RANGE_MV / SWEEP_STEP_MV);
    for (int i = 0; i <= steps; i++) begin
      offset_mv = -RANGE_MV + i * SWEEP_STEP_MV;
      search("sweep");
      check_quiet("sweep", QUIET, offset_mv);
      check_noisy("sweep", offset_mv);
    end

    // beyond the range the code stops at its ends
    offset_mv = 40.0;
    search("above range");
    check(code[QUIET] == 0 && code[NOISY] == 0, $sformatf("+40 mV ends at codes %0d and %0d, expected 0", code[QUIET], code[NOISY]));
    offset_mv = -40.0;
    search("below range");
    check(code[QUIET] == 63 && code[NOISY] == 63, $sformatf("-40 mV ends at codes %0d and %0d, expected 63", code[QUIET], code[NOISY]));
  endtask

  // offsets at 0.95 of a step, where a search that truncates leaves almost a whole step
  task automatic near_step;
    offset_mv = R1_MV;
    search("0.95 step");
    check_quiet("0.95 step", QUIET, R1_MV);
    check_noisy("0.95 step", R1_MV);
    check_quiet("0.95 step trip32", TRIP_UP, R1_MV);
    check_quiet("-0.95 step trip32", TRIP_DOWN, -R1_MV);
    check(code[TRIP_UP] == 31 && code[TRIP_DOWN] == 33,
          $sformatf("trip points of +-0.95 step end at codes %0d and %0d, expected 31 and 33", code[TRIP_UP], code[TRIP_DOWN]));

    offset_mv = -R1_MV;
    search("-0.95 step");
    check_quiet("-0.95 step", QUIET, -R1_MV);
    check_noisy("-0.95 step", -R1_MV);
    check(code[QUIET] == 33, $sformatf("-0.95 step ends at code %0d, expected 33", code[QUIET]));
  endtask

  // samples of a transistor-level trim run
  task automatic recorded(input string path);
    int file;
    int fields;
    int sample;
    int transistor_code;
    real before_mv;
    real after_mv;
    int count;
    string line;

    count = 0;
    file  = $fopen(path, "r");
    check(file != 0, $sformatf("cannot open %s", path));
    if (file == 0) return;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      if (line.len() < 2 || line[0] == "#" || line[0] == "s") continue;
      fields = $sscanf(line, "%d,%f,%d,%f", sample, before_mv, transistor_code, after_mv);
      check(fields == 4, $sformatf("%s: unreadable line %s", path, line));
      if (fields != 4) continue;

      count++;
      offset_mv = before_mv;
      search($sformatf("sample %0d", sample));
      $display("sample %0d: %+.4f mV, transistor code %0d, model codes %0d quiet, %0d noisy", sample, before_mv,
               transistor_code, code[QUIET], code[NOISY]);
      check(distance(code[QUIET], transistor_code) <= 1,
            $sformatf("sample %0d: quiet model code %0d, transistor code %0d", sample, code[QUIET], transistor_code));
      check(distance(code[NOISY], transistor_code) <= 1,
            $sformatf("sample %0d: noisy model code %0d, transistor code %0d", sample, code[NOISY], transistor_code));
    end
    $fclose(file);
    check(count == 12, $sformatf("%s holds %0d samples, expected 12", path, count));
  endtask

  // q driven directly with a set number of positive votes for each bit, listed from the
  // MSB. The two settle reads carry the level given, the positive votes come first or
  // last among the 16.
  task automatic directed_search(input string name, input logic [5:0][4:0] positives, input logic [5:0] settle,
                                 input logic [5:0] late);
    logic [5:0] expected;
    logic [5:0] trial;

    expected = 6'b000000;
    @(negedge clk) rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk) directed_start = 1'b1;
    @(negedge clk) directed_start = 1'b0;

    for (int b = 5; b >= 0; b--) begin
      trial = expected | (6'b1 << b);
      for (int k = 0; k < 18; k++) begin
        if (k == 0)
          check(directed_code === trial, $sformatf("%s bit %0d: trial code %b, expected %b", name, b, directed_code, trial));
        if (k < 2) directed_q = settle[b];
        else if (late[b]) directed_q = (k - 2) >= 16 - positives[b];
        else directed_q = (k - 2) < positives[b];
        @(negedge clk);
      end
      if (positives[b] >= 9) expected[b] = 1'b1;
    end

    check(directed_done === 1'b1 && directed_trim_en === 1'b0,
          $sformatf("%s: done %b trim_en %b after 108 cycles", name, directed_done, directed_trim_en));
    check(directed_code === expected, $sformatf("%s: code %b, expected %b", name, directed_code, expected));
  endtask

  task automatic directed_votes;
    directed_search("votes 9 8 9 8 16 0", {5'd9, 5'd8, 5'd9, 5'd8, 5'd16, 5'd0}, 6'b010101, 6'b100100);
    directed_search("votes 8 9 8 9 0 16", {5'd8, 5'd9, 5'd8, 5'd9, 5'd0, 5'd16}, 6'b101010, 6'b011000);
    directed_search("votes all 9", {6{5'd9}}, 6'b000000, 6'b101010);
    directed_search("votes all 8", {6{5'd8}}, 6'b111111, 6'b010101);
  endtask

  initial begin
    string cases;
    if (!$value$plusargs("cases=%s", cases)) cases = "tests/cases/trim_recorded_tt.csv";

    directed_votes();
    near_step();
    sweep();
    recorded(cases);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
