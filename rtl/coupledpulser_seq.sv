`timescale 1ns / 1ps

module coupledpulser_seq (
    input  logic       clk,
    input  logic       pd,
    input  logic       ready18,
    input  logic [1:0] sym,
    output logic       sel_a,
    output logic       sel_b,
    output logic       sym_err
);

  localparam logic [1:0] SYM_PLUS = 2'b01;
  localparam logic [1:0] SYM_ZERO = 2'b00;
  localparam logic [1:0] SYM_MINUS = 2'b11;

  // asynchronous assertion, synchronised release
  logic reset_n;
  logic [1:0] release_sync;

  assign reset_n = ready18 & ~pd;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end

  // symbol map, registered
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      sel_a   <= 1'b0;
      sel_b   <= 1'b0;
      sym_err <= 1'b0;
    end else if (release_sync[1]) begin
      case (sym)
        SYM_PLUS:  {sel_a, sel_b} <= 2'b10;
        SYM_ZERO:  {sel_a, sel_b} <= 2'b00;
        SYM_MINUS: {sel_a, sel_b} <= 2'b01;
        default: begin
          // reserved code: park and flag until the next reset
          {sel_a, sel_b} <= 2'b00;
          sym_err <= 1'b1;
        end
      endcase
    end
  end

endmodule
