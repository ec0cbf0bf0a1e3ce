// Controller for d_cosim

`timescale 1ns / 1ps

module ddr_ctrl_cosim (
  input  wire [10:0] din,   // pd, clk, a, b, preset[6:0]
  output wire [11:0] dout   // seg[6:0], bin[3:0], dither
);

  ddr_ctrl controller (
    .clk(din[9]),
    .pd(din[10]),
    .a(din[8]),
    .b(din[7]),
    .preset(din[6:0]),
    .seg(dout[11:5]),
    .bin(dout[4:1]),
    .dither(dout[0])
  );

endmodule
