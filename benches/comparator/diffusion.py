import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from mouldkit.rules import layout as rules_layout  # noqa: E402

GDS = ROOT / "build/gds/comparator.gds"
NETLIST = ROOT / "build/signoff/sar_adc/netlists/comparator.spice"
NETS = ("x1", "x2", "cs")
SCALE = {"": 1.0, "p": 1e-12, "u": 1e-6, "m": 1e-3, "n": 1e-9}
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$", re.IGNORECASE)


class DiffusionError(RuntimeError):
    pass


# DRAWN
def drawn(gds, nets):
    """{net: (area um2, perimeter um)} of the diffusion that the layout-rule script's extraction joins to each
    net."""
    try:
        drawing = rules_layout.read(gds, "comparator")
    except rules_layout.LayoutError as error:
        raise DiffusionError(str(error)) from None
    found = {}
    for name in nets:
        if name not in drawing.net_diffusion:
            raise DiffusionError(f"{gds} labels no net {name}")
        region = drawing.net_diffusion[name].merged()
        found[name] = (region.area() * float(drawing.dbu) ** 2, region.perimeter() * float(drawing.dbu))
    return found


# EXTRACTED
def value(text, where):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]?)", text.lower())
    if not found or found[2] not in SCALE:
        raise DiffusionError(f"{where}: can't read {text!r}")
    return float(found[1]) * SCALE[found[2]]


def extracted(netlist, nets):
    """{net: (area um2, perimeter um)} that the extracted netlist's ad, as, pd and ps give each net."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise DiffusionError(f"can't read {netlist}: {error.strerror}") from None
    found = {name: [0.0, 0.0] for name in nets}
    devices = 0
    for number, line in enumerate(lines, 1):
        if not line[:1] in ("X", "x"):
            continue
        match = DEVICE.match(line)
        if not match:
            raise DiffusionError(f"{netlist}:{number}: can't read the device line {line!r}")
        drain, source = match[2], match[4]
        parameters = dict(word.split("=", 1) for word in match[7].split() if "=" in word)
        missing = [key for key in ("ad", "as", "pd", "ps") if key not in parameters]
        if missing:
            raise DiffusionError(f"{netlist}:{number}: {match[1]} gives no {', '.join(missing)}")
        where = f"{netlist}:{number}"
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            if net in found:
                found[net][0] += value(parameters[area], where) * 1e12
                found[net][1] += value(parameters[perimeter], where) * 1e6
        devices += 1
    if not devices:
        raise DiffusionError(f"{netlist} holds no device")
    return {name: tuple(figures) for name, figures in found.items()}


def as_drawn(netlist, figures):
    """The extracted netlist's text with, on each net of figures, the largest drain or source area and perimeter
    lowered so that the net's totals equal figures {net: (area um2, perimeter um)}, as drawn."""
    lines = Path(netlist).read_text().splitlines()
    totals = extracted(netlist, tuple(figures))
    for net, (area, perimeter) in figures.items():
        excess_area, excess_perimeter = totals[net][0] - area, totals[net][1] - perimeter
        if excess_area <= 0 and excess_perimeter <= 0:
            continue
        largest = None
        for number, line in enumerate(lines):
            match = DEVICE.match(line) if line[:1] in ("X", "x") else None
            if not match:
                continue
            parameters = dict(word.split("=", 1) for word in match[7].split() if "=" in word)
            for terminal, keys in ((match[2], ("ad", "pd")), (match[4], ("as", "ps"))):
                size = value(parameters[keys[0]], f"{netlist}:{number + 1}") * 1e12
                if terminal == net and (largest is None or size > largest[0]):
                    largest = (size, number, keys, value(parameters[keys[1]], f"{netlist}:{number + 1}") * 1e6)
        size, number, (area_key, perimeter_key), edge = largest
        if size < excess_area or edge < excess_perimeter:
            raise DiffusionError(f"{net}: the largest terminal ({size:.3f} um2, {edge:.1f} um) can't take off the "
                                 f"excess of {excess_area:.3f} um2 and {excess_perimeter:.1f} um")
        line = re.sub(rf"\b{area_key}=\S+", f"{area_key}={size - excess_area:.6g}p", lines[number])
        lines[number] = re.sub(rf"\b{perimeter_key}=\S+", f"{perimeter_key}={edge - excess_perimeter:.6g}u", line)
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--netlist", default=str(NETLIST))
    options = parser.parse_args(arguments)
    try:
        layout_figures = drawn(options.gds, NETS)
        netlist_figures = extracted(options.netlist, NETS)
    except DiffusionError as error:
        print(f"diffusion: {error}", file=sys.stderr)
        return 1
    for name in NETS:
        (area, perimeter), (area_x, perimeter_x) = layout_figures[name], netlist_figures[name]
        print(f"{name}: drawn {area:.2f} um2 and {perimeter:.1f} um, extracted {area_x:.2f} um2 and "
              f"{perimeter_x:.1f} um ({area_x / area:.2f} and {perimeter_x / perimeter:.2f} times)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
