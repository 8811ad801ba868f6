module ashref_trimdec(EN, TRIM0, SEL0, VDD, VSS);
  input EN;
  input TRIM0;
  output SEL0;
  inout VDD;
  inout VSS;
  wire _0_;
  sg13g2_inv_1 _1_ (
    .A(EN),
    .VDD(VDD),
    .VSS(VSS),
    .Y(_0_)
  );
  sg13g2_nor2_1 _2_ (.A(_0_), .B(TRIM0), .Y(SEL0), .VDD(VDD), .VSS(VSS));
endmodule
