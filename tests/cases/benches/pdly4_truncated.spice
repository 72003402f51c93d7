* pdly4, extracted by Magic
.subckt pdly4 A S0 S1 X VDD VDDQ VSS
X0 m2 t1 VDDQ VDD sg13_lv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X1 m2 t1 VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.3u l=0.1