// A buffer model whose specify delays are fractions of its 1 ns time unit.
`timescale 1ns/1ps

module fractional_buffer (A, X);
  input A;
  output X;

  assign X = A;

  specify
    (A => X) = (0.204, 0.201);
  endspecify
endmodule
