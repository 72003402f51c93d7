* fill_s with a third port
.subckt fill_s VDD VDDQ VSS
Cw0 VDD VSS 7.015e-17
.ends fill_s
