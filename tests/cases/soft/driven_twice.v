// Both delay cells drive n1.
module driven_twice (in, sel, out);
  input in, sel;
  output out;
  wire n1;

  dly_hf1 first (.A(in), .X(n1));
  dly_hf2 second (.A(in), .X(n1));
  pdly4 trim (.A(n1), .S0(sel), .S1(sel), .X(out));
endmodule
