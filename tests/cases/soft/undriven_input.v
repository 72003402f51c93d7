// S1 of pdly4 is left open.
module undriven_input (in, out);
  input in;
  output out;
  wire n1, n2;

  dly_hf1 first (.A(in), .X(n1));
  dly_hf2 second (.A(n1), .X(n2));
  pdly4 trim (.A(n2), .S0(n1), .S1(), .X(out));
endmodule
