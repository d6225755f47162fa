import argparse
import csv
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TABLES = ROOT / "benches" / "device_flavours" / "tables"

sys.path.insert(0, str(ROOT / "benches" / "device_flavours"))
import flavours  # noqa: E402

BOLTZMANN = 1.380649e-23          # J/K
CHARGE = 1.602176634e-19          # C
VDD = 0.9                         # V
LSB = 1.0 / 1024                  # V, differential
CORNERS = {"tt": 27.0, "ss_cold": -40.0, "ff_hot": 85.0}   # C
COMMON_MODES = {"031": 0.31, "045": 0.45}                  # V, the benches' tags
TAIL_COMMON_MODE = 0.47           # V
PAIR_COMMON_MODE = 0.30           # V
SATURATION_UT = 4                 # thermal voltages a weak-inversion device needs to stay saturated
AGREEMENT = 0.25                  # predicted against measured
CONVERSION_CORNER = "ss_cold"

# CONVERSION
BITS = 10
PERIOD = 1e-3                     # s, 1 kS/s
UNIT_CAPACITANCE = 6.3e-15        # F, one DAC unit with its fringe
STEP_UNITS = 256
DRIVER = ("hv_nmos", 1.0)         # flavour and width in um of the bottom-plate driver
SETTLING = 0.25 * LSB             # V

# BUDGETS AT 1 KS/S
# Budget lines of the plan, printed with "over" where exceeded; they are not targets.
DECISION_ENERGY_LINE = 50e-15                              # J
DYNAMIC_LINE = 0.5e-9                                      # W
BIAS_LINE = {"tt": 2e-9, "ff_hot": 5e-9}                   # W
LEAKAGE_LINE = {"tt": 0.5e-9, "ff_hot": 10e-9}             # W


class SizingError(RuntimeError):
    pass


# DESIGN
@dataclass(frozen=True)
class Group:
    role: str
    model: str
    w: float        # um, per instance
    l: float        # um
    ng: int
    count: int
    names: tuple

    @property
    def flavour(self):
        return self.model.removeprefix("sg13_")


DESIGN = (
    Group("reference", "sg13_hv_pmos", 0.15, 300, 1, 1, ("xr",)),
    Group("reference_diode", "sg13_hv_nmos", 4, 4, 1, 1, ("xnd",)),
    Group("reference_mirror", "sg13_hv_nmos", 16, 4, 1, 1, ("xnm",)),
    Group("bias_diode", "sg13_lv_pmos", 2, 4, 1, 1, ("xpd",)),
    Group("tail", "sg13_lv_pmos", 56, 4, 28, 1, ("xpt",)),
    Group("idle_switch", "sg13_lv_pmos", 1, 0.4, 1, 1, ("xpi",)),
    Group("pair", "sg13_lv_pmos", 5, 0.5, 4, 8,
          ("xp1_1", "xp1_2", "xp1_3", "xp1_4", "xp2_1", "xp2_2", "xp2_3", "xp2_4")),
    Group("neutralisation", "sg13_lv_pmos", 10, 0.4, 8, 2, ("xn3", "xn4")),
    Group("integration_capacitor", "sg13_lv_pmos", 9, 1, 2, 2, ("xc1", "xc2")),
    Group("latch_pmos", "sg13_lv_pmos", 1, 0.5, 1, 2, ("xp5", "xp6")),
    Group("latch_nmos", "sg13_lv_nmos", 1, 0.5, 1, 2, ("xn1", "xn2")),
    Group("latch_reset", "sg13_hv_nmos", 0.3, 0.45, 1, 2, ("xn5", "xn6")),
    Group("drain_reset", "sg13_hv_nmos", 0.3, 0.45, 1, 2, ("xn7", "xn8")),
    Group("reset_inverter_pmos", "sg13_hv_pmos", 0.3, 0.4, 1, 1, ("xprb",)),
    Group("reset_inverter_nmos", "sg13_hv_nmos", 0.3, 0.45, 1, 1, ("xnrb",)),
    Group("inverter_pmos", "sg13_lv_pmos", 0.15, 0.5, 1, 2, ("xpap", "xpan")),
    Group("inverter_nmos", "sg13_lv_nmos", 1, 0.5, 1, 2, ("xnap", "xnan")),
    Group("footer", "sg13_hv_nmos", 1, 0.45, 1, 2, ("xnfp", "xnfn")),
    Group("precharge", "sg13_hv_pmos", 0.3, 0.4, 1, 2, ("xpsp", "xpsn")),
    Group("buffer_pmos", "sg13_hv_pmos", 1, 0.4, 1, 4, ("xpb1p", "xpb2p", "xpb1n", "xpb2n")),
    Group("buffer_nmos", "sg13_hv_nmos", 0.6, 0.45, 1, 4, ("xnb1p", "xnb2p", "xnb1n", "xnb2n")),
)


# Paths from vdd to vss that are off while the comparator rests in reset with its tail idle, each a stack of
# groups in series; the stack leaks what its tightest device lets through, once per instance of its first group.
# The precharge holds the first inverter's NMOS at no voltage in reset, so its footer alone stands off the supply.
OFF_PATHS = (("idle_switch",), ("footer",))


def group(role):
    found = [entry for entry in DESIGN if entry.role == role]
    if len(found) != 1:
        raise SizingError(f"DESIGN holds {len(found)} groups of role {role}, not one")
    return found[0]


def per_side(role):
    """(width in um, length in um, instances) of one side of a symmetric group."""
    entry = group(role)
    if entry.count % 2:
        raise SizingError(f"group {role} has {entry.count} instances, which do not split into two sides")
    return entry.w * entry.count / 2, entry.l, entry.count // 2


# NETLIST
EXTRACTED = "extracted by Magic"  # Magic's title line, "* comparator, extracted by Magic"
EXTRACTED_PARAMETERS = {"ad", "as", "pd", "ps", "pre_layout"}
WIDTH_TOLERANCE = 0.01            # summed W of a class, extracted against DESIGN


