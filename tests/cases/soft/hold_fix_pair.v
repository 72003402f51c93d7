module hold_fix_pair (in, out);
  input in;
  output out;
  wire n1;

  dly_hf1 chain_1 (.A(in), .X(n1));
  dly_hf2 chain_2 (.A(n1), .X(out));
endmodule
