* pdly4 whose extraction lost the port S1
.subckt pdly4 A S0 X VDD VDDQ VSS
r1 A X 20k
c_s0 S0 VSS 2f
.ends pdly4
