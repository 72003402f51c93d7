* pdly4 whose first subcircuit lost its .ends
.subckt pdly4_stage A X VDD VSS
XMN1 X A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.subckt pdly4 A S0 S1 X VDD VDDQ VSS
Xstage A X VDD VSS pdly4_stage
.ends pdly4
