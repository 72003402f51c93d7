// spur reads n1 and drives a wire that no cell reads.
module off_path (in, sel, out);
  input in, sel;
  output out;
  wire n1, n2, spare;

  dly_hf1 first (.A(in), .X(n1));
  dly_hf2 spur (.A(n1), .X(spare));
  dly_hf2 second (.A(n1), .X(n2));
  pdly4 trim (.A(n2), .S0(sel), .S1(sel), .X(out));
endmodule
