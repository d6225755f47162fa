import csv
import math
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# kit model, model family, parameter prefix
DEVICES = {
    "lv_nmos": ("sg13_lv_nmos", "lv", "sg13g2_lv_nmos"),
    "lv_pmos": ("sg13_lv_pmos", "lv", "sg13g2_lv_pmos"),
    "hv_nmos": ("sg13_hv_nmos", "hv", "sg13g2_hv_nmos"),
    "hv_pmos": ("sg13_hv_pmos", "hv", "sg13g2_hv_pmos"),
}

# The kit draws each instance's mismatch in these forms. Any other form means the scaling below no longer holds.
DRAWS = {
    "delvto": "agauss(0,{prefix}_delvto_mm/sqrt(m*l*w*1e12),(mm_ok!=1?0:1))",
    "factuo": "agauss(1,{prefix}_factuo_mm/sqrt(m*l*w*1e12),(mm_ok!=1?0:1))",
    "w": "agauss(w,{prefix}_dw_mm,(mm_ok!=1?0:1))",
    "l": "agauss(l,{prefix}_dl_mm,(mm_ok!=1?0:1))",
}

TOLERANCE = 0.25
LIMIT_FACTOR = 1.3


class MismatchError(RuntimeError):
    pass


@dataclass(frozen=True)
class KitMismatch:
    device: str
    delvto_mm: float   # V um, sigma of the threshold shift times sqrt(W L)
    factuo_mm: float   # um, relative sigma of mobility times sqrt(W L)
    dw_mm: float       # m, sigma of the drawn width
    dl_mm: float       # m, sigma of the drawn length

    def sigma_vt(self, w, l):
        """Threshold sigma of one instance in V, for W and L in um."""
        return self.delvto_mm / math.sqrt(w * l)

    def sigma_beta(self, w, l):
        """Relative current-factor sigma of one instance, from mobility, width and length."""
        return math.sqrt(self.factuo_mm ** 2 / (w * l) + (self.dw_mm / (w * 1e-6)) ** 2 + (self.dl_mm / (l * 1e-6)) ** 2)


def models_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")


def device_entry(device):
    if device not in DEVICES:
        raise MismatchError(f"unknown device {device!r}; known: {', '.join(DEVICES)}")
    return DEVICES[device]


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MismatchError(f"can't read the kit's model file {path}: {error.strerror}") from None


