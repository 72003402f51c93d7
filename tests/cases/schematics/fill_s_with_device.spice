.subckt fill_s VDD VSS
XMN1 VSS VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends fill_s
