// Testbench for trim_ctrl with a behavioural oscillator and plusarg-driven disturbances.
`timescale 1ns / 1ps

module trim_ctrl_tb;

  // CLOCK AND PLANT
  localparam real CLK_PERIOD = 62.5;     // 16 MHz
  localparam real C_FIXED    = 6.15;     // pF per side at code 0
  localparam real C_STEP     = 0.0416;   // pF per code step
  localparam real T_TARGET   = 2000.0;   // 500 kHz

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       start = 1'b0;
  logic       osc = 1'b0;
  logic [6:0] code;
  logic       done;
  logic       fail;

  trim_ctrl dut (.*);

  always #(CLK_PERIOD / 2.0) clk = ~clk;

  // OPTIONS
  real    target = 44.5;          // code at which the oscillator runs at 500 kHz
  real    fixed_period = 0.0;     // ns, overrides the code when positive
  real    phase = 137.0;          // ns before the first osc edge
  real    gap = 40000.0;          // ns of missing osc
  real    en_low = 20000.0;       // ns of en low
  real    limit = 3.0e6;          // ns of simulated time at most
  integer gap_edge = -1;          // edges counted from the start of the search
  integer glitch_edge = -1;
  integer glitch_count = 1;
  integer dead_edge = -1;         // 0 keeps osc still from the start
  integer en_low_edge = -1;
  integer after_done = 0;
  integer split = -1;             // step table: count_below up to this code, count_above past it
  integer count_below = 510;
  integer count_above = 514;
  integer inject_x = 0;           // forces code unknown once to prove the monitor

  initial begin
    void'($value$plusargs("target=%f", target));
    void'($value$plusargs("fixed_period=%f", fixed_period));
    void'($value$plusargs("phase=%f", phase));
    void'($value$plusargs("gap=%f", gap));
    void'($value$plusargs("en_low=%f", en_low));
    void'($value$plusargs("limit=%f", limit));
    void'($value$plusargs("gap_edge=%d", gap_edge));
    void'($value$plusargs("glitch_edge=%d", glitch_edge));
    void'($value$plusargs("glitch_count=%d", glitch_count));
    void'($value$plusargs("dead_edge=%d", dead_edge));
    void'($value$plusargs("en_low_edge=%d", en_low_edge));
    void'($value$plusargs("after_done=%d", after_done));
    void'($value$plusargs("split=%d", split));
    void'($value$plusargs("count_below=%d", count_below));
    void'($value$plusargs("count_above=%d", count_above));
    void'($value$plusargs("inject_x=%d", inject_x));
    $display({"config target=%0.4f fixed_period=%0.4f phase=%0.4f gap=%0.4f en_low=%0.4f limit=%0.4f",
              " gap_edge=%0d glitch_edge=%0d glitch_count=%0d dead_edge=%0d en_low_edge=%0d",
              " after_done=%0d split=%0d count_below=%0d count_above=%0d inject_x=%0d"},
             target, fixed_period, phase, gap, en_low, limit, gap_edge, glitch_edge, glitch_count,
             dead_edge, en_low_edge, after_done, split, count_below, count_above, inject_x);
  end

  function automatic real osc_period(input logic [6:0] value);
    if (fixed_period > 0.0)
      return fixed_period;
    if (split >= 0)
      return ((value <= split) ? count_below : count_above) * CLK_PERIOD / 16.0;
    return T_TARGET * (C_FIXED + C_STEP * value) / (C_FIXED + C_STEP * target);
  endfunction

  // OSCILLATOR
  // The period is taken from the code at each rising edge, so a code change
  // lands one period late as in the analog core.
  integer edge_count = 0;
  logic   counting = 1'b0;
  real    period;
  real    last_rise = 0.0;
  event   never;

  always @(posedge start) begin
    edge_count = 0;
    counting = 1'b1;
    $display("start t=%0.1f", $realtime);
  end

  initial begin
    #(phase);
    forever begin
      if (dead_edge >= 0 && counting && edge_count >= dead_edge) begin
        $display("stop t=%0.1f edge=%0d", last_rise, edge_count);
        @(never);
      end
      period = osc_period(code);
      osc = 1'b1;
      last_rise = $realtime;
      if (counting)
        edge_count = edge_count + 1;
      if (counting && glitch_edge >= 0 && edge_count >= glitch_edge
          && edge_count < glitch_edge + glitch_count) begin
        #(300.0) osc = 1'b0;
        #(100.0) osc = 1'b1;
        #(period / 2.0 - 400.0) osc = 1'b0;
      end else begin
        #(period / 2.0) osc = 1'b0;
      end
      #(period / 2.0);
      if (counting && edge_count == gap_edge)
        #(gap);
    end
  end

  // STIMULUS
  initial begin
    #(1000.0) rst_n = 1'b1;
    #(3000.0) en = 1'b1;
    #(2000.0) start = 1'b1;
    if (inject_x != 0) begin
      #(10000.0) force code = 'x;
      #(200.0) release code;
    end
  end

  always @(posedge osc) begin
    if (counting && edge_count == en_low_edge) begin
      en = 1'b0;
      #(en_low) en = 1'b1;
    end
  end

  // MONITORS
  integer unknown = 0;
  logic   released = 1'b0;

  always @(posedge rst_n) begin
    #(1.0);
    released = 1'b1;
    $display("reset t=%0.1f edge=%0d code=%0d done=%b fail=%b", $realtime, edge_count, code, done, fail);
  end

  always @(negedge rst_n) released = 1'b0;

  always @(posedge clk) begin
    if (released && (^{code, done, fail} === 1'bx))
      unknown = unknown + 1;
  end

  always @(code or done or fail) begin
    if (released)
      $display("event t=%0.1f edge=%0d code=%0d done=%b fail=%b", $realtime, edge_count, code, done, fail);
  end

  always @(en) begin
    if (released)
      $display("en t=%0.1f edge=%0d value=%b", $realtime, edge_count, en);
  end

  // ENDING
  task automatic finish_run;
    $display("final t=%0.1f edge=%0d code=%0d done=%b fail=%b unknown=%0d",
             $realtime, edge_count, code, done, fail, unknown);
    $finish;
  endtask

  initial begin
    #(limit);
    finish_run();
  end

  initial begin
    wait (released && (done === 1'b1 || fail === 1'b1));
    if (after_done != 0 && done === 1'b1) begin
      #(10000.0) en = 1'b0;
      #(50000.0) en = 1'b1;
      #(300000.0);
      $display("hold t=%0.1f code=%0d done=%b fail=%b", $realtime, code, done, fail);
      rst_n = 1'b0;
      #(1000.0) rst_n = 1'b1;
      #(10.0);
      wait (done === 1'b1 || fail === 1'b1);
    end
    #(50000.0);
    finish_run();
  end

endmodule
