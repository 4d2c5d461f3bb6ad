/* a small gate netlist in the form that Yosys writes, with a bus, an escaped name, a tie cell and constants */
module small(clk, rst_n, d, q, flag, zero);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] d;
  wire [1:0] d;
  output [1:0] q;
  wire [1:0] q;
  output flag;
  wire flag;
  output zero;
  wire zero;
  wire _0_;
  wire one;
  wire [1:0] \sum.inner ;
  sg13g2_nand2_1 _1_ (
    .A(d[1]),
    .B(\sum.inner [0]),
    .Y(_0_)
  );
  sg13g2_dfrbpq_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(q[1]),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbp_1 _3_ (
    .CLK(clk),
    .D(d[0]),
    .Q(q[0]),
    .Q_N(),
    .RESET_B(one)
  );
  sg13g2_tiehi _4_ (
    .L_HI(one)
  );
  sg13g2_inv_1 _5_ (
    .A(d[0]),
    .Y(\sum.inner [0])
  );
  sg13g2_xor2_1 _6_ (
    .A(1'b1),
    .B(q[0]),
    .X(\sum.inner [1])
  );
  assign flag = \sum.inner [1];
  assign zero = 1'b0;
endmodule
