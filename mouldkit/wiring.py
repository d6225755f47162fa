"""Wiring capacitance of the extracted netlists, totalled by net, for the balance of a pair's halves."""
import re

from . import arguments

__all__ = ["capacitors", "net_capacitance", "coupling", "imbalance"]

CAPACITOR = re.compile(r"^(c\S*)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([a-zA-Z]*)\s*$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def capacitors(path):
    """(net, net, fF) of every wiring capacitor in an extracted netlist.

    path: the netlist, text or a path.

    Raises FileNotFoundError for a missing file and ValueError for a capacitor line that can't be read or a
    netlist without any.
    """
    path = arguments.path("path", path)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run signoff on the primitives first")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line[:1] in ("c", "C"):
            continue
        match = CAPACITOR.match(line.strip())
        try:
            value = float(match.group(4)) * SCALE[match.group(5).lower()] * 1e15
        except (AttributeError, KeyError, ValueError):
            raise ValueError(f"{path}:{number}: can't read capacitor line {line!r}") from None
        found.append((match.group(2), match.group(3), value))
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
    """Relative difference of two nets' wiring capacitance, against their mean.

    totals: {net: fF} as net_capacitance gives it.
    first, second: the two nets.

    Raises KeyError for a net that totals lacks and ValueError when both carry no capacitance, because their
    balance is then undecided.
    """
    totals = arguments.mapping("totals", totals)
    for net in (first, second):
        if net not in totals:
            raise KeyError(f"net {net} has no wiring capacitance in the netlist")
    mean = (totals[first] + totals[second]) / 2
    if mean <= 0:
        raise ValueError(f"nets {first} and {second} carry {totals[first]} and {totals[second]} fF, so their "
                         f"balance is undecided")
    return abs(totals[first] - totals[second]) / mean
