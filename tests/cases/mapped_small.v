/* a small mapped netlist in the form Yosys writes */
module small(clk, \d[0] , \d[1] , q);
  input clk;
  wire clk;
  input \d[0] ;
  wire \d[0] ;
  input \d[1] ;
  wire \d[1] ;
  output q;
  wire q;
  wire _0_;
  wire \u_core.state ;
  sg13g2_nand2_1 _1_ (
    .A(\d[0] ),
    .B(\d[1] ),
    .Y(_0_)
  );
  sg13g2_dfrbpq_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(\u_core.state ),
    .RESET_B(\d[1] )
  );
  sg13g2_inv_1 _3_ (
    .A(\u_core.state ),
    .Y(q)
  );
endmodule
