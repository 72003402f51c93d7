include = "limits.toml"

[library]
cells = ["dly_hf1"]
layout = "build/{cell}.gds"
lef = ["build/{cell}.lef", "build/indels_site.lef"]

[[corner]]
name = "slow_1p08V_125C"
lib = ["build/lib/indels_slow_1p08V_125C.lib"]
