include = "nokit_limits.toml"

[library]
cells = ["dly_hf1"]
layout = "build/{cell}.gds"
lef = ["build/{cell}.lef"]
