/* Gate-level test netlist for tools/gates_spice.py: a top over the block in gates_small.v, written by hand in the form that Yosys writes */

module top(clk, rst_n, d, en, q, y);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] d;
  wire [1:0] d;
  input en;
  wire en;
  output q;
  wire q;
  output [1:0] y;
  wire [1:0] y;
  wire sel;
  // pins out of the block's order, and d's bits crossed
  small part (
    .y(y),
    .q(q),
    .sel(sel),
    .d({ d[0], d[1] }),
    .rst_n(rst_n),
    .clk(clk)
  );
  sg13g2_and2_1 hold (
    .X(sel),
    .A(en),
    .B(rst_n)
  );
endmodule
