* fill_s whose ground is named GND
.subckt fill_s VDD GND
Cw0 VDD GND 7.015e-17
.ends fill_s
