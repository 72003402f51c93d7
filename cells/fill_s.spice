.subckt fill_s VDD VSS
.ends fill_s
