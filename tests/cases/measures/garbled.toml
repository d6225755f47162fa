[library]
cells = ["spaced", "tied"
layout = "build/gds/{cell}.gds"
