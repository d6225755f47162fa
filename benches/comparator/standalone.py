import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "blocks" / "comparator" / "comparator.spice"
CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ff_hot": ("ff", 85)}
VDD = 0.9


class BenchError(RuntimeError):
    pass


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's models can't be found")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOSlv.lib").is_file():
        raise BenchError(f"{folder / 'models'} holds no cornerMOSlv.lib")
    return folder


def deck_text(bench, corner, netlist=NETLIST):
    """A bench written for signoff, with the models, temperature, supply and cells that signoff would add."""
    if corner not in CORNERS:
        raise BenchError(f"corner {corner!r} is none of {', '.join(CORNERS)}")
    process, temperature = CORNERS[corner]
    models = kit_folder() / "models"
    try:
        title, _, body = Path(bench).read_text().partition("\n")
    except OSError as error:
        raise BenchError(f"can't read {bench}: {error.strerror}") from None
    header = [f".lib {models / 'cornerMOSlv.lib'} mos_{process}", f".lib {models / 'cornerMOShv.lib'} mos_{process}",
              f".temp {temperature}", f".param vdd={VDD}", f".include {Path(netlist).resolve()}"]
    return "\n".join([title] + header) + "\n" + body


def run(bench, corner, folder, netlist=NETLIST, timeout=600):
    """Runs a bench outside signoff in `folder` and returns ngspice's output; an ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_folder() / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck_text(bench, corner, netlist))
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice on {bench} at {corner} took longer than {timeout} s") from None
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    if done.returncode != 0 or re.search(r"(?m)^Error", output):
        raise BenchError(f"ngspice on {bench} at {corner} failed; see {folder / 'run.log'}")
    return output


def printed(output, name):
    """The one value printed as 'name = value'."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", output)
    if len(found) != 1:
        raise BenchError(f"the run printed {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{name}: {found[0]!r} is not a number") from None
