// trim_ctrl with code left out of the reset, for the reset test's own test.
module trim_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       start,
  input  logic       osc,
  output logic [6:0] code,
  output logic       done,
  output logic       fail
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      done <= 1'b0;
      fail <= 1'b0;
    end else begin
      done <= done;
      fail <= fail;
    end
  end

  always_ff @(posedge clk)
    if (en && start) code <= code + 7'd1;

endmodule
