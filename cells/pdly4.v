// X follows A, since S0 and S1 set only how long it takes.
`timescale 1ns/1ps

module pdly4 (A, S0, S1, X);
  input A;
  input S0;
  input S1;
  output X;

  assign X = A;
endmodule
