import math
import os
import re
import sys

# Same capacitor grammar and units as mouldkit/wiring.py, which the venv's tests use on the primitives.
CAPACITOR = re.compile(r"^(c\S*)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([a-zA-Z]*)\s*$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

HALVES = {"latch": ("o1", "o2"), "drain": ("x1", "x2"), "inverter": ("ap", "an")}
COUPLED = (("o1", "o2"), ("x1", "x2"))


class BalanceError(RuntimeError):
    pass


def net_of(node):
    # With parasitics = "rc" a net's other pieces are NET__*, so they count to NET.
    return node.lower().split("__")[0]


def capacitors(path):
    """(net, net, fF) of every capacitor in an extracted netlist."""
    try:
        with open(path) as netlist:
            lines = netlist.read().splitlines()
    except OSError as error:
        raise BalanceError(f"can't read {path}: {error.strerror}") from None
    found = []
    for number, line in enumerate(lines, 1):
        if line[:1] not in ("c", "C"):
            continue
        match = CAPACITOR.match(line.strip())
        try:
            value = float(match.group(4)) * SCALE[match.group(5).lower()] * 1e15
        except (AttributeError, KeyError, ValueError):
            raise BalanceError(f"{path}:{number}: can't read capacitor line {line!r}") from None
        if not math.isfinite(value) or value < 0:
            raise BalanceError(f"{path}:{number}: capacitor line {line!r} gives {value:g} fF")
        found.append((net_of(match.group(2)), net_of(match.group(3)), value))
    if not found:
        raise BalanceError(f"{path} holds no capacitor, so it is no extracted netlist")
    return found


def net_capacitance(found):
    totals = {}
    for first, second, value in found:
        if first == second:
            continue
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + value
    return totals


def coupling(found, net, other):
    return sum(value for first, second, value in found if {first, second} == {net, other})


def imbalance_pct(totals, first, second):
    mean = (totals[first] + totals[second]) / 2
    return 100 * abs(totals[first] - totals[second]) / mean


def figures(path):
    found = capacitors(path)
    totals = net_capacitance(found)
    nets = [net for pair in HALVES.values() for net in pair]
    bare = [net for net in nets if totals.get(net, 0.0) <= 0]
    if bare:
        raise BalanceError(f"{path} gives no capacitance on {', '.join(bare)}, so the balance is undecided")

    result = {f"cap_{net}_ff": totals[net] for net in nets}
    for name, pair in HALVES.items():
        result[f"{name}_imbalance_pct"] = imbalance_pct(totals, *pair)
    for pair in COUPLED:
        result["coupling_{}_{}_ff".format(*pair)] = coupling(found, *pair)
    return result


def main():
    path = os.environ.get("SIGNOFF_NETLIST", "")
    try:
        if not path:
            raise BalanceError("SIGNOFF_NETLIST is not set, so there is no netlist to read")
        if not os.path.isfile(path):
            raise BalanceError(f"SIGNOFF_NETLIST names {path}, which is missing")
        result = figures(path)
    except BalanceError as error:
        print(f"balance: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
