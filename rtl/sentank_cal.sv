// Sentank tail calibration

`timescale 1ns / 1ps

module sentank_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    output logic [3:0] code,
    output logic       done,
    output logic       low,
    output logic       high
);

  typedef enum logic [1:0] {
    SETTLE,
    SEARCH,
    ZERO,
    FROZEN
  } state_t;

  logic [1:0] sync;
  logic       rst_n;
  state_t     state;
  logic       settled;
  logic [3:0] trial;
  logic [3:0] decided;

  // Synchronize enable release
  always_ff @(posedge clk or negedge en)
    if (!en) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};

  assign rst_n = sync[1];

  // Keep the trial bit while the amplitude is below the threshold
  assign decided = cmp ? (code & ~trial) : code;

  // Search and freeze
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state   <= SETTLE;
      settled <= 1'b0;
      trial   <= 4'b1000;
      code    <= 4'b1000;
      done    <= 1'b0;
      low     <= 1'b0;
      high    <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          settled <= 1'b1;
          if (settled) state <= SEARCH;
        end

        SEARCH: begin
          trial <= trial >> 1;
          if (!trial[0]) begin
            code <= decided | (trial >> 1);
          end else if (decided == 4'd15) begin
            code  <= 4'd15;
            low   <= 1'b1;
            done  <= 1'b1;
            state <= FROZEN;
          end else if (decided == 4'd0) begin
            code  <= 4'd0;
            state <= ZERO;
          end else begin
            code  <= decided + 4'd1;
            done  <= 1'b1;
            state <= FROZEN;
          end
        end

        // Test code 0
        ZERO: begin
          code  <= cmp ? 4'd0 : 4'd1;
          high  <= cmp;
          done  <= 1'b1;
          state <= FROZEN;
        end

        default: ;
      endcase
    end

endmodule
