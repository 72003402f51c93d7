Quiet-supply bench of pdly4 at code 11 against chains of the kit's delay cells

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

* CELL ON ITS OWN VDDQ FEED
* The n-well stays on the ideal VDD, as in the slice, and the selects sit at
* VDD as the trim register drives them.
Xdrive_cell a_cell in vdd vss sg13g2_inv_1
Rfeed_cell vdd f_cell {rfeed}
Vsense_cell f_cell q_cell 0
Xcell a_cell vdd vdd x_cell vdd q_cell vss pdly4
Xload_cell x_cell vdd vss chain_load

.include kit_chains.sp

.tran {step} {t_stop} 0 {step}

* MEASUREMENTS
.control
run
let half = supply / 2
foreach name cell k1 k2 k3 k11 k12 k13 k22 k23 k33
  meas tran delay_rise_$name trig v(a_$name) val=$&half rise=1 targ v(x_$name) val=$&half rise=1
  meas tran delay_fall_$name trig v(a_$name) val=$&half fall=1 targ v(x_$name) val=$&half fall=1
  meas tran peak_rise_$name max i(vsense_$name) from=$&t_rise to=$&t_fall
  meas tran peak_fall_$name max i(vsense_$name) from=$&t_fall to=$&t_stop
  meas tran low_rise_$name min v(f_$name) from=$&t_rise to=$&t_fall
  meas tran low_fall_$name min v(f_$name) from=$&t_fall to=$&t_stop
end
.endc

.end
