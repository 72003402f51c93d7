// The output port tap is declared and nothing drives it.
module dangling_output (in, out, tap);
  input in;
  output out, tap;
  wire n1;

  dly_hf1 first (.A(in), .X(n1));
  dly_hf2 second (.A(n1), .X(out));
endmodule
