module pin_cells (a, x);
  input a;
  output x;
  wire n1;

  on_track good (.A(a), .X(n1));
  just_off_track shifted (.A(n1), .X(x));
endmodule
