Hold-fix delays against the kit's delay cells

* The runner supplies the models, the temperature, vdd and the cells. It sets
* the source's ramp_rise and ramp_fall to the FO4 bench's output edge (10 to
* 90%), and step to the largest time step. Each cell sees its driver's edge.
.param cload=2.5f droop=10m
.param t_rise=0.2n t_fall=2.2n t_stop=4.2n
.csparam supply={vdd} droop={droop} t_rise={t_rise} t_fall={t_fall} t_stop={t_stop}

* SUPPLIES AND SOURCE
* The source falls first, so each driver gives its cell a rising edge at t_rise
* and a falling one at t_fall.
Vdd vdd 0 {vdd}
Vlow low 0 {vdd-droop}
Vss vss 0 0
Vin in 0 PWL(0 {vdd} {t_rise} {vdd} {t_rise+ramp_fall/0.8} 0 {t_fall} 0 {t_fall+ramp_rise/0.8} {vdd})

* CELLS AT THE CORNER VOLTAGE
* Each cell's quiet supply and, for our cells, its n-well are sensed apart.
Xdrive_hf1 a_hf1 in vdd vss sg13g2_inv_1
Vsense_hf1 vdd q_hf1 0
Vwell_hf1 vdd w_hf1 0
Xhf1 a_hf1 x_hf1 w_hf1 q_hf1 vss dly_hf1
Cload_hf1 x_hf1 vss {cload}

Xdrive_hf2 a_hf2 in vdd vss sg13g2_inv_1
Vsense_hf2 vdd q_hf2 0
Vwell_hf2 vdd w_hf2 0
Xhf2 a_hf2 x_hf2 w_hf2 q_hf2 vss dly_hf2
Cload_hf2 x_hf2 vss {cload}

Xdrive_sd1 a_sd1 in vdd vss sg13g2_inv_1
Vsense_sd1 vdd q_sd1 0
Xsd1 x_sd1 a_sd1 q_sd1 vss sg13g2_dlygate4sd1_1
Cload_sd1 x_sd1 vss {cload}

Xdrive_sd2 a_sd2 in vdd vss sg13g2_inv_1
Vsense_sd2 vdd q_sd2 0
Xsd2 x_sd2 a_sd2 q_sd2 vss sg13g2_dlygate4sd2_1
Cload_sd2 x_sd2 vss {cload}

* CELLS WITH THE QUIET SUPPLY 10 mV LOW
* Our cells keep the n-well on VDD. The kit's cells have one supply, which
* drops as a whole.
Xdrive_low_hf1 a_low_hf1 in vdd vss sg13g2_inv_1
Xlow_hf1 a_low_hf1 x_low_hf1 vdd low vss dly_hf1
Cload_low_hf1 x_low_hf1 vss {cload}

Xdrive_low_hf2 a_low_hf2 in vdd vss sg13g2_inv_1
Xlow_hf2 a_low_hf2 x_low_hf2 vdd low vss dly_hf2
Cload_low_hf2 x_low_hf2 vss {cload}

Xdrive_low_sd1 a_low_sd1 in vdd vss sg13g2_inv_1
Xlow_sd1 x_low_sd1 a_low_sd1 low vss sg13g2_dlygate4sd1_1
Cload_low_sd1 x_low_sd1 vss {cload}

Xdrive_low_sd2 a_low_sd2 in vdd vss sg13g2_inv_1
Xlow_sd2 x_low_sd2 a_low_sd2 low vss sg13g2_dlygate4sd2_1
Cload_low_sd2 x_low_sd2 vss {cload}

.tran {step} {t_stop} 0 {step}

* MEASUREMENTS
* Energy is the charge drawn over each edge's window times vdd. Leakage comes
* from a DC sweep of the source, whose two points are the cells' input high and low.
.control
run
let half = supply / 2
let low_half = (supply - droop) / 2
let slew_low = 0.2 * supply
let slew_high = 0.8 * supply
foreach name hf1 hf2 sd1 sd2
  meas tran delay_rise_$name trig v(a_$name) val=$&half rise=1 targ v(x_$name) val=$&half rise=1
  meas tran delay_fall_$name trig v(a_$name) val=$&half fall=1 targ v(x_$name) val=$&half fall=1
  meas tran slew_rise_$name trig v(x_$name) val=$&slew_low rise=1 targ v(x_$name) val=$&slew_high rise=1
  meas tran slew_fall_$name trig v(x_$name) val=$&slew_high fall=1 targ v(x_$name) val=$&slew_low fall=1
  meas tran charge_rise_$name integ i(vsense_$name) from=$&t_rise to=$&t_fall
  meas tran charge_fall_$name integ i(vsense_$name) from=$&t_fall to=$&t_stop
  meas tran delay_rise_low_$name trig v(a_low_$name) val=$&half rise=1 targ v(x_low_$name) val=$&low_half rise=1
  meas tran delay_fall_low_$name trig v(a_low_$name) val=$&half fall=1 targ v(x_low_$name) val=$&low_half fall=1
end
foreach name hf1 hf2
  meas tran well_rise_$name integ i(vwell_$name) from=$&t_rise to=$&t_fall
  meas tran well_fall_$name integ i(vwell_$name) from=$&t_fall to=$&t_stop
end
dc vin 0 $&supply $&supply
foreach name hf1 hf2 sd1 sd2
  let leak_high_$name = i(vsense_$name)[0]
  let leak_low_$name = i(vsense_$name)[1]
  print leak_high_$name leak_low_$name
end
foreach name hf1 hf2
  let well_high_$name = i(vwell_$name)[0]
  let well_low_$name = i(vwell_$name)[1]
  print well_high_$name well_low_$name
end
.endc

.end
