module small(clk, d, rst_n, q);
  input clk;
  wire clk;
  input d;
  wire d;
  input rst_n;
  wire rst_n;
  output q;
  wire q;
  sg13g2_dfrbp_1 _0_ (
    .CLK(clk),
    .D(d),
    .Q(q),
    .Q_N(),
    .RESET_B(rst_n)
  );
endmodule
