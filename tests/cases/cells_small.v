module tiny(a, y, one);
  input a;
  wire a;
  output y;
  wire y;
  output one;
  wire one;
  wire \mid[0] ;
  sky130_fd_sc_hd__clkinv_1 _1_ (
    .A(a),
    .Y(\mid[0] )
  );
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(\mid[0] ),
    .B(one),
    .Y(y)
  );
  sky130_fd_sc_hd__conb_1 _3_ (
    .HI(one)
  );
endmodule
