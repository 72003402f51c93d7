// Steps the generated trim model through its four codes and logs every edge of X.
`timescale 1ns/1ps

module trim_tb;
  reg A = 1'b0;
  reg S0 = 1'b0;
  reg S1 = 1'b0;
  wire X;

  trim trim_cell (.A(A), .S0(S0), .S1(S1), .X(X));

  // EDGE LOG
  always @(X) $display("code %b%b %b %.3f", S1, S0, X, $realtime);

  // STIMULUS
  // The code settles 10 ns before each pulse on A.
  initial begin
    #10 A = 1'b1;
    #10 A = 1'b0;
    #10 S0 = 1'b1;
    #10 A = 1'b1;
    #10 A = 1'b0;
    #10 S0 = 1'b0;
    S1 = 1'b1;
    #10 A = 1'b1;
    #10 A = 1'b0;
    #10 S0 = 1'b1;
    #10 A = 1'b1;
    #10 A = 1'b0;
    #10 $finish;
  end
endmodule
