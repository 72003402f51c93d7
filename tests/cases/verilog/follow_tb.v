// Toggles A of the generated buffer and inverter and logs every output edge.
`timescale 1ns/1ps

module follow_tb;
  reg A = 1'b0;
  wire buffered;
  wire inverted;

  buffer buffer_cell (.A(A), .X(buffered));
  inverter inverter_cell (.A(A), .X(inverted));

  // EDGE LOG
  always @(buffered) $display("buffer %b %.3f", buffered, $realtime);
  always @(inverted) $display("inverter %b %.3f", inverted, $realtime);

  // STIMULUS
  initial begin
    #10 A = 1'b1;
    #10 A = 1'b0;
    #10 $finish;
  end
endmodule
