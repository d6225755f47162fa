kind = "analog"
kit = "ihp-sg13g2"

# One cell listed before it has a layout
[[cell]]
name = "planned"
layout = ""
