// Controller reset test

`timescale 1ns / 1ps

module ddr_ctrl_reset_tb;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       pd = 1'b0;
  logic       a = 1'b1;
  logic       b = 1'b0;
  logic [6:0] preset = 7'd37;
  logic [6:0] seg;
  logic [3:0] bin;
  logic       dither;

  ddr_ctrl dut (
    .clk(clk), .pd(pd), .a(a), .b(b), .preset(preset),
    .seg(seg), .bin(bin), .dither(dither)
  );

  int unknowns = 0;
  int points = 0;

  always begin
    #3;
    if (clock_on || clk) clk = ~clk;
  end

  // Drift the beat downward after release
  int count = 0;
  always @(posedge clk) begin
    count <= count + 1;
    if (count % 7 == 0) {a, b} <= {~b, a};
  end

  task automatic probe(input string where);
    logic [11:0] enables = {seg, bin, dither};
    int bad = 0;
    for (int i = 0; i < 12; i++) if (enables[i] !== 1'b0 && enables[i] !== 1'b1) bad++;
    unknowns += bad;
    points++;
    $display("%s: enables %b %b %b, %0d unknown", where, seg, bin, dither, bad);
  endtask

  initial begin
    $display("power-up enables %b %b %b", seg, bin, dither);

    // Assert pd with no clock
    #5 pd = 1'b1;
    #1 probe("pd asserted");
    #20 probe("pd held");

    // Release, then start the clock
    pd = 1'b0;
    #5 probe("pd released");
    clock_on = 1'b1;
    for (int edge_count = 1; edge_count <= 6; edge_count++) begin
      @(negedge clk);
      probe($sformatf("edge %0d", edge_count));
    end
    repeat (200) @(negedge clk);
    probe("edge 206");

    // Power down while clocked
    #1 pd = 1'b1;
    #0.5 probe("pd while clocked");

    $display("points = %0d", points);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
