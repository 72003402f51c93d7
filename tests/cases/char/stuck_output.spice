* dly_hf1 whose output never leaves ground
.subckt dly_hf1 A X VDD VDDQ VSS
c_in A VSS 1f
r_out X VSS 1k
.ends dly_hf1
