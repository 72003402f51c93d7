Delay of one unit stage of pdly4, tap 1 to tap 2, in place

* The cell, its driver, its load and its edge are the trim bench's at code 11.
* The line runs through tap 3 at this code, and neither tap 1 nor tap 2 drives
* y, as a tap's load is between the two codes of a step. The taps carry A
* inverted, so A rising gives falling taps.
.param cload=2.5f
.param t_rise=0.2n t_fall=2.2n t_stop=4.2n
.csparam supply={vdd}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 PWL(0 {vdd} {t_rise} {vdd} {t_rise+ramp_fall/0.8} 0 {t_fall} 0 {t_fall+ramp_rise/0.8} {vdd})

Xdrive a in vdd vss sg13g2_inv_1
Xcell a vdd vdd x vdd vdd vss pdly4
Xhold x h vdd vdd vss dly_hf2
Cload h vss {cload}

.tran {step} {t_stop} 0 {step}

.control
run
let half = supply / 2
meas tran stage_rise trig v(xcell.t1) val=$&half fall=1 targ v(xcell.t2) val=$&half fall=1
meas tran stage_fall trig v(xcell.t1) val=$&half rise=1 targ v(xcell.t2) val=$&half rise=1
.endc

.end
