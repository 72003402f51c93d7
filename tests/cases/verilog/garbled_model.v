// A buffer model whose specify path lacks its closing parenthesis.
`timescale 1ps/1ps

module garbled_buffer (A, X);
  input A;
  output X;

  assign X = A;

  specify
    (A => X) = (204, 201;
  endspecify
endmodule
