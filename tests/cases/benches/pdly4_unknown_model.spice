* pdly4 built from a device the kit has no model for
.subckt pdly4 A S0 S1 X VDD VDDQ VSS
XMN1 X A VSS VSS sg13_lv_nmos_unknown w=0.30u l=0.13u ng=1 m=1
.ends pdly4
