include = "limits.toml"

[library]
cells = ["made_up", "nocell"]
layout = "layouts/{cell}.gds"
lef = ["layouts/{cell}.lef"]
