* dly_hf1 with a port that char does not drive
.subckt dly_hf1 A X VDD VDDQ VSS TRIM
c_in A VSS 1f
r_out X A 1k
.ends dly_hf1
