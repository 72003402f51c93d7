// Hold-fix delay dly_hf2, functional model.
module dly_hf2 (A, X);
  input A;
  output X;

  assign X = A;
endmodule
