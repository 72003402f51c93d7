* sg13g2_inv_1 as two of the kit's devices, for benches that need only its edge
.subckt sg13g2_inv_1 Y A VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends sg13g2_inv_1
