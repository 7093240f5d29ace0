module trim_ctrl (input logic clk
endmodule
