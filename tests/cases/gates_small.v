/* Small mapped netlist for the converter's tests */

module small(\Y[0] , \Y[1] , A, B, CLK);
  output \Y[0] ;
  wire \Y[0] ;
  output \Y[1] ;
  wire \Y[1] ;
  input A;
  wire A;
  input B;
  wire B;
  input CLK;
  wire CLK;
  wire _1_;
  wire state;
  sg13g2_nand2_1 _2_ (
    .A(A),
    .B(B),
    .Y(_1_)
  );
  sg13g2_dfrbpq_1 _3_ (
    .CLK(CLK),
    .D(_1_),
    .Q(state),
    .RESET_B(A)
  );
  assign \Y[0] = state;
  assign \Y[1] = _1_;
endmodule
