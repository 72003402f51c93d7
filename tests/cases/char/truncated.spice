* dly_hf1 cut off in the middle of a device line, as a full disk leaves a file
.subckt dly_hf1 A X VDD VDDQ VSS
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP1 n1 A VDDQ VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN2 X n1 VSS VSS sg13_lv_nmos w=0.3