* fill_s holding a resistor between its rails
.subckt fill_s VDD VSS
Cw0 VDD VSS 7.015e-17
R0 VDD VSS 1e9
.ends fill_s
