// The connections of dly_hf2 lack their comma.
module garbled (in, sel, out);
  input in, sel;
  output out;
  wire n1, n2;

  dly_hf1 first (.A(in), .X(n1));
  dly_hf2 second (.A(n1) .X(n2));
  pdly4 trim (.A(n2), .S0(n1), .S1(sel), .X(out));
endmodule