def _micron(text, where):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(m|u|n)?", text.lower())
    if not found:
        raise SizingError(f"{where}: {text!r} is not a size")
    value = float(found[1])
    return {"m": value * 1e3, "u": value, "n": value * 1e-3, None: value * 1e6}[found[2]]


def _subcircuit_lines(text, subcircuit):
    """The lines inside one subcircuit, continuations joined, each split into words."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, found, closed = False, [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subcircuit:
            inside = True
        elif head == ".ends" and inside:
            inside, closed = False, True
        elif inside:
            found.append(words)
    if not closed:
        raise SizingError(f"the netlist holds no complete subcircuit {subcircuit}")
    return found


def _split(words):
    """(positional words, {parameter: value}) of an instance line after its name."""
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    return [word for word in words[1:] if "=" not in word], parameters


def read_instances(text, subcircuit="comparator"):
    """{name: (model, w um, l um, ng, {other parameters})} of the x lines inside one subcircuit."""
    found = {}
    for words in _subcircuit_lines(text, subcircuit):
        head = words[0].lower()
        if not head.startswith("x"):
            continue
        positional, parameters = _split(words)
        if not positional:
            raise SizingError(f"instance {head} names no model")
        model = positional[-1].lower()
        missing = [key for key in ("w", "l", "ng") if key not in parameters]
        if missing:
            raise SizingError(f"instance {head} gives no {', '.join(missing)}")
        if head in found:
            raise SizingError(f"instance {head} appears twice")
        try:
            fingers = int(parameters.pop("ng"))
        except ValueError:
            raise SizingError(f"instance {head}: ng is not a whole number") from None
        found[head] = (model, _micron(parameters.pop("w"), head), _micron(parameters.pop("l"), head), fingers,
                       parameters)
    if not found:
        raise SizingError(f"subcircuit {subcircuit} holds no instance")
    return found


@dataclass(frozen=True)
class Device:
    name: str
    nets: tuple     # drain, gate, source, bulk
    model: str
    w: float        # um
    l: float        # um

    @property
    def dummy(self):
        return self.nets[0] == self.nets[1] == self.nets[2]


def is_extracted(text, subcircuit="comparator"):
    title = f"* {subcircuit}, {EXTRACTED}".lower()
    return any(line.strip().lower() == title for line in text.splitlines())


def read_devices(text, subcircuit="comparator"):
    """Devices of Magic's flat extraction of one subcircuit; its wiring capacitors are passed over."""
    found, names = [], set()
    for words in _subcircuit_lines(text, subcircuit):
        head = words[0].lower()
        if head.startswith("c"):
            continue
        if not head.startswith("x"):
            raise SizingError(f"the extracted {subcircuit} holds {words[0]}, neither a device nor a capacitor")
        positional, parameters = _split(words)
        if len(positional) != 5:
            raise SizingError(f"device {head} gives {len(positional) - 1} nets before its model, not four")
        missing = [key for key in ("w", "l") if key not in parameters]
        if missing:
            raise SizingError(f"device {head} gives no {', '.join(missing)}")
        others = sorted(set(parameters) - EXTRACTED_PARAMETERS - {"w", "l"})
        if others:
            raise SizingError(f"device {head} carries {', '.join(others)}, which the extraction does not write")
        if head in names:
            raise SizingError(f"device {head} appears twice")
        names.add(head)
        found.append(Device(head, tuple(net.lower() for net in positional[:4]), positional[4].lower(),
                            _micron(parameters["w"], head), _micron(parameters["l"], head)))
    if not found:
        raise SizingError(f"the extracted {subcircuit} holds no device")
    return found


def design_mismatches(instances):
    """Every difference between a netlist's instances and DESIGN, as sentences; empty when they agree."""
    problems = []
    held = {}
    for entry in DESIGN:
        if len(entry.names) != entry.count:
            problems.append(f"group {entry.role} counts {entry.count} instances but names {len(entry.names)}")
        for name in entry.names:
            held[name] = entry
    for name, entry in held.items():
        if name not in instances:
            problems.append(f"{name} ({entry.role}) is in DESIGN but not in the netlist")
            continue
        model, width, length, fingers, others = instances[name]
        wanted = (entry.model, entry.w, entry.l, entry.ng)
        if model != entry.model or not math.isclose(width, entry.w, rel_tol=1e-9) \
                or not math.isclose(length, entry.l, rel_tol=1e-9) or fingers != entry.ng:
            problems.append(f"{name} is {model} w={width:g} l={length:g} ng={fingers} in the netlist, "
                            f"{wanted[0]} w={wanted[1]:g} l={wanted[2]:g} ng={wanted[3]} in DESIGN")
        if others:
            problems.append(f"{name} carries {', '.join(sorted(others))} in the netlist, which DESIGN does not hold")
    for name in instances:
        if name not in held:
            problems.append(f"{name} is in the netlist but not in DESIGN")
    return problems


def _widths(devices):
    """{(model, L rounded): summed W} of (model, L, W) triples."""
    totals = {}
    for model, length, width in devices:
        key = (model, round(length, 4))
        totals[key] = totals.get(key, 0.0) + width
    return totals


# This only tells a run on the current comparator from a stale one. Holding the extraction against the schematic
# device by device is left to signoff's lvs.
def extracted_mismatches(devices):
    """Classes of (model, L) whose summed W, dummies left out, differs from DESIGN, as sentences."""
    found = _widths((device.model, device.l, device.w) for device in devices if not device.dummy)
    wanted = _widths((entry.model, entry.l, entry.w * entry.count) for entry in DESIGN)
    problems = []
    for key in sorted(set(found) | set(wanted)):
        model, length = key
        width, design = found.get(key, 0.0), wanted.get(key, 0.0)
        if abs(width - design) > WIDTH_TOLERANCE * design:
            problems.append(f"{model} of L {length:g} um sums W {width:g} um in the netlist, {design:g} um in DESIGN")
    return problems


