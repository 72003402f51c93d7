// Pulses A of pdly4 at each code and with S0, S1 or both at x or z, and logs every edge of X.
`timescale 1ns/1ps

module unknown_select_tb;
  reg A = 1'b0;
  reg S0 = 1'b0;
  reg S1 = 1'b0;
  wire X;

  pdly4 trim_cell (.A(A), .S0(S0), .S1(S1), .X(X));

  // EDGE LOG
  always @(X) $display("code %b%b %b %.3f", S1, S0, X, $realtime);

  // STIMULUS
  // The selects settle 10 ns before each pulse on A, and a pulse takes 30 ns in all.
  task pulse(input select_1, input select_0);
    begin
      S1 = select_1;
      S0 = select_0;
      #10 A = 1'b1;
      #10 A = 1'b0;
      #10;
    end
  endtask

  initial begin
    #10;

    // KNOWN CODES
    pulse(1'b0, 1'b0);
    pulse(1'b0, 1'b1);
    pulse(1'b1, 1'b0);
    pulse(1'b1, 1'b1);

    // ONE SELECT AT X
    pulse(1'b0, 1'bx);
    pulse(1'b1, 1'bx);
    pulse(1'bx, 1'b0);
    pulse(1'bx, 1'b1);

    // ONE SELECT AT Z
    pulse(1'b0, 1'bz);
    pulse(1'b1, 1'bz);
    pulse(1'bz, 1'b0);
    pulse(1'bz, 1'b1);

    // BOTH SELECTS UNKNOWN
    pulse(1'bx, 1'bx);
    pulse(1'bz, 1'bz);
    pulse(1'bx, 1'bz);
    pulse(1'bz, 1'bx);
    $finish;
  end
endmodule
