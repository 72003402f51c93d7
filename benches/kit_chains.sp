* CHAINS OF THE KIT'S DELAY CELLS
* A chain kNM holds sg13g2_dlygate4sdN_1 followed by sg13g2_dlygate4sdM_1.
* Each drives the including deck's chain_load, which its cell drives too.
.subckt chain_k1 A X VDD VSS
X1 X A VDD VSS sg13g2_dlygate4sd1_1
.ends

.subckt chain_k2 A X VDD VSS
X1 X A VDD VSS sg13g2_dlygate4sd2_1
.ends

.subckt chain_k3 A X VDD VSS
X1 X A VDD VSS sg13g2_dlygate4sd3_1
.ends

.subckt chain_k11 A X VDD VSS
X1 n1 A VDD VSS sg13g2_dlygate4sd1_1
X2 X n1 VDD VSS sg13g2_dlygate4sd1_1
.ends

.subckt chain_k12 A X VDD VSS
X1 n1 A VDD VSS sg13g2_dlygate4sd1_1
X2 X n1 VDD VSS sg13g2_dlygate4sd2_1
.ends

.subckt chain_k13 A X VDD VSS
X1 n1 A VDD VSS sg13g2_dlygate4sd1_1
X2 X n1 VDD VSS sg13g2_dlygate4sd3_1
.ends

.subckt chain_k22 A X VDD VSS
X1 n1 A VDD VSS sg13g2_dlygate4sd2_1
X2 X n1 VDD VSS sg13g2_dlygate4sd2_1
.ends

.subckt chain_k23 A X VDD VSS
X1 n1 A VDD VSS sg13g2_dlygate4sd2_1
X2 X n1 VDD VSS sg13g2_dlygate4sd3_1
.ends

.subckt chain_k33 A X VDD VSS
X1 n1 A VDD VSS sg13g2_dlygate4sd3_1
X2 X n1 VDD VSS sg13g2_dlygate4sd3_1
.ends

* REFERENCE CHAINS ON THEIR OWN FEEDS
Xdrive_k1 a_k1 in vdd vss sg13g2_inv_1
Rfeed_k1 vdd f_k1 {rfeed}
Vsense_k1 f_k1 q_k1 0
Xchain_k1 a_k1 x_k1 q_k1 vss chain_k1
Xload_k1 x_k1 vdd vss chain_load

Xdrive_k2 a_k2 in vdd vss sg13g2_inv_1
Rfeed_k2 vdd f_k2 {rfeed}
Vsense_k2 f_k2 q_k2 0
Xchain_k2 a_k2 x_k2 q_k2 vss chain_k2
Xload_k2 x_k2 vdd vss chain_load

Xdrive_k3 a_k3 in vdd vss sg13g2_inv_1
Rfeed_k3 vdd f_k3 {rfeed}
Vsense_k3 f_k3 q_k3 0
Xchain_k3 a_k3 x_k3 q_k3 vss chain_k3
Xload_k3 x_k3 vdd vss chain_load

Xdrive_k11 a_k11 in vdd vss sg13g2_inv_1
Rfeed_k11 vdd f_k11 {rfeed}
Vsense_k11 f_k11 q_k11 0
Xchain_k11 a_k11 x_k11 q_k11 vss chain_k11
Xload_k11 x_k11 vdd vss chain_load

Xdrive_k12 a_k12 in vdd vss sg13g2_inv_1
Rfeed_k12 vdd f_k12 {rfeed}
Vsense_k12 f_k12 q_k12 0
Xchain_k12 a_k12 x_k12 q_k12 vss chain_k12
Xload_k12 x_k12 vdd vss chain_load

Xdrive_k13 a_k13 in vdd vss sg13g2_inv_1
Rfeed_k13 vdd f_k13 {rfeed}
Vsense_k13 f_k13 q_k13 0
Xchain_k13 a_k13 x_k13 q_k13 vss chain_k13
Xload_k13 x_k13 vdd vss chain_load

Xdrive_k22 a_k22 in vdd vss sg13g2_inv_1
Rfeed_k22 vdd f_k22 {rfeed}
Vsense_k22 f_k22 q_k22 0
Xchain_k22 a_k22 x_k22 q_k22 vss chain_k22
Xload_k22 x_k22 vdd vss chain_load

Xdrive_k23 a_k23 in vdd vss sg13g2_inv_1
Rfeed_k23 vdd f_k23 {rfeed}
Vsense_k23 f_k23 q_k23 0
Xchain_k23 a_k23 x_k23 q_k23 vss chain_k23
Xload_k23 x_k23 vdd vss chain_load

Xdrive_k33 a_k33 in vdd vss sg13g2_inv_1
Rfeed_k33 vdd f_k33 {rfeed}
Vsense_k33 f_k33 q_k33 0
Xchain_k33 a_k33 x_k33 q_k33 vss chain_k33
Xload_k33 x_k33 vdd vss chain_load
