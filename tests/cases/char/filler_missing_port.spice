* fill_s without its ground
.subckt fill_s VDD
Cw0 VDD 0 7.015e-17
.ends fill_s
