/* two cells in the form that Yosys writes */

module pair(clk, rst_n, d, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] d;
  wire [1:0] d;
  output q;
  wire q;
  wire _0_;
  wire \state[0] ;
  sg13g2_nand5_1 _1_ (
    .B(d[1]),
    .A(d[0]),
    .Y(_0_)
  );
  sg13g2_dfrbpq_1 \reg[0]  (
    .RESET_B(rst_n),
    .D(_0_),
    .Q(\state[0] ),
    .CLK(clk)
  );
  assign q = \state[0] ;
endmodule
