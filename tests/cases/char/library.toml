kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["dly_hf1", "fill_s", "nocell"]
layout = "build/{cell}.gds"
lef = ["build/{cell}.lef"]

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25
