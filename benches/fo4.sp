FO4 delay and output edge of sg13g2_inv_1

* The runner supplies the models, the temperature, vdd and the cells, and sets
* step to the largest time step.

* SUPPLIES AND SOURCE
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 PWL(0 0 1n 0 1.01n {vdd} 3n {vdd} 3.01n 0)

* SHAPING STAGES
* Two stages of fanout four turn the ideal step into the edge that an
* inverter chain gives, so the stage under test sees an FO4 edge.
Xshape1 s1 in vdd vss sg13g2_inv_1
Xload1a d1a s1 vdd vss sg13g2_inv_1
Xload1b d1b s1 vdd vss sg13g2_inv_1
Xload1c d1c s1 vdd vss sg13g2_inv_1
Xshape2 s2 s1 vdd vss sg13g2_inv_1
Xload2a d2a s2 vdd vss sg13g2_inv_1
Xload2b d2b s2 vdd vss sg13g2_inv_1
Xload2c d2c s2 vdd vss sg13g2_inv_1

* STAGE UNDER TEST
Xtest y s2 vdd vss sg13g2_inv_1

* FANOUT OF FOUR
* The next stage drives four inverters itself, so its input carries the
* Miller charge of a loaded gate.
Xnext z y vdd vss sg13g2_inv_1
Xfanout1 f1 y vdd vss sg13g2_inv_1
Xfanout2 f2 y vdd vss sg13g2_inv_1
Xfanout3 f3 y vdd vss sg13g2_inv_1
Xend1 e1 z vdd vss sg13g2_inv_1
Xend2 e2 z vdd vss sg13g2_inv_1
Xend3 e3 z vdd vss sg13g2_inv_1
Xend4 e4 z vdd vss sg13g2_inv_1

.tran {step} 5n 0 {step}

* MEASUREMENTS
* y falls on the first edge of the source and rises on the second.
.meas tran fo4_rise trig v(s2) val='vdd/2' fall=1 targ v(y) val='vdd/2' rise=1
.meas tran fo4_fall trig v(s2) val='vdd/2' rise=1 targ v(y) val='vdd/2' fall=1
.meas tran ramp_rise trig v(y) val='0.1*vdd' rise=1 targ v(y) val='0.9*vdd' rise=1
.meas tran ramp_fall trig v(y) val='0.9*vdd' fall=1 targ v(y) val='0.1*vdd' fall=1
.meas tran fo4_rise_ps param='fo4_rise*1e12'
.meas tran fo4_fall_ps param='fo4_fall*1e12'
.meas tran fo4_ps param='(fo4_rise+fo4_fall)*0.5e12'
.meas tran ramp_rise_ps param='ramp_rise*1e12'
.meas tran ramp_fall_ps param='ramp_fall*1e12'

.end
