include = "limits.toml"

[library]
cells = ["made_up"
layout = "layouts/{cell}.gds"
lef = ["layouts/{cell}.lef"]
