`timescale 1ns / 1ps

// every register starts unknown, since no register of the sequencer has an initial value
module seq_reset;

  logic clk_pd = 1'b0;
  logic clk_ready = 1'b0;
  logic pd = 1'b0;
  logic ready18 = 1'b1;
  logic [1:0] sym = 2'b00;
  wire [2:0] out_pd;
  wire [2:0] out_ready;

  // one sequencer reset by pd, one by ready18
  coupledpulser_seq dut_pd (
      .clk(clk_pd),
      .pd(pd),
      .ready18(1'b1),
      .sym(sym),
      .sel_a(out_pd[2]),
      .sel_b(out_pd[1]),
      .sym_err(out_pd[0])
  );

  coupledpulser_seq dut_ready (
      .clk(clk_ready),
      .pd(1'b0),
      .ready18(ready18),
      .sym(sym),
      .sel_a(out_ready[2]),
      .sel_b(out_ready[1]),
      .sym_err(out_ready[0])
  );

  int seed = 3;
  int cycles_after_release = 200;
  int unknown_at_start;
  int unknown_outputs;
  int checks;

  function automatic int unknown_bits(input logic [2:0] outputs);
    int count = 0;
    foreach (outputs[bit_index]) if ($isunknown(outputs[bit_index])) count++;
    return count;
  endfunction

  task automatic check(input logic [2:0] outputs, input string where);
    int count = unknown_bits(outputs);
    checks++;
    if (count > 0) begin
      unknown_outputs += count;
      if (unknown_outputs <= 20)
        $display("unknown output at %0.1f ns, %s: sel_a sel_b sym_err %b", $realtime, where, outputs);
    end
  endtask

  // one 12.5 ns period on the chosen clock, with a check before each edge
  task automatic cycle(input bit use_pd_clock, input bit running);
    if (running) begin
      if (use_pd_clock) clk_pd = 1'b1;
      else clk_ready = 1'b1;
    end
    #2 sym = $unsigned($random(seed)) % 4;
    #4.25 clk_pd = 1'b0;
    clk_ready = 1'b0;
    #6.25;
  endtask

  initial begin
    void'($value$plusargs("seed=%d", seed));

    // unknown before reset and before any clock edge, since the synchroniser would flush them
    #1 unknown_at_start = unknown_bits(out_pd) + unknown_bits(out_ready);

    // pd high with its clock stopped, as in the product's testbench
    #3 pd = 1'b1;
    #0.2 check(out_pd, "pd just asserted");
    #9.3;
    repeat (4) begin
      cycle(1, 0);
      check(out_pd, "pd held");
    end
    #3 pd = 1'b0;
    #9.5;
    repeat (cycles_after_release) begin
      cycle(1, 1);
      check(out_pd, "after pd released");
    end

    // ready18 low with its clock running
    #3 ready18 = 1'b0;
    #0.2 check(out_ready, "ready18 just dropped");
    #9.3;
    repeat (4) begin
      cycle(0, 1);
      check(out_ready, "ready18 held low");
    end
    #3 ready18 = 1'b1;
    #9.5;
    repeat (cycles_after_release) begin
      cycle(0, 1);
      check(out_ready, "after ready18 released");
    end

    $display("unknown_at_start = %0d", unknown_at_start);
    $display("checks = %0d", checks);

    // a start with known outputs would show nothing about reset
    if (unknown_at_start != 6) $fatal(1, "outputs were known before reset, so the test shows nothing");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
