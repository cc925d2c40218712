/* small gate netlist with a bus, escaped names, a constant, an assign and an open output */
module tiny(a, b, y, q);
  input [1:0] a;
  input b;
  output y;
  output q;
  wire \n[0] ;
  wire _1_;
  (* src = "tiny.sv:4.5" *)
  sg13g2_nand2_1 _2_ (
    .A(a[0]),
    .B(a[1]),
    .Y(\n[0] )
  );
  sg13g2_inv_1 \inv$x  (
    .A(\n[0] ),
    .Y(_1_)
  );
  sg13g2_dfrbp_1 ff (
    .CLK(b),
    .D(_1_),
    .RESET_B(1'b1),
    .Q(q)
  );
  assign y = _1_;
endmodule
