* pdly4 with an .ends of no subcircuit
.subckt pdly4 A S0 S1 X VDD VDDQ VSS
XMN1 X A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends pdly4
.ends
