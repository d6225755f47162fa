kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["spaced", "tied"]
layout = "build/gds/{cell}.gds"

# A cell of its own with its layout elsewhere, and one listed before it has a layout
[[cell]]
name = "moved"
layout = "elsewhere/moved.gds"

[[cell]]
name = "planned"
layout = ""
