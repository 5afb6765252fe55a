`timescale 1ns / 1ps

`include "model_tt.svh"

module trim_search_unit #(
    parameter real TRIP32_MV = 0.0,
    parameter real STEP_MV = TT_STEP_MV,
    parameter real NOISE_MV = 0.0,
    parameter real PREAMP_GAIN = TT_PREAMP_GAIN,
    parameter real PREAMP_LIMIT_MV = TT_PREAMP_LIMIT_MV,
    parameter real T0_NS = TT_T0_NS,
    parameter real TAU_NS = TT_TAU_NS,
    parameter real SWING_MV = 300.0,
    parameter real T_META_NS = TT_T_META_NS,
    parameter int  SEED = 1,
    parameter real VDD = 1.8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  real        offset_mv,
    output logic [5:0] code,
    output logic       trim_en,
    output logic       done
);

  real  vcm_p;
  real  vcm_n;
  logic q;
  logic qb;

  // The offset is the trip point at code 32 seen by the search, so the references are
  // driven apart by its negative. vinp sits 100 mV above vinn, so a search that never
  // raises trim_en runs on the wrong input and ends at code 63.
  assign vcm_p = 0.5 - 0.5e-3 * offset_mv;
  assign vcm_n = 0.5 + 0.5e-3 * offset_mv;

  comparator_model #(
      .TRIP32_MV(TRIP32_MV),
      .STEP_MV(STEP_MV),
      .NOISE_MV(NOISE_MV),
      .SEED(SEED),
      .PREAMP_GAIN(PREAMP_GAIN),
      .PREAMP_LIMIT_MV(PREAMP_LIMIT_MV),
      .T0_NS(T0_NS),
      .TAU_NS(TAU_NS),
      .SWING_MV(SWING_MV),
      .T_META_NS(T_META_NS)
  ) comparator (
      .vinp(0.55),
      .vinn(0.45),
      .vcm_p(vcm_p),
      .vcm_n(vcm_n),
      .clk(clk),
      .ibias(10e-6),
      .trim(code),
      .trim_en(trim_en),
      .q(q),
      .qb(qb),
      .vdd(VDD),
      .vss(0.0)
  );

  trim_sar search (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .q(q),
      .code(code),
      .trim_en(trim_en),
      .done(done)
  );

endmodule
