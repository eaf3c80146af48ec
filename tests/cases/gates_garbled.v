module small(a, y);
  input a;
  wire a;
  output y;
  wire y;
  sg13g2_inv_1 _1_ (
    .A(a)
    .Y(y)
  );
endmodule
