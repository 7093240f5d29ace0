// Vector ports around trim_ctrl for an ngspice d_cosim instance.
`timescale 1ns / 1ps

module trim_ctrl_cosim (
  input  logic [4:0] din,   // {osc, start, en, rst_n, clk}
  output logic [8:0] dout   // {fail, done, code}
);

  trim_ctrl core (
    .clk   (din[0]),
    .rst_n (din[1]),
    .en    (din[2]),
    .start (din[3]),
    .osc   (din[4]),
    .code  (dout[6:0]),
    .done  (dout[7]),
    .fail  (dout[8])
  );

endmodule
