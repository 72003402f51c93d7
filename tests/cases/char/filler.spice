* fill_s as Magic extracts it, with a capacitor continued on a second line
.subckt fill_s VDD VSS
Cw0 VDD VSS
+ 7.015e-17
.ends fill_s
