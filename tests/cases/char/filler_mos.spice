* fill_s holding a MOS device
.subckt fill_s VDD VSS
Cw0 VDD VSS 7.015e-17
X0 VSS VSS VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
.ends fill_s
