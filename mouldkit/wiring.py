import re
from pathlib import Path

CAPACITOR = re.compile(r"^(c\S*)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([a-zA-Z]*)\s*$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def capacitors(path):
    """(net, net, fF) of every wiring capacitor in an extracted netlist."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run signoff on the primitives first")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line[:1] in ("c", "C"):
            continue
        match = CAPACITOR.match(line.strip())
        if not match or match.group(5).lower() not in SCALE:
            raise ValueError(f"{path}:{number}: can't read capacitor line {line!r}")
        found.append((match.group(2), match.group(3), float(match.group(4)) * SCALE[match.group(5).lower()] * 1e15))
    if not found:
        raise ValueError(f"{path} holds no wiring capacitor")
    return found


def net_capacitance(path):
    """Total wiring capacitance on each net of an extracted netlist, in fF."""
    totals = {}
    for first, second, value in capacitors(path):
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + value
    return totals


def coupling(path, net, other):
    """Wiring capacitance between two nets of an extracted netlist, in fF; 0 when none is extracted."""
    return sum(value for first, second, value in capacitors(path) if {first, second} == {net, other})


def imbalance(totals, first, second):
    """Relative difference of two nets' wiring capacitance, against their mean."""
    for net in (first, second):
        if net not in totals:
            raise KeyError(f"net {net} has no wiring capacitance in the netlist")
    mean = (totals[first] + totals[second]) / 2
    return abs(totals[first] - totals[second]) / mean
