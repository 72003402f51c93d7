Quiet-supply bench of pdly4 at each trim code against chains of the kit's delay cells

* The runner supplies the models, the temperature, vdd and the cells. It sets
* the source's ramp_rise and ramp_fall to the FO4 bench's output edge (10 to
* 90%), and step to the largest time step. Each cell sees its driver's edge.
.param rfeed=10 cload=2.5f
.param t_rise=0.2n t_fall=2.2n t_stop=4.2n
.csparam supply={vdd} t_rise={t_rise} t_fall={t_fall} t_stop={t_stop}

* SUPPLIES AND SOURCE
* The source falls first, so each driver gives its cell a rising edge at t_rise
* and a falling one at t_fall.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 PWL(0 {vdd} {t_rise} {vdd} {t_rise+ramp_fall/0.8} 0 {t_fall} 0 {t_fall+ramp_rise/0.8} {vdd})

* LOAD
* The hold-fix cell's input, as in the slice. Every chain drives one too.
.include hold_fix_load.sp
.subckt chain_load X VDD VSS
Xload X VDD VSS hold_fix_load
.ends

* CELL AT EACH CODE, EACH ON ITS OWN VDDQ FEED
* Copy cell_NN runs at code S1 S0 = NN, its selects tied to VSS or VDD as the
* trim register holds them. The n-well stays on the ideal VDD, as in the slice.
Xdrive_cell_00 a_cell_00 in vdd vss sg13g2_inv_1
Rfeed_cell_00 vdd f_cell_00 {rfeed}
Vsense_cell_00 f_cell_00 q_cell_00 0
Xcell_00 a_cell_00 vss vss x_cell_00 vdd q_cell_00 vss pdly4
Xload_cell_00 x_cell_00 vdd vss chain_load

Xdrive_cell_01 a_cell_01 in vdd vss sg13g2_inv_1
Rfeed_cell_01 vdd f_cell_01 {rfeed}
Vsense_cell_01 f_cell_01 q_cell_01 0
Xcell_01 a_cell_01 vdd vss x_cell_01 vdd q_cell_01 vss pdly4
Xload_cell_01 x_cell_01 vdd vss chain_load

Xdrive_cell_10 a_cell_10 in vdd vss sg13g2_inv_1
Rfeed_cell_10 vdd f_cell_10 {rfeed}
Vsense_cell_10 f_cell_10 q_cell_10 0
Xcell_10 a_cell_10 vss vdd x_cell_10 vdd q_cell_10 vss pdly4
Xload_cell_10 x_cell_10 vdd vss chain_load

Xdrive_cell_11 a_cell_11 in vdd vss sg13g2_inv_1
Rfeed_cell_11 vdd f_cell_11 {rfeed}
Vsense_cell_11 f_cell_11 q_cell_11 0
Xcell_11 a_cell_11 vdd vdd x_cell_11 vdd q_cell_11 vss pdly4
Xload_cell_11 x_cell_11 vdd vss chain_load

.include kit_chains.sp

.tran {step} {t_stop} 0 {step}

* MEASUREMENTS
.control
run
let half = supply / 2
foreach name cell_00 cell_01 cell_10 cell_11 k1 k2 k3 k11 k12 k13 k22 k23 k33
  meas tran delay_rise_$name trig v(a_$name) val=$&half rise=1 targ v(x_$name) val=$&half rise=1
  meas tran delay_fall_$name trig v(a_$name) val=$&half fall=1 targ v(x_$name) val=$&half fall=1
  meas tran peak_rise_$name max i(vsense_$name) from=$&t_rise to=$&t_fall
  meas tran peak_fall_$name max i(vsense_$name) from=$&t_fall to=$&t_stop
  meas tran low_rise_$name min v(f_$name) from=$&t_rise to=$&t_fall
  meas tran low_fall_$name min v(f_$name) from=$&t_fall to=$&t_stop
end
.endc

.end
