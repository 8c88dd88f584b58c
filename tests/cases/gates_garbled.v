// Three kit cells and a constant, cut off inside an instance
module probe(a, b, y, z);
  input a;
  input b;
  output y;
  output z;
  wire n1;
  sg13g2_nand2_1 g1 (
    .A(a),
    .B(b),
    .Y(n1)
  );
  sg13g2_nor2b_1 g2 (
    .A(n1),
    .B_N(1'b
