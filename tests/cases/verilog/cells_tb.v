// Pulses A of the committed hold-fix models, and of pdly4 at codes 01 and 10, and logs every output edge.
`timescale 1ns/1ps

module cells_tb;
  reg A = 1'b0;
  reg S0 = 1'b1;
  reg S1 = 1'b0;
  wire hold_1;
  wire hold_2;
  wire trimmed;

  dly_hf1 hold_1_cell (.A(A), .X(hold_1));
  dly_hf2 hold_2_cell (.A(A), .X(hold_2));
  pdly4 trim_cell (.A(A), .S0(S0), .S1(S1), .X(trimmed));

  // EDGE LOG
  always @(hold_1) $display("dly_hf1 %b %.3f", hold_1, $realtime);
  always @(hold_2) $display("dly_hf2 %b %.3f", hold_2, $realtime);
  always @(trimmed) $display("pdly4 %b%b %b %.3f", S1, S0, trimmed, $realtime);

  // STIMULUS
  // The code turns from 01 to 10 while A is low, 10 ns before the second pulse.
  initial begin
    #10 A = 1'b1;
    #10 A = 1'b0;
    #10 S0 = 1'b0;
    S1 = 1'b1;
    #10 A = 1'b1;
    #10 A = 1'b0;
    #10 $finish;
  end
endmodule
