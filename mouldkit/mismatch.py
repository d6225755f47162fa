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

    with tempfile.TemporaryDirectory(prefix="id_over_gm_") as scratch:
        scratch = Path(scratch)
        shutil.copy(kit_init, scratch / ".spiceinit")
        (scratch / "unit.sp").write_text(deck)
        environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(scratch), PDK="ihp-sg13g2",
                           PDK_ROOT=str(folder.parents[3]))
        done = subprocess.run([program, "-b", "unit.sp"], cwd=scratch, capture_output=True, text=True,
                              env=environment, timeout=120)
    log = done.stdout + done.stderr
    found = [re.search(rf"(?m)^vgs\[{index}\]\s*=\s*(\S+)", log) for index in (0, 1)]
    if done.returncode or not all(found) or re.search(r"(?im)^\s*(error|fatal)\b", log):
        raise MismatchError(f"ngspice found no operating point for {model} at {process} {temp} C: {log.strip()[-600:]}")
    first, second = (float(match[1]) for match in found)
    result = (second - first) / math.log(high / low)
    if not 0.005 < result < 1.0:
        raise MismatchError(f"Id/gm of {model} at {process} {temp} C came out as {result:.4g} V")
    return result


# MONTE CARLO FIGURES
def read_sigmas(path, samples=None):
    """{(row, corner): sigma} from a signoff spec/values.csv, for the rows taken as a sigma of samples."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MismatchError(f"can't read {path}: {error.strerror}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise MismatchError(f"{path} does not start with the header row,where,value,unit,netlist")
    found = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != 5:
            raise MismatchError(f"{path} line {number} has {len(line)} fields, not 5")
        row, where, value, _, _ = line
        match = re.fullmatch(r"([\w.+-]+), sigma of (\d+) samples", where)
        if not match or (samples is not None and int(match[2]) != samples):
            continue
        try:
            sigma = float(value)
        except ValueError:
            raise MismatchError(f"{path} line {number}: {value!r} is not a number") from None
        if not math.isfinite(sigma) or sigma < 0:
            raise MismatchError(f"{path} line {number}: {value} is no sigma")
        if (row, match[1]) in found:
            raise MismatchError(f"{path} holds {row} at {match[1]} twice")
        found[row, match[1]] = sigma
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


def monte_carlo(config, bench, samples, corner, signoff="signoff", timeout=1800):
    """{row: sigma} of one bench over `samples` mismatch samples at one corner, from `signoff sim` on the extracted cells."""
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

    # Only rows taken over exactly this corner and sample count are returned.
    found = {}
    for (row, where), sigma in read_sigmas(ROOT / folder[0] / "values.csv", samples).items():
        if where == corner:
            found[row] = sigma
    if not found:
        raise MismatchError(f"{' '.join(command)} gave no sigma of {samples} samples at {corner}")
    return found
