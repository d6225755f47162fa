[library]
cells = ["spaced"]
