`timescale 1ns / 1ps

// d_cosim maps one input and one output vector, first node to the top bit
module coupledpulser_seq_cosim (
    input  logic [4:0] din,
    output logic [2:0] dout
);

  coupledpulser_seq sequencer (
      .clk    (din[4]),
      .pd     (din[3]),
      .ready18(din[2]),
      .sym    (din[1:0]),
      .sel_a  (dout[2]),
      .sel_b  (dout[1]),
      .sym_err(dout[0])
  );

endmodule