def netlist_mismatches(text):
    """Differences of a netlist from DESIGN: the schematic by instance names, Magic's extraction by class totals."""
    if is_extracted(text):
        return extracted_mismatches(read_devices(text))
    return design_mismatches(read_instances(text))


# DEVICE TABLES
class Tables:
    def __init__(self, folder=TABLES):
        self.folder = Path(folder)
        self.rows = {}

    def __call__(self, name):
        if name not in self.rows:
            try:
                self.rows[name] = flavours.read_table(self.folder / f"{name}.csv")[1]
            except flavours.StudyError as error:
                raise SizingError(str(error)) from None
        return self.rows[name]

    def lookup(self, name, **keys):
        try:
            return flavours.lookup(self(name), **keys)
        except flavours.StudyError as error:
            raise SizingError(f"{name}.csv: {error}") from None


def _between(points, where, x, beyond=0.0):
    """Linear interpolation in sorted (x, y) points, extended by at most `beyond` past either end."""
    if len(points) < 2:
        raise SizingError(f"{where}: fewer than two points to interpolate")
    low, high = points[0][0], points[-1][0]
    if x < low - beyond - 1e-12 or x > high + beyond + 1e-12:
        raise SizingError(f"{where}: {x:.4g} lies outside {low:.4g} to {high:.4g}")
    index = 1
    while index < len(points) - 1 and points[index][0] < x:
        index += 1
    (x0, y0), (x1, y1) = points[index - 1], points[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


WEAK_INVERSION_SPREAD = 0.02      # gm/Id of the two lowest densities may differ this much
DENSITY_REACH = 10                # times below the lowest density of the table
SOURCE_REACH = 0.1                # V beyond the table's source voltages


def pmos_point(tables, corner, length, density_na, source):
    """(source-gate voltage V, gm/Id 1/V) of an lv PMOS, well at vdd, at a current per square and a source voltage.

    Below the table's lowest density the curve is continued in weak inversion, where the source-gate voltage falls by
    ln(density ratio) / (gm/Id) and gm/Id stays; this is refused unless the two lowest densities already agree."""
    rows = [row for row in tables("gm_id") if row["flavour"] == "lv_pmos" and row["corner"] == corner
            and math.isclose(row["l_um"], length, rel_tol=1e-9)]
    if not rows:
        raise SizingError(f"gm_id.csv has no lv_pmos row at {corner} and L = {length:g} um")
    by_source = {}
    for row in rows:
        by_source.setdefault(row["source_v"], []).append(row)
    points_vsg, points_ratio = [], []
    for level in sorted(by_source):
        curve = sorted(by_source[level], key=lambda row: row["density_na"])
        where = f"gm_id.csv lv_pmos {corner} L {length:g} um source {level:g} V"
        if len(curve) < 2:
            raise SizingError(f"{where}: fewer than two densities")
        lowest, next_lowest = curve[0], curve[1]
        if density_na < lowest["density_na"]:
            spread = abs(lowest["gm_id_per_v"] / next_lowest["gm_id_per_v"] - 1)
            if density_na < lowest["density_na"] / DENSITY_REACH or spread > WEAK_INVERSION_SPREAD:
                raise SizingError(f"{where}: {density_na:.3g} nA per square lies below the table, beyond what weak "
                                  f"inversion continues")
            vsg = lowest["vgs_v"] + math.log(density_na / lowest["density_na"]) / lowest["gm_id_per_v"]
            ratio = lowest["gm_id_per_v"]
        else:
            logs = [(math.log(row["density_na"]), row) for row in curve]
            vsg = _between([(x, row["vgs_v"]) for x, row in logs], where, math.log(density_na))
            ratio = _between([(x, row["gm_id_per_v"]) for x, row in logs], where, math.log(density_na))
        points_vsg.append((level, vsg))
        points_ratio.append((level, ratio))
    where = f"gm_id.csv lv_pmos {corner} L {length:g} um"
    return (_between(points_vsg, where, source, SOURCE_REACH), _between(points_ratio, where, source, SOURCE_REACH))


def common_source(tables, corner, length, density_na, gate):
    """(common source V, gm/Id) of the pair with its gate at `gate`, the source found where it lands."""
    source = gate + 0.3
    for _ in range(50):
        vsg, ratio = pmos_point(tables, corner, length, density_na, source)
        if abs(gate + vsg - source) < 1e-6:
            return gate + vsg, ratio
        source = gate + vsg
    raise SizingError(f"the pair's common source at {corner} and a {gate:g} V gate does not settle")


def latch_trip(tables, corner):
    """Drain voltage at the latch trip: the latch PMOS's constant-current threshold (source at vdd)."""
    entry = group("latch_pmos")
    return tables.lookup("threshold", flavour=entry.flavour, corner=corner, l_um=entry.l)["vth_saturated_v"]


def on_current(tables, flavour, corner, length):
    """On current in A per um of width at vdd across gate and drain."""
    return tables.lookup("threshold", flavour=flavour, corner=corner, l_um=length)["on_ua_per_um"] * 1e-6


def off_current(tables, flavour, corner, length):
    """Off current in A per um of width at vdd across drain and source, interpolated geometrically between the
    table's lengths and refused beyond them."""
    where = f"off_current.csv {flavour} {corner}"
    points = sorted((row["l_um"], row["drain_na_per_um"]) for row in tables("off_current")
                    if row["flavour"] == flavour and row["corner"] == corner)
    lengths = [point[0] for point in points]
    if len(set(lengths)) != len(lengths):
        raise SizingError(f"{where}: a length appears twice")
    if any(current <= 0 for _, current in points):
        raise SizingError(f"{where}: an off current is not positive")
    return math.exp(_between([(l, math.log(current)) for l, current in points], where, length)) * 1e-9


# NODE CAPACITANCE
# (role, terminal, share of the group's instances on one such node)
NODES = {
    "x": (("integration_capacitor", "gate_on", 0.5), ("neutralisation", "gate_off", 0.5),
          ("neutralisation", "diffusion", 0.5), ("pair", "drain", 0.5), ("pair", "overlap", 0.5),
          ("latch_pmos", "source", 0.5), ("drain_reset", "drain", 0.5)),
    "o": (("latch_pmos", "drain", 0.5), ("latch_nmos", "drain", 0.5), ("latch_pmos", "gate_on", 0.5),
          ("latch_nmos", "gate_on", 0.5), ("latch_reset", "drain", 0.5), ("inverter_pmos", "gate_on", 0.5),
          ("inverter_nmos", "gate_on", 0.5)),
    "a": (("inverter_pmos", "drain", 0.5), ("inverter_nmos", "drain", 0.5), ("buffer_pmos", "gate_on", 0.25),
          ("buffer_nmos", "gate_on", 0.25)),
    "b": (("buffer_pmos", "drain", 0.25), ("buffer_nmos", "drain", 0.125), ("buffer_pmos", "gate_on", 0.25),
          ("buffer_nmos", "gate_on", 0.25)),
    "out": (("buffer_pmos", "drain", 0.25), ("buffer_nmos", "drain", 0.125)),
    "rb": (("reset_inverter_pmos", "drain", 1.0), ("reset_inverter_nmos", "drain", 1.0), ("footer", "gate_on", 1.0)),
    "cs": (("pair", "source", 1.0), ("pair", "overlap", 1.0), ("idle_switch", "drain", 1.0),
           ("tail", "drain", 1.0)),
}


def _stripes(entry, terminal):
    drains, sources = (entry.ng + 1) // 2, entry.ng // 2 + 1
    return {"drain": drains, "source": sources, "diffusion": drains + sources}[terminal] * entry.w / entry.ng


def terminal_capacitance(tables, corner, entry, terminal, level):
    """Capacitance in F of one instance's terminal, its node sitting at `level` V."""
    rows = [row for row in tables("capacitance") if row["flavour"] == entry.flavour and row["corner"] == corner]
    if len(rows) < 2:
        raise SizingError(f"capacitance.csv holds {len(rows)} rows of {entry.flavour} at {corner}, not two lengths")
    rows.sort(key=lambda row: row["l_um"])
    where = f"capacitance.csv {entry.flavour} {corner}"
    if terminal in ("gate_on", "gate_off"):
        # The gate's area term grows linearly with L, so the two lengths of the table extend to any length.
        points = [(row["l_um"], row[f"{terminal}_ff_per_um"]) for row in rows]
        per_um = _between(points, where, entry.l, beyond=math.inf)
        return per_um * entry.w * 1e-15
    if terminal == "overlap":
        return rows[0]["gate_off_ff_per_um"] / 2 * entry.w * 1e-15
    reverse = VDD - level if entry.flavour.endswith("pmos") else level
    points = [(0.0, rows[0]["drain_0_ff_per_um"]), (VDD / 2, rows[0]["drain_half_ff_per_um"]),
              (VDD, rows[0]["drain_full_ff_per_um"])]
    return _between(points, where, min(max(reverse, 0.0), VDD)) * _stripes(entry, terminal) * 1e-15


def node_capacitance(tables, corner, node, level):
    total = 0.0
    for role, terminal, share in NODES[node]:
        entry = group(role)
        total += terminal_capacitance(tables, corner, entry, terminal, level) * entry.count * share
    return total


# BENCH FIGURES
def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SizingError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SizingError(f"{where}: {text} is not finite")
    return value


def read_prints(path, names):
    """{name: value} of the lines 'name = value' of a run log, each name exactly once."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"can't read {path}: {error.strerror}") from None
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not matches:
            raise SizingError(f"{path} gives no line '{name} = value'")
        # A measure and a print of the same name both leave a line, with 7 and 11 digits.
        values = [_number(match, f"{path} {name}") for match in matches]
        if any(not math.isclose(value, values[-1], rel_tol=1e-5, abs_tol=1e-12) for value in values):
            raise SizingError(f"{path} gives {name} {len(values)} times with different values")
        found[name] = values[-1]
    return found


def read_values(path, row):
    """{corner: (value, samples)} of one row of signoff's values.csv, each corner once."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"can't read {path}: {error.strerror}; run `signoff run signoff/sar_adc.toml`") from None
    records = list(csv.reader(text.splitlines()))
    if not records or records[0] != ["row", "where", "value", "unit", "netlist"]:
        raise SizingError(f"{path} does not start with the header row,where,value,unit,netlist")
    found = {}
    for number, record in enumerate(records[1:], start=2):
        if len(record) != 5:
            raise SizingError(f"{path} line {number} has {len(record)} fields, not 5")
        if record[0] != row:
            continue
        where = re.fullmatch(r"(\w+)(?:, sigma of (\d+) samples)?", record[1])
        if not where:
            raise SizingError(f"{path} line {number}: can't read the place {record[1]!r}")
        corner = where[1]
        if corner in found:
            raise SizingError(f"{path} gives {row} at {corner} twice")
        found[corner] = (_number(record[2], f"{path} line {number}"), int(where[2]) if where[2] else None)
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise SizingError(f"{path} has no row {row} at {', '.join(missing)}; run `signoff run signoff/sar_adc.toml`")
    return found


class Run:
    """The figures of the last signoff run, each taken from a folder simulated on the netlist that DESIGN holds."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.checked = set()

    def bench_folder(self, bench, where):
        place = self.folder / "spec" / bench / where
        rerun = "run `signoff run signoff/sar_adc.toml`"
        if not (place / "run.log").exists():
            raise SizingError(f"no run of bench {bench} at {where} under {self.folder}; {rerun}")
        problem = self.netlist_problem(place)
        if problem:
            raise SizingError(f"{place} was simulated on another comparator ({problem}); {rerun}")
        return place

    def netlist_problem(self, place):
        if place in self.checked:
            return None
        path = place / "cells.spice"
        try:
            text = path.read_text()
        except OSError as error:
            raise SizingError(f"can't read {path}: {error.strerror}") from None
        problems = netlist_mismatches(text)
        if problems:
            return problems[0]
        self.checked.add(place)
        return None

    def prints(self, bench, corner, names, log="run.log"):
        return read_prints(self.bench_folder(bench, corner) / log, names)

    def values(self, row):
        path = self.folder / "spec" / "values.csv"
        return read_values(path, row)

    def samples(self, bench, corner, count, name):
        found = []
        for index in range(1, count + 1):
            found.append(self.prints(bench, f"{corner}_sample_{index}", [name])[name])
        return found


OP_NAMES = ("tail_margin_mv", "tail_excess_mv", "cs_047_v", "bias_na", "tail_na", "pair_margin_mv", "pair_excess_mv")
GAIN_NAMES = tuple(f"{name}_{tag}{unit}" for tag in COMMON_MODES for name, unit in
                   (("gain_first", ""), ("gain", ""), ("trip_time", "_ns"), ("decision_time", "_ns"),
                    ("pair_margin", "_mv")))
NOISE_NAMES = ("noise_lsb",) + tuple(f"{name}_{tag}{unit}" for tag in COMMON_MODES for name, unit in
                                     (("noise_pair", "_uv"), ("noise_ktc_hand", "_uv"), ("noise_total", "_lsb"),
                                      ("drain_capacitance", "_ff"), ("window", "_ns")))


def measured(run):
    """{corner: {name: value}} of every bench figure the sizing reads."""
    sigma = run.values("comparator_offset_sigma_corners")
    difference = run.values("comparator_offset_difference")
    found = {}
    for corner in CORNERS:
        figures = {}
        figures.update(run.prints("comparator_op", corner, OP_NAMES))
        figures.update(run.prints("comparator_gain", corner, GAIN_NAMES))
        figures.update(run.prints("comparator_noise", corner, NOISE_NAMES, log="post.log"))
        value, count = sigma[corner]
        if not count or count < 2:
            raise SizingError(f"the row comparator_offset_sigma_corners at {corner} names no sample count")
        figures["offset_sigma_045_mv"] = value
        figures["offset_sigma_031_mv"] = statistics.stdev(run.samples("comparator_offset", corner, count,
                                                                      "offset_031_mv"))
        figures["offset_difference_mv"] = difference[corner][0]
        found[corner] = figures
    return found


# TARGETS
@dataclass(frozen=True)
class Target:
    name: str
    limit: float
    floor: bool = False    # the figure must reach the limit rather than stay under it

    def met(self, value):
        if not math.isfinite(value):
            raise SizingError(f"{self.name}: {value} is not a number")
        return value >= self.limit if self.floor else value <= self.limit


OFFSET_SIGMA = Target("offset sigma", 2.5e-3)
NOISE = Target("noise", 0.2)
OFFSET_DIFFERENCE = Target("offset difference", 0.1e-3)
CONVERSION = Target("conversion time", 100e-6)


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def margin_target(name, corner):
    return Target(name, SATURATION_UT * thermal_voltage(CORNERS[corner]), floor=True)


def worst(figures, lowest=True):
    """(corner, value) of the least (or greatest) figure of {corner: value}."""
    if not figures:
        raise SizingError("no corner to pick the worst from")
    for corner, value in figures.items():
        if not math.isfinite(value):
            raise SizingError(f"the figure at {corner} is not a number")
    pick = min if lowest else max
    corner = pick(figures, key=lambda name: figures[name])
    return corner, figures[corner]


def ratio(predicted, measured_value):
    if measured_value == 0:
        raise SizingError("a measured figure is exactly zero, so no ratio can be formed")
    return predicted / measured_value


# PREDICTIONS
def pair_density(current):
    """Current per square in nA of one side of the pair carrying `current` A."""
    width, length, _ = per_side("pair")
    return current / (width / length) * 1e9


def offset_terms(tables, corner, ratio_pair, gain):
    """(pair threshold, pair current factor, latch at the drains, latch at the input), sigma in V."""
    kit = {row["flavour"]: row for row in tables("mismatch")}
    pair = group("pair")
    width, length, units = per_side("pair")
    for role in ("pair", "latch_pmos", "latch_nmos"):
        if group(role).flavour not in kit:
            raise SizingError(f"mismatch.csv has no row {group(role).flavour}")
    coefficients = kit[pair.flavour]
    threshold = math.sqrt(2) * coefficients["avt_mv_um"] * 1e-3 / math.sqrt(width * length)
    # The kit draws dw and dl per instance, so the units of one side average them.
    factor = math.sqrt(2) * math.sqrt((coefficients["abeta_percent_um"] / 100) ** 2 / (width * length)
                                      + ((coefficients["dw_nm"] * 1e-3 / pair.w) ** 2
                                         + (coefficients["dl_nm"] * 1e-3 / pair.l) ** 2) / units)
    current_factor = factor / ratio_pair
    # Current-factor terms of the latch are left out; at its trip they stay under a tenth of its threshold terms.
    # The latch NMOS is counted at the drains one for one, which is pessimistic.
    latch = 0.0
    for role in ("latch_pmos", "latch_nmos"):
        entry = group(role)
        latch += 2 * (kit[entry.flavour]["avt_mv_um"] * 1e-3) ** 2 / (entry.w * entry.l)
    latch = math.sqrt(latch)
    return threshold, current_factor, latch, latch / gain


def latch_target(pair_sigma, gains):
    """Largest latch sigma at the drains that keeps the offset sigma and the latch's share of the difference."""
    room = OFFSET_SIGMA.limit ** 2 - max(pair_sigma.values()) ** 2
    by_sigma = min(gains.values()) * math.sqrt(room) if room > 0 else 0.0
    spread = abs(1 / gains["031"] - 1 / gains["045"])
    by_difference = OFFSET_DIFFERENCE.limit / spread if spread > 0 else math.inf
    return min(by_sigma, by_difference), by_sigma, by_difference


def noise(current, ratio_pair, capacitance, trip, gain, temp, factor=1.0):
    """(pair, reset kT/C hand term) input-referred rms in V, and the window C V_trip / I in s.

    Weak-inversion shot noise 2qI per device times the model card's thermal-noise factor, two devices, integrated
    over the window's noise bandwidth 1/(2T)."""
    window = capacitance * trip / current
    transconductance = ratio_pair * current
    pair = math.sqrt(factor * 2 * 2 * CHARGE * current / (2 * window)) / transconductance
    hand = math.sqrt(2 * BOLTZMANN * (temp + 273.15) / (capacitance * gain ** 2))
    return pair, hand, window


def settling_time(resistance, capacitance, step, error):
    return resistance * capacitance * math.log(step / error)


def predict(tables, corner, figures):
    temp = CORNERS[corner]
    side = figures["tail_na"] * 1e-9 / 2
    density = pair_density(side)
    _, length, _ = per_side("pair")
    trip = latch_trip(tables, corner)
    # The kit's lv PMOS card sets its channel thermal-noise factor fnto to 1.85, which .noise applies as well.
    found = {"trip_v": trip, "density_na": density, "side_a": side,
             "noise_factor": flavours.card_value(group("pair").flavour, "fnto")}

    # MARGINS
    top, _ = common_source(tables, corner, length, density, TAIL_COMMON_MODE)
    bottom, _ = common_source(tables, corner, length, density, PAIR_COMMON_MODE)
    found["tail_margin_v"] = VDD - top
    found["pair_margin_v"] = bottom - trip

    # CAPACITANCE
    found["c_x"] = node_capacitance(tables, corner, "x", trip / 2)
    found["c_o"] = node_capacitance(tables, corner, "o", VDD / 2)
    found["c_outputs"] = sum(node_capacitance(tables, corner, node, VDD / 2) for node in ("a", "b", "out", "rb"))

    # PER COMMON MODE
    sources = {}
    for tag, level in COMMON_MODES.items():
        source, ratio_pair = common_source(tables, corner, length, density, level)
        sources[tag] = source
        gain = figures[f"gain_{tag}"]
        threshold, current_factor, latch, latch_input = offset_terms(tables, corner, ratio_pair, gain)
        pair, hand, window = noise(side, ratio_pair, found["c_x"], trip, gain, temp, found["noise_factor"])
        bench_window = figures[f"window_{tag}_ns"] * 1e-9
        found[f"noise_pair_bench_window_{tag}"] = pair * math.sqrt(window / bench_window)
        found[f"cs_{tag}_v"] = source
        found[f"gm_id_{tag}"] = ratio_pair
        found[f"offset_pair_{tag}"] = math.hypot(threshold, current_factor)
        found[f"offset_factor_{tag}"] = current_factor
        found[f"offset_latch_{tag}"] = latch_input
        found[f"offset_{tag}"] = math.sqrt(threshold ** 2 + current_factor ** 2 + latch_input ** 2)
        found[f"noise_pair_{tag}"] = pair
        found[f"noise_hand_{tag}"] = hand
        found[f"noise_{tag}_lsb"] = math.hypot(pair, hand) / LSB
        found[f"window_{tag}"] = window
        found["latch_sigma"] = latch

    # OFFSET DIFFERENCE
    # The threshold term is common to both common modes, because the kit's delvto does not follow the source-well
    # voltage; what remains is the latch through unequal gains and the current factor through unequal gm/Id.
    gains = {tag: figures[f"gain_{tag}"] for tag in COMMON_MODES}
    latch_share = found["latch_sigma"] * abs(1 / gains["031"] - 1 / gains["045"])
    factor_share = abs(found["offset_factor_031"] - found["offset_factor_045"])
    found["difference_latch"] = latch_share
    found["difference"] = math.hypot(latch_share, factor_share)
    pair_sigma = {tag: found[f"offset_pair_{tag}"] for tag in COMMON_MODES}
    found["latch_target"], found["latch_by_sigma"], found["latch_by_difference"] = latch_target(pair_sigma, gains)

    # TIMING
    found["trip_time"] = found["c_x"] * trip / side
    found["c_cs"] = node_capacitance(tables, corner, "cs", sources["045"])
    # The common mode falls from 0.45 V to 0.31 V once per conversion and climbs back, so the common source moves
    # twice that far. Falling steps are faster than the tail, but they are counted at the tail current too.
    found["slewing"] = 2 * found["c_cs"] * abs(sources["045"] - sources["031"]) / (2 * side)
    switch = group("drain_reset")
    resistance = VDD / (on_current(tables, switch.flavour, corner, switch.l) * switch.w)
    found["reset_time"] = settling_time(resistance, found["c_x"], VDD, SETTLING)
    flavour, width = DRIVER
    driver_length = flavours.FLAVOURS[flavour].min_l
    resistance = VDD / (on_current(tables, flavour, corner, driver_length) * width)
    found["release_delay"] = settling_time(resistance, STEP_UNITS * UNIT_CAPACITANCE, VDD, SETTLING)
    decision = max(figures["decision_time_031_ns"], figures["decision_time_045_ns"]) * 1e-9
    found["decision_time"] = decision
    found["conversion"] = BITS * (decision + found["reset_time"] + found["release_delay"]) + found["slewing"]

    # ENERGY AND POWER
    # The drains and latch nodes charge only through the tail, so the tail's charge over the decision time and the
    # drains' charge up to the trip are one charge, and the larger is counted. One side's output chain and the
    # reset inverter swing once per decision.
    charge_tail = max(2 * side * decision, 2 * found["c_x"] * trip)
    charge_outputs = found["c_outputs"] * VDD
    found["energy_tail"] = 2 * side * decision * VDD
    found["energy_drains"] = 2 * found["c_x"] * trip * VDD
    found["energy_outputs"] = charge_outputs * VDD
    found["energy"] = (charge_tail + charge_outputs) * VDD
    found["dynamic_power"] = found["energy"] * BITS / PERIOD
    # The tail's current during the decisions is already in the decision energy.
    tail_on = found["conversion"] - BITS * decision
    found["bias_power"] = VDD * (figures["bias_na"] + figures["tail_na"] * tail_on / PERIOD) * 1e-9
    leakage = 0.0
    for path in OFF_PATHS:
        stack = [group(role) for role in path]
        tightest = min(off_current(tables, entry.flavour, corner, entry.l) * entry.w for entry in stack)
        leakage += tightest * stack[0].count
    found["leakage_power"] = VDD * leakage
    return found


# REPORT
def mark(met):
    return "ok" if met else "MISSED"


def over(value, line):
    return "" if line is None else ("over" if value > line else "within")


def report(predicted, figures, out=print):
    """Prints every figure and returns the names of the targets missed."""
    missed = []

    def miss(target, value, where):
        if not target.met(value):
            missed.append(f"{target.name} at {where}")
            return False
        return True

    out("OFFSET SIGMA, target 2.5 mV; cross-check against the Monte Carlo within 25 %")
    out(f"{'corner':8} {'cm V':>5} {'gm/Id':>6} {'pair mV':>8} {'gain':>6} {'latch mV':>9} {'predicted':>10} "
        f"{'Monte Carlo':>12} {'ratio':>6}")
    for corner in CORNERS:
        found, measured_figures = predicted[corner], figures[corner]
        for tag, level in COMMON_MODES.items():
            value, bench = found[f"offset_{tag}"], measured_figures[f"offset_sigma_{tag}_mv"] * 1e-3
            share = ratio(value, bench)
            met = miss(OFFSET_SIGMA, max(value, bench), f"{corner} {level:.2f} V")
            agree = "agree" if abs(share - 1) <= AGREEMENT else "disagree"
            out(f"{corner:8} {level:5.2f} {found[f'gm_id_{tag}']:6.2f} {found[f'offset_pair_{tag}'] * 1e3:8.3f} "
                f"{measured_figures[f'gain_{tag}']:6.2f} {found[f'offset_latch_{tag}'] * 1e3:9.3f} "
                f"{value * 1e3:10.3f} {bench * 1e3:12.3f} {share:6.2f}  {mark(met)}, {agree}")

    out("")
    out("LATCH, offset sigma at the drains against the largest that the gains at the trip allow")
    out(f"{'corner':8} {'G 0.31':>7} {'G 0.45':>7} {'first 0.31':>10} {'first 0.45':>10} {'latch mV':>9} "
        f"{'by sigma':>9} {'by diff':>9} {'target mV':>10}")
    for corner in CORNERS:
        found, measured_figures = predicted[corner], figures[corner]
        out(f"{corner:8} {measured_figures['gain_031']:7.2f} {measured_figures['gain_045']:7.2f} "
            f"{measured_figures['gain_first_031']:10.2f} {measured_figures['gain_first_045']:10.2f} "
            f"{found['latch_sigma'] * 1e3:9.2f} {found['latch_by_sigma'] * 1e3:9.2f} "
            f"{found['latch_by_difference'] * 1e3:9.2f} {found['latch_target'] * 1e3:10.2f}  "
            f"{'within' if found['latch_sigma'] <= found['latch_target'] else 'over'}")

    out("")
    out("OFFSET DIFFERENCE 0.31 V AGAINST 0.45 V, target 0.1 mV sigma")
    out(f"{'corner':8} {'latch mV':>9} {'predicted mV':>13} {'measured mV':>12}")
    for corner in CORNERS:
        found, bench = predicted[corner], figures[corner]["offset_difference_mv"] * 1e-3
        met = miss(OFFSET_DIFFERENCE, max(found["difference"], bench), corner)
        out(f"{corner:8} {found['difference_latch'] * 1e3:9.4f} {found['difference'] * 1e3:13.4f} "
            f"{bench * 1e3:12.4f}  {mark(met)}")

    out("")
    out("NOISE, target 0.2 LSB rms; cross-check against the noise bench within 25 % or explained")
    out(f"{'corner':8} {'cm V':>5} {'C fF':>6} {'bench C':>8} {'T ns':>6} {'bench T':>8} {'pair uV':>8} "
        f"{'at bench T':>11} {'bench pair':>11} {'kT/C uV (hand)':>15} {'predicted':>10} {'bench':>7} {'ratio':>6}")
    for corner in CORNERS:
        found, measured_figures = predicted[corner], figures[corner]
        for tag, level in COMMON_MODES.items():
            value, bench = found[f"noise_{tag}_lsb"], measured_figures[f"noise_total_{tag}_lsb"]
            share = ratio(value, bench)
            met = miss(NOISE, max(value, bench), f"{corner} {level:.2f} V")
            agree = "agree" if abs(share - 1) <= AGREEMENT else "disagree"
            out(f"{corner:8} {level:5.2f} {found['c_x'] * 1e15:6.1f} "
                f"{measured_figures[f'drain_capacitance_{tag}_ff']:8.1f} {found[f'window_{tag}'] * 1e9:6.0f} "
                f"{measured_figures[f'window_{tag}_ns']:8.0f} {found[f'noise_pair_{tag}'] * 1e6:8.1f} "
                f"{found[f'noise_pair_bench_window_{tag}'] * 1e6:11.1f} "
                f"{measured_figures[f'noise_pair_{tag}_uv']:11.1f} "
                f"{found[f'noise_hand_{tag}'] * 1e6:15.1f} {value:10.4f} {bench:7.4f} {share:6.2f}  "
                f"{mark(met)}, {agree}")

    out("")
    out("MARGINS against 4 kT/q: the tail at 0.47 V in reset, the pair at the latch trip at 0.30 V")
    out(f"{'corner':8} {'4kT/q mV':>9} {'tail pred':>10} {'tail bench':>11} {'trip V':>7} {'pair pred':>10} "
        f"{'pair bench':>11}")
    tail_excess, pair_excess = {}, {}
    for corner in CORNERS:
        found, measured_figures = predicted[corner], figures[corner]
        tail, pair = margin_target("tail margin", corner), margin_target("pair margin", corner)
        tail_value = min(found["tail_margin_v"], measured_figures["tail_margin_mv"] * 1e-3)
        pair_value = min(found["pair_margin_v"], measured_figures["pair_margin_mv"] * 1e-3)
        tail_excess[corner] = tail_value - tail.limit
        pair_excess[corner] = pair_value - pair.limit
        met = miss(tail, tail_value, corner) & miss(pair, pair_value, corner)
        out(f"{corner:8} {tail.limit * 1e3:9.1f} {found['tail_margin_v'] * 1e3:10.1f} "
            f"{measured_figures['tail_margin_mv']:11.1f} {found['trip_v']:7.3f} {found['pair_margin_v'] * 1e3:10.1f} "
            f"{measured_figures['pair_margin_mv']:11.1f}  {mark(met)}")
    corner, value = worst(tail_excess)
    out(f"tightest tail margin at {corner}, {value * 1e3:+.1f} mV beyond 4 kT/q")
    corner, value = worst(pair_excess)
    out(f"tightest pair margin at {corner}, {value * 1e3:+.1f} mV beyond 4 kT/q")

    out("")
    out("DECISION AND CONVERSION")
    out(f"{'corner':8} {'I/side nA':>9} {'C V/I ns':>9} {'trip ns':>8} {'decision ns':>12} {'C cs fF':>8} "
        f"{'slewing ns':>11} {'reset ns':>9} {'release ns':>11} {'conversion us':>14}")
    for corner in CORNERS:
        found, measured_figures = predicted[corner], figures[corner]
        trip = max(measured_figures["trip_time_031_ns"], measured_figures["trip_time_045_ns"])
        out(f"{corner:8} {found['side_a'] * 1e9:9.2f} {found['trip_time'] * 1e9:9.0f} {trip:8.0f} "
            f"{found['decision_time'] * 1e9:12.0f} {found['c_cs'] * 1e15:8.1f} {found['slewing'] * 1e9:11.0f} "
            f"{found['reset_time'] * 1e9:9.0f} {found['release_delay'] * 1e9:11.0f} "
            f"{found['conversion'] * 1e6:14.1f}")
    conversion = predicted[CONVERSION_CORNER]["conversion"]
    met = miss(CONVERSION, conversion, CONVERSION_CORNER)
    out(f"ten decisions at {CONVERSION_CORNER}: {conversion * 1e6:.1f} us against 100 us  {mark(met)}")

    out("")
    out("TAIL BIAS")
    for corner in CORNERS:
        out(f"{corner:8} bias branch {figures[corner]['bias_na']:7.3f} nA, tail {figures[corner]['tail_na']:7.2f} nA")
    for name in ("bias_na", "tail_na"):
        values = {corner: figures[corner][name] for corner in CORNERS}
        low, high = worst(values), worst(values, lowest=False)
        out(f"{name}: {low[1]:.3g} ({low[0]}) to {high[1]:.3g} ({high[0]}), a spread of {high[1] / low[1]:.2f}")

    out("")
    out("ENERGY AND POWER against the budget lines at 1 kS/s")
    out(f"{'corner':8} {'tail fJ':>8} {'drains fJ':>10} {'outputs fJ':>11} {'decision fJ':>12} {'dynamic nW':>11} "
        f"{'bias nW':>8} {'lv leakage nW':>14}")
    for corner in CORNERS:
        found = predicted[corner]
        out(f"{corner:8} {found['energy_tail'] * 1e15:8.1f} {found['energy_drains'] * 1e15:10.1f} "
            f"{found['energy_outputs'] * 1e15:11.1f} {found['energy'] * 1e15:12.1f} "
            f"{found['dynamic_power'] * 1e9:11.3f} {found['bias_power'] * 1e9:8.3f} "
            f"{found['leakage_power'] * 1e9:14.3f}")
    for corner in CORNERS:
        found = predicted[corner]
        lines = [f"decision {over(found['energy'], DECISION_ENERGY_LINE)} 50 fJ",
                 f"dynamic {over(found['dynamic_power'], DYNAMIC_LINE)} 0.5 nW"]
        if corner in BIAS_LINE:
            lines.append(f"bias {over(found['bias_power'], BIAS_LINE[corner])} {BIAS_LINE[corner] * 1e9:g} nW")
        if corner in LEAKAGE_LINE:
            lines.append(f"lv leakage {over(found['leakage_power'], LEAKAGE_LINE[corner])} "
                         f"{LEAKAGE_LINE[corner] * 1e9:g} nW")
        out(f"{corner:8} " + ", ".join(lines))

    out("")
    if missed:
        out("targets missed: " + "; ".join(missed))
    else:
        out("every target met")
    return missed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sizing of the comparator against the last signoff run.")
    parser.add_argument("--signoff-dir", default="build/signoff/sar_adc", help="folder of the signoff run")
    parser.add_argument("--tables", default=str(TABLES), help="folder of the device-flavour tables")
    arguments = parser.parse_args(argv)
    try:
        tables = Tables(arguments.tables)
        figures = measured(Run(arguments.signoff_dir))
        predicted = {corner: predict(tables, corner, figures[corner]) for corner in CORNERS}
        missed = report(predicted, figures)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
