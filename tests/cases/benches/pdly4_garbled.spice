* pdly4, extracted by Magic
.subckt pdl~4 A S0 S1 X VDD VDDQ VSS
X0 m2 t1 VDDQ VDD sg13_lv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X1 `?m2 t1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
