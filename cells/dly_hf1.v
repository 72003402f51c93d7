// Hold-fix delay dly_hf1, functional model.
module dly_hf1 (A, X);
  input A;
  output X;

  assign X = A;
endmodule
