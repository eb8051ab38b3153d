/* Mapped netlist in the form of write_verilog -noattr */

module small(clk, rst_n, d, sel, q, \flag[0] );
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input d;
  wire d;
  input [1:0] sel;
  wire [1:0] sel;
  output [1:0] q;
  wire [1:0] q;
  output \flag[0] ;
  wire \flag[0] ;
  wire _0_;
  wire \state[0] ;
  wire State0;
  wire [1:0] bus;
  sg13g2_inv_1 _1_ (
    .A(d),
    .Y(_0_)
  );
  sg13g2_dfrbp_1 \reg[0] (
    .CLK(clk),
    .D(_0_),
    .Q(q[0]),
    .Q_N(\state[0] ),
    .RESET_B(rst_n)
  );
  sg13g2_nand2_1 _2_ (
    .A(sel[0]),
    .B(sel[1]),
    .Y(bus[1])
  );
  sg13g2_nor2_1 _3_ (
    .A(bus[1]),
    .B(\state[0] ),
    .Y(State0)
  );
  sg13g2_buf_1 _4_ (
    .A(State0),
    .X(q[1])
  );
  sg13g2_tielo _5_ (
    .L_LO(\flag[0] )
  );
endmodule
