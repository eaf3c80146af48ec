/* Gate-level test netlist for tools/gates_spice.py, written by hand in the form that Yosys writes */

module small(clk, rst_n, d, sel, q, y);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] d;
  wire [1:0] d;
  input sel;
  wire sel;
  output q;
  wire q;
  output [1:0] y;
  wire [1:0] y;
  wire _0_;
  wire [2:0] state;
  // pins out of the kit's order
  sg13g2_dfrbpq_1 _1_ (
    .D(_0_),
    .RESET_B(rst_n),
    .Q(state[1]),
    .CLK(clk)
  );
  sg13g2_a21oi_1 _2_ (
    .Y(_0_),
    .B1(1'h1),
    .A2(d[0]),
    .A1(state[1])
  );
  sg13g2_mux2_1 \out_mux[1] (
    .S(sel),
    .X(y[1]),
    .A1(d[1]),
    .A0(1'b0)
  );
  assign q = state[1];
  assign y[0] = _0_;
endmodule
