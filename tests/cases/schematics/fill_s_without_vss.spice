.subckt fill_s VDD
.ends fill_s
