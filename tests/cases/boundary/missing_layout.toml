[library]
cells = ["made_up", "nocell"]
layout = "layouts/{cell}.gds"
