`timescale 1ns / 1ps

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       q,
    output logic [5:0] code,
    output logic       trim_en,
    output logic       done
);

  localparam int SETTLE_CYCLES = 2;
  localparam int VOTES = 16;
  localparam int MAJORITY = 9;
  localparam int LAST_CYCLE = SETTLE_CYCLES + VOTES - 1;

  typedef enum logic [1:0] {
    IDLE,
    SEARCH,
    FINISHED
  } state_t;

  state_t     state;
  logic [2:0] bit_index;
  logic [4:0] cycle;
  logic [4:0] votes;

  // q settles during the cycle after its own sampling edge, so each rising edge
  // reads the decision of the edge before. The code changes just after an edge,
  // and the first two reads of every trial are dropped to let the DAC settle.
  wire counting = cycle >= SETTLE_CYCLES;
  wire last = cycle == LAST_CYCLE;
  wire [4:0] total = votes + {4'b0, q};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      code      <= 6'b100000;
      trim_en   <= 1'b0;
      done      <= 1'b0;
      bit_index <= 3'd5;
      cycle     <= '0;
      votes     <= '0;
    end else begin
      case (state)
        IDLE:
        if (start) begin
          state     <= SEARCH;
          code      <= 6'b100000;
          trim_en   <= 1'b1;
          bit_index <= 3'd5;
          cycle     <= '0;
          votes     <= '0;
        end

        SEARCH:
        if (!last) begin
          cycle <= cycle + 5'd1;
          if (counting) votes <= total;
        end else begin
          // bit decision
          if (total < MAJORITY) code[bit_index] <= 1'b0;
          cycle <= '0;
          votes <= '0;
          if (bit_index == 3'd0) begin
            state   <= FINISHED;
            trim_en <= 1'b0;
            done    <= 1'b1;
          end else begin
            bit_index <= bit_index - 3'd1;
            code[bit_index-3'd1] <= 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
