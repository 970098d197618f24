// Successive-approximation search of the filter's DAC code against the 250 kHz reference.
// Each bit is tried MSB first and left set for ten reference periods, so that the biquad settles
// at the trial code. The majority of the comparator's last three decisions then says whether f0
// is above the tone (clear the bit) or below it (keep it). After the LSB the half-unit cell rnd is
// switched on, DONE rises and everything holds until the next reset.

`timescale 1ns/1ps

module digshade_cal #(
  parameter int PERIODS_PER_BIT = 10,
  parameter logic [2:0] A1_DEFAULT = 3'd2
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic [2:0] a1_pin,
  output logic [5:0] code,
  output logic       rnd,
  output logic       done,
  output logic [2:0] a1
);

  localparam int COUNT_BITS = $clog2(PERIODS_PER_BIT);

  logic [1:0]            reset_sync;
  logic                  search_rst_n;
  logic [COUNT_BITS-1:0] period;
  logic [2:0]            bit_index;
  logic [1:0]            history;
  logic                  f0_high;

  // reset release synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign search_rst_n = reset_sync[1];

  // majority of the decisions of the last three rising edges; cmp still holds the decision of the
  // edge before this one, because the comparator resolves a few ns after the edge
  assign f0_high = (cmp & history[0]) | (cmp & history[1]) | (history[0] & history[1]);

  // search
  always_ff @(posedge clk or negedge search_rst_n)
    if (!search_rst_n) begin
      code      <= 6'b100000;
      bit_index <= 3'd5;
      period    <= '0;
      history   <= 2'b00;
      rnd       <= 1'b0;
      done      <= 1'b0;
    end else if (!done) begin
      history <= {history[0], cmp};

      if (period == COUNT_BITS'(PERIODS_PER_BIT - 1)) begin
        period <= '0;
        if (f0_high) code[bit_index] <= 1'b0;
        if (bit_index == 3'd0) begin
          rnd  <= 1'b1;
          done <= 1'b1;
        end else begin
          code[bit_index - 3'd1] <= 1'b1;
          bit_index <= bit_index - 3'd1;
        end
      end else begin
        period <= period + 1'b1;
      end
    end

  // the A1 pins take over once the search has ended
  assign a1 = done ? a1_pin : A1_DEFAULT;

endmodule
