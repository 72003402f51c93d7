// select reaches out through S0 of pdly4, but only the port sel drives it.
module off_path_from_sel (in, sel, out);
  input in, sel;
  output out;
  wire n1, n2;

  dly_hf1 first (.A(in), .X(n1));
  dly_hf2 select (.A(sel), .X(n2));
  pdly4 trim (.A(n1), .S0(n2), .S1(sel), .X(out));
endmodule
