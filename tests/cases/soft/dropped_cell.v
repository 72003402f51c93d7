// The block netlist of a library of dly_hf1, dly_hf2 and fill_s with every dly_hf2 dropped.
module indels_soft (in, out);
  input in;
  output out;
  wire n1, n2;

  dly_hf1 chain_1 (.A(in), .X(n1));
  dly_hf1 chain_3 (.A(n1), .X(n2));
  dly_hf1 chain_5 (.A(n2), .X(out));
endmodule
