.subckt fill_s A VDD VSS
.ends fill_s
