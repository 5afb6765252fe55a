`timescale 1ns / 1ps

module comparator_model #(
    // defaults are the tt figures of an earlier core, so set the corner's
    // parameters from the datasheet's table (Behavioural model section)

    // trim, signed as measured at code 32
    parameter real TRIP32_MV = 0.61,
    parameter real STEP_MV = 1.081,

    // input-referred rms, sampled plus preamplifier plus latch
    parameter real NOISE_MV = 0.383,
    parameter int  SEED = 1,

    // preamplifier transfer, limit * tanh(gain * v / limit)
    parameter real PREAMP_GAIN = 3.861,
    parameter real PREAMP_LIMIT_MV = 540.6,

    // clock to q of clock_gen, latch and sr_latch
    parameter real T0_NS = 0.952,
    parameter real TAU_NS = 0.0516,
    parameter real SWING_MV = 300.0,
    parameter real T_META_NS = 1.283
) (
    input  real        vinp,
    input  real        vinn,
    input  real        vcm_p,
    input  real        vcm_n,
    input  logic       clk,
    input  real        ibias,
    input  logic [5:0] trim,
    input  logic       trim_en,
    output logic       q,
    output logic       qb,
    input  real        vdd,
    input  real        vss
);

  localparam real MIN_SUPPLY = 1.5;
  localparam real MIN_BIAS = 5e-6;

  int  seed = SEED;
  real v_in;
  real v_trip;
  real v_noise;
  real v_latch;
  real delay;
  logic decision;

  function automatic real clock_to_q(input real v);
    real magnitude;
    magnitude = v < 0.0 ? -v : v;
    if (magnitude * 1e3 <= SWING_MV * $exp(-(T_META_NS - T0_NS) / TAU_NS)) return T_META_NS;
    return T0_NS + TAU_NS * $ln(SWING_MV / (magnitude * 1e3));
  endfunction

  initial begin
    q  = 1'bx;
    qb = 1'bx;
  end

  always @(posedge clk) begin
    if (vdd - vss < MIN_SUPPLY || ibias < MIN_BIAS || $isunknown(trim) || $isunknown(trim_en)) begin
      q  <= 1'bx;
      qb <= 1'bx;
    end else begin
      // track-and-hold
      v_in = trim_en ? vcm_p - vcm_n : vinp - vinn;

      // trim: the half unit lowers the trip point by half a step while trim_en is high
      v_trip = 1e-3 * (TRIP32_MV + (real'(trim) - 32.0) * STEP_MV - (trim_en ? 0.5 * STEP_MV : 0.0));

      // noise, $dist_normal draws integers
      v_noise = 1e-3 * NOISE_MV * real'($dist_normal(seed, 0, 1_000_000)) / 1e6;

      // preamplifier
      v_latch = 1e-3 * PREAMP_LIMIT_MV * $tanh(PREAMP_GAIN * (v_in - v_trip + v_noise) / (1e-3 * PREAMP_LIMIT_MV));

      // latch and sr_latch
      decision = v_latch > 0.0;
      delay = clock_to_q(v_latch);
      q  <= #(delay) decision;
      qb <= #(delay) !decision;
    end
  end

endmodule
