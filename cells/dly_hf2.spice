.subckt dly_hf2 A X VDD VDDQ VSS

* STAGE 1
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP1 n1 A VDDQ VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1

* STAGE 2
XMN2 x_s1 n1 VSS VSS sg13_lv_nmos w=0.30u l=0.50u ng=1 m=1
XMN3 X n1 x_s1 VSS sg13_lv_nmos w=0.30u l=0.50u ng=1 m=1
XMP2 x_s2 n1 VDDQ VDD sg13_lv_pmos w=0.75u l=0.50u ng=1 m=1
XMP3 X n1 x_s2 VDD sg13_lv_pmos w=0.75u l=0.50u ng=1 m=1

.ends dly_hf2
