.subckt pdly4 A S0 S1 X VDD VDDQ VSS

* TAP 0 DRIVER
* Tap 0's driver is the input buffer. It equals every other tap's driver, so
* tap 0 sees the edge that the others see.
* The tap drivers' PMOS are 0.32 um wide. A's sharp edge turns tap 0's driver on
* at once, and this width keeps its peak 30% under sg13g2_dlygate4sd3_1's, the
* lowest of the reference chains. The pass legs share the diffusion and width.
XMNG0 t0 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPG0 t0 A VDDQ VDD sg13_lv_pmos w=0.32u l=0.13u ng=1 m=1

* LINE
* Stage k opens with a NOR of tap k-1 and leg k-1's select. The stage after the
* selected tap holds its middle node low and its tap high, so no later stage
* switches and the output stage never charges X while the line still runs.
XMNF1 m1 t0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMNS1 m1 sel0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPF1 m1 t0 pf1 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMPS1 pf1 sel0 VDDQ VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMNG1 t1 m1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPG1 t1 m1 VDDQ VDD sg13_lv_pmos w=0.32u l=0.13u ng=1 m=1

XMNF2 m2 t1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMNS2 m2 sel1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPF2 m2 t1 pf2 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMPS2 pf2 sel1 VDDQ VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMNG2 t2 m2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPG2 t2 m2 VDDQ VDD sg13_lv_pmos w=0.32u l=0.13u ng=1 m=1

XMNF3 m3 t2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMNS3 m3 sel2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPF3 m3 t2 pf3 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMPS3 pf3 sel2 VDDQ VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMNG3 t3 m3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPG3 t3 m3 VDDQ VDD sg13_lv_pmos w=0.32u l=0.13u ng=1 m=1

* DUMMY LOAD ON TAP 3
* It stops at code 11, as the stage after every other selected tap does.
XMNF4 m4 t3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMNS4 m4 sel3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPF4 m4 t3 pf4 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMPS4 pf4 sel3 VDDQ VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1

* DECODE
* Each leg decodes its own code and inverts a select where it needs to, so that
* only S0 and S1 run the length of the cell.
* Its sources sit on VDDQ like every other source of the cell, since a delay
* cell touches VDD only through its n-well tap.
XMNE0H sel0 S1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMNE0L sel0 S0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPE0H e0 S1 VDDQ VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMPE0L sel0 S0 e0 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMNI0 selb0 sel0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPI0 selb0 sel0 VDDQ VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1

XMNR1 r1 S0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPR1 r1 S0 VDDQ VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMNE1H sel1 S1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMNE1L sel1 r1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPE1H e1 S1 VDDQ VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMPE1L sel1 r1 e1 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMNI1 selb1 sel1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPI1 selb1 sel1 VDDQ VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1

XMNR2 r2 S1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPR2 r2 S1 VDDQ VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMNE2H sel2 r2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMNE2L sel2 S0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPE2H e2 r2 VDDQ VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMPE2L sel2 S0 e2 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMNI2 selb2 sel2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPI2 selb2 sel2 VDDQ VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1

XMNE3H f3 S1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMNE3L selb3 S0 f3 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPE3H selb3 S1 VDDQ VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMPE3L selb3 S0 VDDQ VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMNI3 sel3 selb3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPI3 sel3 selb3 VDDQ VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1

* PASS LEGS
XMNT0 t0 sel0 y VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPT0 t0 selb0 y VDD sg13_lv_pmos w=0.32u l=0.13u ng=1 m=1
XMNT1 t1 sel1 y VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPT1 t1 selb1 y VDD sg13_lv_pmos w=0.32u l=0.13u ng=1 m=1
XMNT2 t2 sel2 y VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPT2 t2 selb2 y VDD sg13_lv_pmos w=0.32u l=0.13u ng=1 m=1
XMNT3 t3 sel3 y VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPT3 t3 selb3 y VDD sg13_lv_pmos w=0.32u l=0.13u ng=1 m=1

* OUTPUT STAGE
* A NOR of y with itself, so that tile 0 holds the same columns as every stage
* and tap 0's wire equals the others.
XMNO X y VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=2 m=1
XMPO X y po VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMPOS po y VDDQ VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1

.ends pdly4
