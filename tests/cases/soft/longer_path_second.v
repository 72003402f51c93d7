module longer_path_second (a, b, x, y);
  input a, b;
  output x, y;

  dly_hf1 fast (.A(a), .X(x));
  dly_hf2 slow (.A(b), .X(y));
endmodule
