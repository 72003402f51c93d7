// n1 fans out to dly_hf2 and to S0 of pdly4, and the port sel drives S1.
module connected (in, sel, out);
  input in, sel;
  output out;
  wire n1, n2;

  dly_hf1 first (.A(in), .X(n1));
  dly_hf2 second (.A(n1), .X(n2));
  pdly4 trim (.A(n2), .S0(n1), .S1(sel), .X(out));
endmodule
