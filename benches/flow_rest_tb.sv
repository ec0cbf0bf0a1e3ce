// Routed controller at rest in the deadband, for its switching activity
// The beat advances one quarter boundary at a time with a period of 256 cycles, four times the
// deadband's 64, so every change comes after the timeout and takes no step. The dump covers
// eight beats after 512 cycles of settling. PERIOD_NS is the clock period.

`timescale 1ns / 1ps

module flow_rest_tb;

  parameter real PERIOD_NS = 6.667;
  localparam int BEAT = 256;
  localparam int TAP = 51;   // 72 degrees of the beat

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic       a = 1'b0;
  logic       b = 1'b0;
  logic [6:0] preset = 7'd40;
  logic [6:0] seg;
  logic [3:0] bin;
  logic       dither;
  int         count = 0;
  int         changes = 0;

  ddr_ctrl dut (.clk(clk), .pd(pd), .a(a), .b(b), .preset(preset), .seg(seg), .bin(bin),
                .dither(dither));

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // OUT phase falls by one 256th of a beat per cycle, sampled at the two taps
  always @(posedge clk) begin
    count <= count + 1;
    a <= ((BEAT - count % BEAT) % BEAT) < BEAT / 2;
    b <= ((BEAT - (count + TAP) % BEAT) % BEAT) < BEAT / 2;
    if (count >= 512 && {a, b} != {((BEAT - count % BEAT) % BEAT) < BEAT / 2,
                                  ((BEAT - (count + TAP) % BEAT) % BEAT) < BEAT / 2})
      changes <= changes + 1;
  end

  initial begin
    #(2.0 * PERIOD_NS) pd = 1'b0;
    repeat (512) @(posedge clk);
    $dumpfile("rest.vcd");
    $dumpvars(0, flow_rest_tb.dut);
    repeat (8 * BEAT) @(posedge clk);
    $display("rest: %0d changes, code %0d", changes, 16 * (seg[0] + seg[1] + seg[2] + seg[3] + seg[4]
                                                           + seg[5] + seg[6]) + bin);
    $finish;
  end

endmodule
