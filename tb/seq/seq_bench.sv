`timescale 1ns / 1ps

module seq_bench;

  import seq_model_pkg::*;

  logic clk = 1'b0;
  logic pd = 1'b0;
  logic ready18 = 1'b1;
  logic [1:0] sym = 2'b00;
  wire sel_a;
  wire sel_b;
  wire sym_err;

  coupledpulser_seq dut (
      .clk(clk),
      .pd(pd),
      .ready18(ready18),
      .sym(sym),
      .sel_a(sel_a),
      .sel_b(sel_b),
      .sym_err(sym_err)
  );

  seq_model model ();

  // run length and seed
  int seed = 1;
  int cycles = 40000;

  // what was exercised
  int clock_edges;
  int symbols[4];
  int pd_pulses;
  int pd_pulses_clock_stopped;
  int ready18_drops;
  int checks;
  int failures;

  function automatic int below(int limit);
    return int'($unsigned($random(seed)) % limit);
  endfunction

  // one code in 256 is the reserved one, the rest are spread evenly
  function automatic logic [1:0] next_symbol();
    if (below(256) == 0) return 2'b10;
    case (below(3))
      0: return 2'b01;
      1: return 2'b00;
      default: return 2'b11;
    endcase
  endfunction

  task automatic check(input string where);
    checks++;
    if (sel_a !== model.sel_a || sel_b !== model.sel_b || sym_err !== model.sym_err) begin
      failures++;
      if (failures <= 20)
        $display("mismatch at %0.1f ns, %s: sel_a sel_b sym_err %b %b %b, expected %b %b %b",
                 $realtime, where, sel_a, sel_b, sym_err, model.sel_a, model.sel_b, model.sym_err);
    end
  endtask

  task automatic drive_resets(input logic pd_next, input logic ready18_next);
    pd = pd_next;
    ready18 = ready18_next;
    model.set_inputs(pd_next, ready18_next);
    #0.2 check("after a reset input moved");
  endtask

  // every period of 12.5 ns: edge at 0, check at 1, new symbol at 2, falling edge at 6.25,
  // reset inputs move between 7 and 11, check at 12
  initial begin
    bit clock_running;
    bit stop_clock;
    int pd_left;
    int ready18_left;
    int restart_left;
    bit taken;
    realtime cycle_start;
    symbol_t symbol;

    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("cycles=%d", cycles));
    $display("seed = %0d", seed);

    // power-down first, so the bench starts from a reset sequencer
    #1 drive_resets(1'b1, 1'b1);
    pd_left = 4;
    stop_clock = 1;
    restart_left = 0;
    pd_pulses++;
    pd_pulses_clock_stopped++;
    #11.3;

    for (int cycle = 0; cycle < cycles; cycle++) begin
      cycle_start = $realtime;
      clock_running = !(pd && stop_clock) && restart_left == 0;
      if (restart_left > 0) restart_left--;

      if (clock_running) begin
        clk = 1'b1;
        clock_edges++;
        model.clock_edge(sym, taken, symbol);
        if (taken) symbols[symbol]++;
      end
      #1 check("after the rising edge");
      #1 sym = next_symbol();
      #4.25 clk = 1'b0;
      #0.75;

      // pd pulses, half of them with the clock stopped
      if (pd) begin
        pd_left--;
        if (pd_left == 0) begin
          #(0.1 * below(20)) drive_resets(1'b0, ready18);
          if (stop_clock) restart_left = below(4);
        end
      end else if (below(300) == 0) begin
        pd_left = 1 + below(40);
        stop_clock = below(2);
        pd_pulses++;
        if (stop_clock) pd_pulses_clock_stopped++;
        #(0.1 * below(20)) drive_resets(1'b1, ready18);
      end

      // ready18 drops with the clock running
      if (!ready18) begin
        ready18_left--;
        if (ready18_left == 0) #(0.1 * below(20)) drive_resets(pd, 1'b1);
      end else if (below(500) == 0) begin
        ready18_left = 1 + below(12);
        ready18_drops++;
        #(0.1 * below(20)) drive_resets(pd, 1'b0);
      end

      #(cycle_start + 12.0 - $realtime);
      check("before the rising edge");
      #0.5;
    end

    $display("cycles = %0d", cycles);
    $display("clock_edges = %0d", clock_edges);
    $display("symbols_plus = %0d", symbols[PLUS]);
    $display("symbols_zero = %0d", symbols[ZERO]);
    $display("symbols_minus = %0d", symbols[MINUS]);
    $display("symbols_reserved = %0d", symbols[RESERVED]);
    $display("pd_pulses = %0d", pd_pulses);
    $display("pd_pulses_clock_stopped = %0d", pd_pulses_clock_stopped);
    $display("ready18_drops = %0d", ready18_drops);
    $display("checks = %0d", checks);

    // a run that exercised too little proves nothing, so it stops without a result
    if (symbols[RESERVED] == 0 || pd_pulses_clock_stopped == 0 || ready18_drops == 0 ||
        pd_pulses == pd_pulses_clock_stopped)
      $fatal(1, "the run did not exercise every code and reset case");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