def kit_mismatch(device, folder=None):
    """The mismatch parameters of one device, read from the kit, after checking how its model applies them."""
    _, family, prefix = device_entry(device)
    folder = Path(folder) if folder else models_folder()
    parameters_file = folder / f"sg13g2_mos{family}_mismatch.lib"
    model_file = folder / f"sg13g2_mos{family}_mod_mismatch.lib"

    # PARAMETERS
    text = _read(parameters_file)
    values = {}
    for name in ("delvto", "factuo", "dw", "dl"):
        found = re.findall(rf"(?im)^\s*\.param\s+{prefix}_{name}_mm\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise MismatchError(f"{parameters_file} defines {prefix}_{name}_mm {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise MismatchError(f"{parameters_file}: {prefix}_{name}_mm = {found[0]!r} is not a number") from None
        if not values[name] > 0:
            raise MismatchError(f"{parameters_file}: {prefix}_{name}_mm = {found[0]} is not positive")

    # SCALING
    subcircuit = re.search(rf"(?ims)^\.subckt\s+{DEVICES[device][0]}\s(.*?)^\.ends", _read(model_file))
    if not subcircuit:
        raise MismatchError(f"{model_file} has no subcircuit {DEVICES[device][0]}")
    body = re.sub(r"[ \t]", "", subcircuit[1])
    for name, form in DRAWS.items():
        draws = re.findall(rf"(?im)^\+{name}='([^']*)'", body)
        wanted = form.format(prefix=prefix)
        if not draws or any(draw != wanted for draw in draws):
            raise MismatchError(f"{model_file}: {DEVICES[device][0]} draws {name} as {sorted(set(draws)) or 'nothing'}, "
                                f"not {wanted}, so the hand calculation does not apply")

    return KitMismatch(device, values["delvto"], values["factuo"], values["dw"], values["dl"])


def pair_offset_sigma(mismatch, w, l, units, id_over_gm):
    """Sigma in V of V(g1) - V(g2) for a pair of `units` kit instances per side, each W x L um, at equal currents."""
    if units < 1 or w <= 0 or l <= 0 or id_over_gm <= 0:
        raise MismatchError(f"no pair of {units} units of {w} x {l} um at Id/gm {id_over_gm} V")
    unit = math.hypot(mismatch.sigma_vt(w, l), id_over_gm * mismatch.sigma_beta(w, l))
    return math.sqrt(2) * unit / math.sqrt(units)


def limit_mv(sigmas_v, factor=LIMIT_FACTOR):
    """The row's limit in mV: the worst corner's hand sigma times the factor, rounded up to 0.1 mV."""
    if not sigmas_v:
        raise MismatchError("no hand sigma to derive a limit from")
    return math.ceil(round(max(sigmas_v) * factor * 1e4, 6)) / 10


def mirror_ratio_sigma(mismatch, w, l, reference_units, output_units, id_over_gm):
    """Relative sigma of I(out) / (ratio * I(ref)) - 1, for units of W x L um at equal gate and drain voltages."""
    if reference_units < 1 or output_units < 1 or w <= 0 or l <= 0 or id_over_gm <= 0:
        raise MismatchError(f"no mirror of {reference_units} and {output_units} units of {w} x {l} um at "
                            f"Id/gm {id_over_gm} V")
    unit = math.hypot(mismatch.sigma_vt(w, l) / id_over_gm, mismatch.sigma_beta(w, l))
    return unit * math.sqrt(1 / reference_units + 1 / output_units)


def mirror_currents(deck):
    """{cell: reference current in A} that a mirror bench sets once each as .param iref_CELL in nA."""
    try:
        found = re.findall(r"(?m)^\.param\s+iref_(\w+)\s*=\s*(\d+(?:\.\d+)?)n\s*$", Path(deck).read_text())
    except OSError as error:
        raise MismatchError(f"can't read {deck}: {error.strerror}") from None
    currents = {}
    for cell, value in found:
        if cell in currents:
            raise MismatchError(f"{deck} sets iref_{cell} twice")
        currents[cell] = float(value) * 1e-9
    if not currents:
        raise MismatchError(f"{deck} sets no reference current as .param iref_CELL in nA")
    return currents


# CAPACITOR MISMATCH
# The kit scales each cap_cmim instance by one draw of this form, so the relative sigma of an instance is the draw's
# sigma over the square root of its area in um2.
CAP_DRAW = "agauss(1,{sigma},(mm_ok!=1?0:1))"
CAP_SCALE = "scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'"
CAP_LIMIT_STEP = 0.001   # %


def kit_cap_mismatch(folder=None):
    """Relative sigma of a cap_cmim instance times the square root of its area in um2 (0.01 for 1 % um)."""
    folder = Path(folder) if folder else models_folder()
    path = folder / "capacitors_mod_mismatch.lib"
    subcircuit = re.search(r"(?ims)^\.subckt\s+cap_cmim\s(.*?)^\.ends", _read(path))
    if not subcircuit:
        raise MismatchError(f"{path} has no subcircuit cap_cmim")
    body = re.sub(r"[ \t]", "", subcircuit[1])
    draws = re.findall(r"(?im)^\.paramcap_carea_mm='agauss\(1,([^,]+),\(mm_ok!=1\?0:1\)\)'\s*$", body)
    if len(draws) != 1:
        raise MismatchError(f"{path}: cap_cmim draws cap_carea_mm {len(draws)} times in the form "
                            f"{CAP_DRAW.format(sigma='SIGMA')}, not once")
    try:
        sigma = float(draws[0])
    except ValueError:
        raise MismatchError(f"{path}: the cap_carea_mm sigma {draws[0]!r} is not a number") from None
    if not 0 < sigma < 1:
        raise MismatchError(f"{path}: the cap_carea_mm sigma {sigma} is not a fraction")
    scales = re.findall(r"(?im)^C1\S*(scale='[^']*')", body)
    if not scales or any(scale != CAP_SCALE for scale in scales):
        raise MismatchError(f"{path}: cap_cmim scales its capacitor by {sorted(set(scales)) or 'nothing'}, not "
                            f"{CAP_SCALE}, so the hand calculation does not apply")
    return sigma


def ratio_sigma(area_sigma, width, length, largest, others):
    """Relative sigma of C(largest) / C(others) - 1 for groups of `largest` and `others` units of W x L um."""
    if width <= 0 or length <= 0 or largest < 1 or others < 1 or area_sigma <= 0:
        raise MismatchError(f"no ratio of {largest} against {others} units of {width} x {length} um")
    unit = area_sigma / math.sqrt(width * length)
    return unit * math.sqrt(1 / largest + 1 / others)


def limit_percent(sigmas, factor=LIMIT_FACTOR):
    """A ratio row's limit in %: the worst corner's hand sigma times the factor, rounded up to 0.001 %."""
    sigmas = [sigmas] if isinstance(sigmas, (int, float)) else list(sigmas)
    if not sigmas or not all(sigma > 0 for sigma in sigmas):
        raise MismatchError("no hand sigma to derive a limit from")
    steps = math.ceil(round(max(sigmas) * 100 * factor / CAP_LIMIT_STEP, 6))
    return round(steps * CAP_LIMIT_STEP, 6)


# OPERATING POINT
OP_DECK = """id/gm of one diode-connected {model}
.lib {folder}/corner{library}.lib mos_{process}
.temp {temp}
vdd vdd 0 {vdd}
{source}
xunit d d {rail} {rail} {model} w={w}u l={l}u ng=1
.control
set num_threads=1
dc iunit {low} {high} {step}
let vgs = abs(v(d) - {rail_volts})
print vgs[0] vgs[1]
.endc
.end
"""


def corners(limits=ROOT / "signoff/primitives.limits.toml"):
    """[(name, process, temp, vdd)] of the configuration's corners."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MismatchError(f"can't read the corners in {limits}: {error}") from None
    found = [(corner.get("name"), corner.get("process"), corner.get("temp"), corner.get("vdd")) for corner in table.get("corner", [])]
    if not found or any(None in corner for corner in found):
        raise MismatchError(f"{limits} has no complete [[corner]] entries")
    return found


def run_deck(program, deck, models, folder, timeout):
    """Return code and log of one deck run in `folder`, with the kit's .spiceinit beside it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(models.parent / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2",
                       PDK_ROOT=str(models.parents[3]))
    try:
        done = subprocess.run([program, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env=environment, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MismatchError(f"ngspice took longer than {timeout} s on {folder / 'deck.sp'}") from None
    return done.returncode, done.stdout + done.stderr


def _run_unit_deck(program, deck, models):
    with tempfile.TemporaryDirectory(prefix="mismatch_") as scratch:
        return run_deck(program, deck, models, scratch, timeout=120)


def id_over_gm(device, w, l, current, process, temp, vdd=0.9, folder=None, ngspice="ngspice"):
    """Id/gm in V of one unit carrying `current` A at a corner, from an ngspice DC run with the kit's plain models."""
    model, family, _ = device_entry(device)
    folder = Path(folder) if folder else models_folder()
    program = shutil.which(ngspice)
    if program is None:
        raise MismatchError(f"{ngspice} is not on PATH, so Id/gm can't be found")
    if not (folder / f"cornerMOS{family}.lib").is_file():
        raise MismatchError(f"there is no {folder / f'cornerMOS{family}.lib'}")

    # Two currents 1 % either side give Id/gm as dVgs / d ln(Id).
    low, high = current * 0.99, current * 1.01
    pmos = device.endswith("pmos")
    rail = "vdd" if pmos else "0"
    source = f"iunit d 0 {low:.6e}" if pmos else f"iunit vdd d {low:.6e}"
    deck = OP_DECK.format(model=model, folder=folder, library=f"MOS{family}", process=process, temp=temp, vdd=vdd,
                          source=source, rail=rail, rail_volts=vdd if pmos else 0, w=w, l=l, low=f"{low:.6e}", high=f"{high:.6e}", step=f"{high - low:.6e}")
    kit_init = folder.parent / ".spiceinit"
    if not kit_init.is_file():
        raise MismatchError(f"there is no {kit_init}")

    returncode, log = _run_unit_deck(program, deck, folder)
    found = [re.search(rf"(?m)^vgs\[{index}\]\s*=\s*(\S+)", log) for index in (0, 1)]
    if returncode or not all(found) or re.search(r"(?im)^\s*(error|fatal)\b", log):
        raise MismatchError(f"ngspice found no operating point for {model} at {process} {temp} C: {log.strip()[-600:]}")
    first, second = (float(match[1]) for match in found)
    result = (second - first) / math.log(high / low)
    if not 0.005 < result < 1.0:
        raise MismatchError(f"Id/gm of {model} at {process} {temp} C came out as {result:.4g} V")
    return result


# MONTE CARLO FIGURES
def value_lines(path):
    """(line number, row, where, value) of every figure in a signoff spec/values.csv."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MismatchError(f"can't read {path}: {error.strerror}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise MismatchError(f"{path} does not start with the header row,where,value,unit,netlist")
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != 5:
            raise MismatchError(f"{path} line {number} has {len(line)} fields, not 5")
        row, where, value, _, _ = line
        try:
            figure = float(value)
        except ValueError:
            raise MismatchError(f"{path} line {number}: {value!r} is not a number") from None
        if not math.isfinite(figure):
            raise MismatchError(f"{path} line {number}: {value} is not finite")
        yield number, row, where, figure


def read_sigmas(path, samples=None):
    """{(row, corner): sigma} from a signoff spec/values.csv, for the rows taken as a sigma of samples."""
    found = {}
    for number, row, where, figure in value_lines(path):
        match = re.fullmatch(r"([\w.+-]+), sigma of (\d+) samples", where)
        if not match or (samples is not None and int(match[2]) != samples):
            continue
        if figure < 0:
            raise MismatchError(f"{path} line {number}: {figure} is no sigma")
        if (row, match[1]) in found:
            raise MismatchError(f"{path} holds {row} at {match[1]} twice")
        found[row, match[1]] = figure
    return found


def read_values(path):
    """{(row, corner): value} from a signoff spec/values.csv, for the rows taken without mismatch."""
    found = {}
    for number, row, where, figure in value_lines(path):
        if not re.fullmatch(r"[\w.+-]+", where):
            continue
        if (row, where) in found:
            raise MismatchError(f"{path} holds {row} at {where} twice")
        found[row, where] = figure
    return found


def compare(monte_carlo, hand, tolerance=TOLERANCE):
    """The relative error of the Monte Carlo sigma against the hand sigma. Raises when it is off by more than the tolerance."""
    if not (hand > 0 and math.isfinite(hand)) or not (monte_carlo >= 0 and math.isfinite(monte_carlo)):
        raise MismatchError(f"can't compare a Monte Carlo sigma of {monte_carlo} with a hand sigma of {hand}")
    error = monte_carlo / hand - 1
    if abs(error) > tolerance:
        raise MismatchError(f"Monte Carlo sigma {monte_carlo:.4g} is {error:+.1%} from the hand sigma {hand:.4g}, "
                            f"outside {tolerance:.0%}")
    return error


def run_sim(config, bench, samples, corner, signoff="signoff", timeout=1800):
    """The folder of one `signoff sim` run of a bench over `samples` mismatch samples at one corner."""
    program = shutil.which(signoff)
    if program is None:
        raise MismatchError(f"{signoff} is not on PATH, so the Monte Carlo sigma can't be found")
    command = [program, "sim", str(config), bench, "--samples", str(samples), "--corner", corner]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MismatchError(f"{' '.join(command)} took longer than {timeout} s") from None
    log = done.stdout + done.stderr
    folder = re.findall(r"(?m)runs in (\S+)\s*$", log)
    if done.returncode or len(folder) != 1:
        raise MismatchError(f"{' '.join(command)} failed (exit {done.returncode}): {log.strip()[-600:]}")
    return ROOT / folder[0]


def monte_carlo(config, bench, samples, corner, signoff="signoff", timeout=1800):
    """{row: sigma} of one bench over `samples` mismatch samples at one corner, from `signoff sim` on the extracted cells."""
    folder = run_sim(config, bench, samples, corner, signoff, timeout)

    # Only rows taken over exactly this corner and sample count are returned.
    found = {}
    for (row, where), value in read_sigmas(folder / "values.csv", samples).items():
        if where == corner:
            found[row] = value
    if not found:
        raise MismatchError(f"signoff sim {bench} gave no sigma of {samples} samples at {corner}")
    return found


def bench_current(deck):
    """The bias current in A that a pair bench sets once as .param ibias in nA."""
    try:
        found = re.findall(r"(?m)^\.param\s+ibias\s*=\s*(\d+(?:\.\d+)?)n\s*$", Path(deck).read_text())
    except OSError as error:
        raise MismatchError(f"can't read {deck}: {error.strerror}") from None
    if len(found) != 1:
        raise MismatchError(f"{deck} sets ibias {len(found)} times in nA, not once")
    return float(found[0]) * 1e-9


# SAMPLE WINDOWS
def read_sample_logs(folder, corner, samples):
    """{figure: [value of sample 1, 2, ...]} from the run.log of each `<corner>_sample_<n>` run that `signoff sim` leaves."""
    folder = Path(folder)
    found = {}
    for sample in range(1, samples + 1):
        log = folder / f"{corner}_sample_{sample}" / "run.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise MismatchError(f"can't read {log}: {error.strerror}") from None
        values = {}
        for line in text.splitlines():
            match = re.fullmatch(r"\s*(offset_\w+)\s*=\s*(\S+)\s*", line)
            if not match:
                continue
            try:
                value = float(match[2])
            except ValueError:
                raise MismatchError(f"{log}: {match[1]} = {match[2]!r} is not a number") from None
            if not math.isfinite(value) or match[1] in values:
                raise MismatchError(f"{log}: {match[1]} is {'given twice' if match[1] in values else match[2]}")
            values[match[1]] = value
        if not values:
            raise MismatchError(f"{log} holds no offset figure")
        if found and set(values) != set(found):
            raise MismatchError(f"{log} gives {sorted(values)}, not {sorted(found)}")
        for name, value in values.items():
            found.setdefault(name, []).append(value)
    return found


def sigma(values):
    """Sample standard deviation, with n - 1 in the denominator as signoff takes it."""
    if len(values) < 2:
        raise MismatchError(f"a sigma needs two values or more, not {len(values)}")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def window_study(values, limit, size=30):
    """Sigma of the first `size` samples, of all, and of each disjoint window of `size`, with the windows over the limit."""
    if size < 2 or not values or len(values) % size:
        raise MismatchError(f"{len(values)} samples do not split into windows of {size}")
    if not (limit > 0 and math.isfinite(limit)):
        raise MismatchError(f"no limit to hold the windows to: {limit}")
    windows = [sigma(values[start:start + size]) for start in range(0, len(values), size)]
    worst = max(range(len(windows)), key=lambda index: windows[index])
    return {"first": windows[0], "all": sigma(values), "windows": windows,
            "over": [index + 1 for index, window in enumerate(windows) if window > limit],
            "worst": windows[worst], "worst_window": worst + 1}


# GATE-REFERRED SENSITIVITIES
SENSITIVITY_DECK = """gate-referred sensitivities of one diode-connected {model}
.lib {folder}/corner{library}.lib mos_{process}
.temp {temp}
vdd vdd 0 {vdd}
.subckt probe d g s b w=1u l=1u shift=0 mobility=1 ng=1 m=1 rfmode=0 pre_layout=0 trise=0
.include {folder}/sg13g2_mos{family}_parm.lib
n1 d g s b {prefix}_psp w=w l=l nf=1 mult=1 as='w*0.34e-6' ad='w*0.34e-6' ps='2*(w+0.34e-6)' pd='2*(w+0.34e-6)'
+ ngcon=2 delvto=shift factuo=mobility
.ends
{units}
.control
set num_threads=1
op
print {prints}
.endc
.end
"""

# step of each draw: threshold shift in V, mobility factor, relative width and length
STEPS = {"delvto": 1e-3, "factuo": 1e-2, "w": 1e-2, "l": 1e-2}


def gate_sensitivities(device, w, l, current, process, temp, vdd=0.9, folder=None, ngspice="ngspice"):
    """dVgs per unit of each mismatch draw (delvto in V, factuo, W and L in m) of one diode-connected unit.

    The kit's model card is driven directly with the four draws stepped one at a time, so each sensitivity includes
    what the hand formula leaves out (drain-induced barrier lowering in the diode, short-channel threshold roll-off)."""
    model, family, prefix = device_entry(device)
    folder = Path(folder) if folder else models_folder()
    program = shutil.which(ngspice)
    if program is None:
        raise MismatchError(f"{ngspice} is not on PATH, so the sensitivities can't be found")
    for needed in (folder / f"cornerMOS{family}.lib", folder / f"sg13g2_mos{family}_parm.lib", folder.parent / ".spiceinit"):
        if not needed.is_file():
            raise MismatchError(f"there is no {needed}")

    # UNITS
    pmos = device.endswith("pmos")
    cases = {"nominal": (w, l, 0, 1), "delvto": (w, l, STEPS["delvto"], 1), "factuo": (w, l, 0, 1 + STEPS["factuo"]),
             "w": (w * (1 + STEPS["w"]), l, 0, 1), "l": (w, l * (1 + STEPS["l"]), 0, 1)}
    units = []
    for name, (width, length, shift, mobility) in cases.items():
        rail = "vdd" if pmos else "0"
        units.append(f"x{name} g{name} g{name} {rail} {rail} probe w={width}u l={length}u shift={shift} mobility={mobility}")
        units.append(f"i{name} g{name} 0 {current:.6e}" if pmos else f"i{name} vdd g{name} {current:.6e}")
    deck = SENSITIVITY_DECK.format(model=model, folder=folder, library=f"MOS{family}", process=process, temp=temp,
                                   vdd=vdd, family=family, prefix=prefix, units="\n".join(units),
                                   prints=" ".join(f"v(g{name})" for name in cases))

    returncode, log = _run_unit_deck(program, deck, folder)
    found = {name: re.search(rf"(?m)^v\(g{name}\)\s*=\s*(\S+)", log) for name in cases}
    if returncode or not all(found.values()) or re.search(r"(?im)^\s*(error|fatal)\b", log):
        raise MismatchError(f"ngspice found no operating point for {model} at {process} {temp} C: {log.strip()[-600:]}")
    vgs = {name: abs(float(match[1]) - (vdd if pmos else 0)) for name, match in found.items()}

    # Each step is taken in the draw's own unit, so the sensitivity multiplies the kit's sigma directly.
    return {"delvto": (vgs["delvto"] - vgs["nominal"]) / STEPS["delvto"],
            "factuo": (vgs["factuo"] - vgs["nominal"]) / STEPS["factuo"],
            "w": (vgs["w"] - vgs["nominal"]) / (w * STEPS["w"] * 1e-6),
            "l": (vgs["l"] - vgs["nominal"]) / (l * STEPS["l"] * 1e-6)}


def linear_pair_sigma(mismatch, sensitivities, w, l, units):
    """Sigma in V of a pair's offset, summing each draw's sigma times its simulated sensitivity."""
    if units < 1 or w <= 0 or l <= 0 or set(sensitivities) != set(STEPS):
        raise MismatchError(f"no pair of {units} units of {w} x {l} um with sensitivities {sorted(sensitivities)}")
    unit = math.sqrt((sensitivities["delvto"] * mismatch.sigma_vt(w, l)) ** 2
                     + (sensitivities["factuo"] * mismatch.factuo_mm / math.sqrt(w * l)) ** 2
                     + (sensitivities["w"] * mismatch.dw_mm) ** 2 + (sensitivities["l"] * mismatch.dl_mm) ** 2)
    return math.sqrt(2) * unit / math.sqrt(units)


# MANY DRAWS
MANY_DECK = """{copies} copies of each pair cell, one mismatch draw each
.lib {folder}/cornerMOSlv.lib mos_{process}_mismatch
.lib {folder}/cornerMOShv.lib mos_{process}_mismatch
.option seed={seed}
.temp {temp}
.param vdd={vdd}
{cells}
vdd vdd 0 {{vdd}}
{pairs}
.option reltol=1e-7 vntol=1e-10 abstol=1e-15
.nodeset {nodesets}
.control
set num_threads=1
op
{prints}
.endc
.end
"""


def many_draws_deck(cells, copies, seed, corner, current, folder=None):
    """A deck holding `copies` of each pair cell, each half diode-connected at `current`, as the pair bench biases them.

    cells is [(name, device, netlist text)]; every copy draws its own mismatch, so one run gives `copies` draws."""
    _, process, temp, vdd = corner
    folder = Path(folder) if folder else models_folder()
    if copies < 1 or not cells:
        raise MismatchError(f"no deck of {copies} copies of {len(cells)} cells")
    pairs, nodesets, prints = [], [], []
    for name, device, netlist in cells:
        ports = re.search(rf"(?im)^\.subckt\s+{name}\s+([^\n]*)$", netlist)
        if not ports or ports[1].split()[:6] != ["d1", "d2", "g1", "g2", "s", "b"]:
            raise MismatchError(f"the netlist of {name} has no .subckt {name} d1 d2 g1 g2 s b")
        pmos = device_entry(device)[0].endswith("pmos")
        rail = "vdd" if pmos else "0"
        start = vdd - (0.7 if device == "hv_pmos" else 0.6) if pmos else (0.5 if device == "hv_nmos" else 0.3)
        extra = " 0" * (len(ports[1].split()) - 6)
        for copy in range(copies):
            one, two = f"{name}_{copy}_1", f"{name}_{copy}_2"
            pairs.append(f"x{name}_{copy} {one} {two} {one} {two} {rail} {rail}{extra} {name}")
            for node in (one, two):
                pairs.append(f"i{node} {node} 0 {current:.6e}" if pmos else f"i{node} vdd {node} {current:.6e}")
                nodesets.append(f"v({node})={start:.3f}")
            prints.append(f"print (v({one}) - v({two})) * 1000")
    return MANY_DECK.format(copies=copies, folder=folder, process=process, seed=seed, temp=temp, vdd=vdd,
                            cells="\n".join(netlist.strip() for _, _, netlist in cells), pairs="\n".join(pairs),
                            nodesets=" ".join(nodesets), prints="\n".join(prints))


def read_draws(log, names, copies):
    """{cell: [offset in mV of each copy]} from the log of a many-draw deck."""
    found = {}
    for match in re.finditer(r"(?m)^\(v\((\w+)_(\d+)_1\)\s*-\s*v\(\w+_2\)\)\s*\*\s*1000\s*=\s*(\S+)\s*$", log):
        try:
            value = float(match[3])
        except ValueError:
            raise MismatchError(f"the draw of {match[1]} copy {match[2]} is {match[3]!r}, not a number") from None
        if not math.isfinite(value):
            raise MismatchError(f"the draw of {match[1]} copy {match[2]} is {match[3]}")
        found.setdefault(match[1], {})[int(match[2])] = value
    for name in names:
        if sorted(found.get(name, {})) != list(range(copies)):
            raise MismatchError(f"the log gives {len(found.get(name, {}))} draws of {name}, not {copies}")
    if set(found) != set(names):
        raise MismatchError(f"the log gives draws of {sorted(set(found) - set(names))}, which the deck does not hold")
    return {name: [found[name][copy] for copy in range(copies)] for name in names}


def run_many_draws(deck, folder, ngspice="ngspice", timeout=1800):
    """The log of one many-draw deck, run in its own folder with the kit's .spiceinit."""
    program = shutil.which(ngspice)
    if program is None:
        raise MismatchError(f"{ngspice} is not on PATH, so the draws can't be made")
    models = models_folder()
    if not (models.parent / ".spiceinit").is_file():
        raise MismatchError(f"there is no {models.parent / '.spiceinit'}")
    returncode, log = run_deck(program, deck, models, folder, timeout)
    (Path(folder) / "deck.log").write_text(log)
    if returncode or re.search(r"(?im)^\s*(error|fatal)\b", log):
        raise MismatchError(f"ngspice failed on {Path(folder) / 'deck.sp'}: {log.strip()[-600:]}")
    return log
