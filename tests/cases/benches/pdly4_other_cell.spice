* dly_hf2, extracted by Magic, in the place of pdly4's netlist
.subckt dly_hf2 A X VDD VDDQ VSS
X0 X A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends dly_hf2
