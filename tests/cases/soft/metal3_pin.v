module metal3_pin_block (a, x);
  input a;
  output x;

  metal3_pin upper (.A(a), .X(x));
endmodule
