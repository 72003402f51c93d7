module longer_path_first (a, b, x, y);
  input a, b;
  output x, y;

  dly_hf2 slow (.A(a), .X(x));
  dly_hf1 fast (.A(b), .X(y));
endmodule
