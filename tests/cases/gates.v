// Three kit cells and a constant
module probe(a, b, y, z);
  input a;
  input b;
  output y;
  output z;
  wire n1;
  wire [1:0] q;
  sg13g2_nand2_1 g1 (
    .A(a),
    .B(b),
    .Y(n1)
  );
  sg13g2_nor2b_1 g2 (
    .A(n1),
    .B_N(1'b1),
    .Y(y)
  );
  sg13g2_dfrbpq_1 \f1[0]  (
    .CLK(a),
    .D(n1),
    .Q(q[0]),
    .RESET_B(1'h1)
  );
  assign z = q[0];
endmodule
