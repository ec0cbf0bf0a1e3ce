// Controller for d_cosim

`timescale 1ns / 1ps

module ddr_ctrl_cosim (
  input  wire [10:0] din,   // pd, clk, a, b, preset[6:0]
  output wire [23:0] dout   // seg[6:0], fine[14:0], dither, drive
);

  ddr_ctrl controller (
    .clk(din[9]),
    .pd(din[10]),
    .a(din[8]),
    .b(din[7]),
    .preset(din[6:0]),
    .seg(dout[23:17]),
    .fine(dout[16:2]),
    .dither(dout[1]),
    .drive(dout[0])
  );

endmodule
