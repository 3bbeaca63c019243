`timescale 1ns / 1ps

package seq_model_pkg;

  typedef enum int {
    PLUS,
    ZERO,
    MINUS,
    RESERVED
  } symbol_t;

endpackage

// reference model, driven by the testbench's own events rather than by signals
module seq_model;

  import seq_model_pkg::*;

  bit sel_a;
  bit sel_b;
  bit sym_err;

  bit in_reset = 1'b1;
  int edges_since_release;

  function automatic symbol_t decode(logic [1:0] code);
    case (code)
      2'b01:   return PLUS;
      2'b00:   return ZERO;
      2'b11:   return MINUS;
      default: return RESERVED;
    endcase
  endfunction

  // reset is held while pd is high or ready18 is low, and clears every output at once
  task automatic set_inputs(input bit pd, input bit ready18);
    in_reset = pd || !ready18;
    if (in_reset) begin
      edges_since_release = 0;
      sel_a = 0;
      sel_b = 0;
      sym_err = 0;
    end
  endtask

  // two edges synchronise the release, and the third takes the first symbol
  task automatic clock_edge(input logic [1:0] code, output bit taken, output symbol_t symbol);
    taken = 0;
    symbol = decode(code);
    if (in_reset) return;
    if (edges_since_release < 2) begin
      edges_since_release++;
      return;
    end

    taken = 1;
    case (symbol)
      PLUS: {sel_a, sel_b} = 2'b10;
      ZERO: {sel_a, sel_b} = 2'b00;
      MINUS: {sel_a, sel_b} = 2'b01;
      RESERVED: begin
        {sel_a, sel_b} = 2'b00;
        sym_err = 1;
      end
    endcase
  endtask

endmodule
