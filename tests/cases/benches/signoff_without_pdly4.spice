* signoff's netlist of the trim bench, which lost pdly4
.subckt sg13g2_inv_1 Y A VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends sg13g2_inv_1

.subckt dly_hf2 A X VDD VDDQ VSS
XMN1 X A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends dly_hf2
