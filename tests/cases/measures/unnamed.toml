[library]
cells = ["spaced"]
layout = "build/gds/{cell}.gds"

[[cell]]
layout = "build/gds/other.gds"
