// Reset test of trim_ctrl, counting outputs that are X or Z once rst_n has been asserted.
`timescale 1ns / 1ps

module trim_ctrl_reset_tb;

  localparam real CLK_HALF      = 31.25;   // 16 MHz
  localparam int  OSC_HALF      = 16;      // clk cycles, 500 kHz
  localparam int  RESET_CYCLES  = 8;
  localparam int  CHECK_CYCLES  = 4000;    // reaches MEASURE when osc toggles

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       start = 1'b0;
  logic       osc = 1'b0;
  logic [6:0] code;
  logic       done;
  logic       fail;

  int unknown_outputs = 0;
  int samples = 0;
  bit checking = 1'b0;
  bit toggling = 1'b0;

  trim_ctrl dut (.clk, .rst_n, .en, .start, .osc, .code, .done, .fail);

  always #CLK_HALF clk = ~clk;

  // OSCILLATOR
  // osc is offset from clk by a third of a cycle so that its edges never coincide with clk.
  initial begin
    #(CLK_HALF * 2.0 / 3.0);
    forever begin
      repeat (OSC_HALF) #(CLK_HALF * 2.0);
      if (toggling) osc = ~osc;
    end
  end

  // CHECKER
  task automatic check_outputs(input string edge_name);
    if (!checking) return;
    samples++;
    if ($isunknown(code)) begin
      unknown_outputs++;
      $display("unknown t=%0t %s code=%b", $time, edge_name, code);
    end
    if ($isunknown(done)) begin
      unknown_outputs++;
      $display("unknown t=%0t %s done=%b", $time, edge_name, done);
    end
    if ($isunknown(fail)) begin
      unknown_outputs++;
      $display("unknown t=%0t %s fail=%b", $time, edge_name, fail);
    end
  endtask

  always @(posedge clk) #1 check_outputs("rise");
  always @(negedge clk) #1 check_outputs("fall");

  // CASES
  task automatic run_case(input bit en_value, input bit start_value, input bit osc_toggling);
    checking = 1'b0;
    en       = en_value;
    start    = start_value;
    toggling = osc_toggling;
    if (!osc_toggling) osc = 1'b0;

    #7 rst_n = 1'b0;
    #1 checking = 1'b1;
    repeat (RESET_CYCLES) @(posedge clk);

    // Release away from both clk edges to avoid a recovery race in the model.
    #13 rst_n = 1'b1;
    repeat (CHECK_CYCLES) @(posedge clk);
    $display("case en=%0d start=%0d toggling=%0d code=%0d done=%b fail=%b", en_value, start_value,
             osc_toggling, code, done, fail);
  endtask

  initial begin
    run_case(1'b0, 1'b0, 1'b0);
    run_case(1'b0, 1'b1, 1'b1);
    run_case(1'b1, 1'b1, 1'b0);
    run_case(1'b1, 1'b1, 1'b1);
    run_case(1'b1, 1'b0, 1'b1);
    checking = 1'b0;

    if (samples == 0) $fatal(1, "no output was sampled");
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
