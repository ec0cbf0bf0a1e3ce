module tiny(a, y);
  input a;
  wire a;
  output y;
  wire y;
  wire mid;
  sky130_fd_sc_hd__clkinv_1 _1_ (
    .A(a),
    .Y(mid)
  );
  nokit_inv_1 _2_ (
    .A(mid),
    .Y(y)
  );
endmodule
