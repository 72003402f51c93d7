[library]
cells = ["made_up"
layout = "layouts/{cell}.gds"
