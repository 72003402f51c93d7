pdly4 against sg13g2_mux4_1 with three sg13g2_dlygate4sd1_1

* The runner supplies the models, the temperature, vdd and the cells. It sets
* the source's ramp_rise and ramp_fall to the FO4 bench's output edge (10 to
* 90%), and step to the largest time step. pNN is pdly4 and kNN the kit's
* combination, each at code S1 S0 = NN.
.param cload=2.5f
.param t_rise=0.2n t_fall=2.2n t_stop=4.2n
.csparam supply={vdd} t_rise={t_rise} t_fall={t_fall} t_stop={t_stop}

* SUPPLIES AND SOURCE
* The source falls first, so each driver gives its copy a rising edge at
* t_rise and a falling one at t_fall.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 PWL(0 {vdd} {t_rise} {vdd} {t_rise+ramp_fall/0.8} 0 {t_fall} 0 {t_fall+ramp_rise/0.8} {vdd})

.include hold_fix_load.sp

* KIT COMBINATION
* Tap 0 is A itself, and each delay cell gives the next tap.
.subckt kit_trim A S0 S1 X VDD VSS
X1 t1 A VDD VSS sg13g2_dlygate4sd1_1
X2 t2 t1 VDD VSS sg13g2_dlygate4sd1_1
X3 t3 t2 VDD VSS sg13g2_dlygate4sd1_1
Xmux X A t1 t2 t3 S0 S1 VDD VSS sg13g2_mux4_1
.ends

* PDLY4
* VDDQ and the n-well each have their own sensed source.
Xdrive_p00 a_p00 in vdd vss sg13g2_inv_1
Vsense_p00 vdd q_p00 0
Vwell_p00 vdd w_p00 0
Xcell_p00 a_p00 vss vss x_p00 w_p00 q_p00 vss pdly4
Xload_p00 x_p00 vdd vss hold_fix_load

Xdrive_p11 a_p11 in vdd vss sg13g2_inv_1
Vsense_p11 vdd q_p11 0
Vwell_p11 vdd w_p11 0
Xcell_p11 a_p11 vdd vdd x_p11 w_p11 q_p11 vss pdly4
Xload_p11 x_p11 vdd vss hold_fix_load

* KIT
* The selects sit at the ideal supply, and the well is the cells' own VDD.
Xdrive_k00 a_k00 in vdd vss sg13g2_inv_1
Vsense_k00 vdd q_k00 0
Xcell_k00 a_k00 vss vss x_k00 q_k00 vss kit_trim
Xload_k00 x_k00 vdd vss hold_fix_load

Xdrive_k11 a_k11 in vdd vss sg13g2_inv_1
Vsense_k11 vdd q_k11 0
Xcell_k11 a_k11 vdd vdd x_k11 q_k11 vss kit_trim
Xload_k11 x_k11 vdd vss hold_fix_load

.tran {step} {t_stop} 0 {step}

* MEASUREMENTS
* Energy is the charge drawn over each edge's window times vdd, and for pdly4
* the n-well's charge counts too.
.control
run
let half = supply / 2
foreach name p00 p11 k00 k11
  meas tran delay_rise_$name trig v(a_$name) val=$&half rise=1 targ v(x_$name) val=$&half rise=1
  meas tran delay_fall_$name trig v(a_$name) val=$&half fall=1 targ v(x_$name) val=$&half fall=1
  meas tran peak_rise_$name max i(vsense_$name) from=$&t_rise to=$&t_fall
  meas tran peak_fall_$name max i(vsense_$name) from=$&t_fall to=$&t_stop
  meas tran charge_rise_$name integ i(vsense_$name) from=$&t_rise to=$&t_fall
  meas tran charge_fall_$name integ i(vsense_$name) from=$&t_fall to=$&t_stop
end
foreach name p00 p11
  meas tran well_rise_$name integ i(vwell_$name) from=$&t_rise to=$&t_fall
  meas tran well_fall_$name integ i(vwell_$name) from=$&t_fall to=$&t_stop
end
.endc

.end
