Trim bench of pdly4 at its four codes

* The runner supplies the models, the temperature, vdd and the cells. It sets
* the source's ramp_rise and ramp_fall to the FO4 bench's output edge (10 to
* 90%), and step to the largest time step. Copy NN runs at code S1 S0 = NN.
.param cload=2.5f edge=100p
.param t_rise=0.2n t_fall=2.2n t_stop=4.2n
.csparam supply={vdd} t_rise={t_rise} t_fall={t_fall} t_stop={t_stop}

* SUPPLIES AND SOURCES
* The FO4-shaped source falls first, so each driver gives its copy a rising
* edge at t_rise and a falling one at t_fall. The interface source drives A
* itself with 100 ps edges (10 to 90%), rising first.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 PWL(0 {vdd} {t_rise} {vdd} {t_rise+ramp_fall/0.8} 0 {t_fall} 0 {t_fall+ramp_rise/0.8} {vdd})
Vedge e 0 PWL(0 0 {t_rise} 0 {t_rise+edge/0.8} {vdd} {t_fall} {vdd} {t_fall+edge/0.8} 0)

.include hold_fix_load.sp

* FO4-SHAPED EDGES
Xdrive_00 a_00 in vdd vss sg13g2_inv_1
Xcell_00 a_00 vss vss x_00 vdd vdd vss pdly4
Xload_00 x_00 vdd vss hold_fix_load

Xdrive_01 a_01 in vdd vss sg13g2_inv_1
Xcell_01 a_01 vdd vss x_01 vdd vdd vss pdly4
Xload_01 x_01 vdd vss hold_fix_load

Xdrive_10 a_10 in vdd vss sg13g2_inv_1
Xcell_10 a_10 vss vdd x_10 vdd vdd vss pdly4
Xload_10 x_10 vdd vss hold_fix_load

Xdrive_11 a_11 in vdd vss sg13g2_inv_1
Xcell_11 a_11 vdd vdd x_11 vdd vdd vss pdly4
Xload_11 x_11 vdd vss hold_fix_load

* 100 PS EDGES
Xedge_00 e vss vss y_00 vdd vdd vss pdly4
Xedge_load_00 y_00 vdd vss hold_fix_load

Xedge_01 e vdd vss y_01 vdd vdd vss pdly4
Xedge_load_01 y_01 vdd vss hold_fix_load

Xedge_10 e vss vdd y_10 vdd vdd vss pdly4
Xedge_load_10 y_10 vdd vss hold_fix_load

Xedge_11 e vdd vdd y_11 vdd vdd vss pdly4
Xedge_load_11 y_11 vdd vss hold_fix_load

.tran {step} {t_stop} 0 {step}

* MEASUREMENTS
.control
run
let half = supply / 2
foreach code 00 01 10 11
  meas tran delay_rise_$code trig v(a_$code) val=$&half rise=1 targ v(x_$code) val=$&half rise=1
  meas tran delay_fall_$code trig v(a_$code) val=$&half fall=1 targ v(x_$code) val=$&half fall=1
  meas tran edge_delay_rise_$code trig v(e) val=$&half rise=1 targ v(y_$code) val=$&half rise=1
  meas tran edge_delay_fall_$code trig v(e) val=$&half fall=1 targ v(y_$code) val=$&half fall=1
end
.endc

.end
