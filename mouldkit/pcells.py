"""The kit's SG13_dev PCells, made by one klayout run for every parameter set that is missing and kept on disk by
digest.
"""
import hashlib
import json
import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import gdstk

from . import arguments

__all__ = ["Pcell", "PcellCache", "PcellError", "check_kit", "klayout_path"]

SCRIPT = Path(__file__).with_name("klayout_pcells.py")
LIBRARY = Path("python", "sg13g2_pycell_lib")   # the kit's PCell code under its klayout folder
DEFAULT_PDK_ROOT = "/opt/pdk"


class PcellError(RuntimeError):
    """A PCell that klayout could not make, or a kit or klayout that is not there."""


@dataclass(frozen=True)
class Pcell:
    """One parameter set of one SG13_dev PCell; values are strings as the kit's library takes them."""
    name: str
    params: tuple

    @classmethod
    def of(cls, name, **params):
        """The parameter set of PCell name, such as Pcell.of("nmos", w="1u", l="0.5u", ng="1").

        name: the PCell's name in SG13_dev, text.
        params: its parameters, each written as text.

        Refuses (ArgumentError) a name that is not text.
        """
        if not isinstance(name, str) or not name:
            raise arguments.ArgumentError(f"name must be the text of a PCell name, not {name!r}")
        return cls(name, tuple(sorted((key, str(value)) for key, value in params.items())))

    @property
    def digest(self):
        """Twelve hex digits of the name and parameters, the same in every order of the parameters."""
        text = json.dumps([self.name, list(self.params)])
        return hashlib.sha256(text.encode()).hexdigest()[:12]

    @property
    def cell_name(self):
        """The name of the made cell, such as nmos_0123456789ab."""
        return f"{self.name}_{self.digest}"


def drawn_cell(pcell, path):
    """The PCell's cell in a GDS file, or None when the file holds no such cell or only empty ones."""
    library = gdstk.read_gds(str(path))
    cell = next((c for c in library.cells if c.name == pcell.cell_name), None)
    return cell if cell is not None and cell.bounding_box() is not None else None


# The kit clamps some parameters instead of refusing them (nmos with w = 0 comes back with a flat Activ), so a
# shape without area marks a device that was not drawn as asked.
def check_drawn(pcell, path):
    """Raises PcellError unless the file at path holds the PCell's cell with every shape of some area."""
    cell = drawn_cell(pcell, path) if path.exists() else None
    if cell is None:
        raise PcellError(f"klayout left no cell for {pcell.name} {dict(pcell.params)}")
    for polygon in cell.polygons:
        if polygon.area() <= 0:
            raise PcellError(f"{pcell.name} {dict(pcell.params)} came back with a shape of no area on layer "
                             f"{polygon.layer}/{polygon.datatype}; the kit did not draw these parameters")


def klayout_path():
    """The kit's klayout folder: KLAYOUT_PATH when it is set, else PDK_ROOT/ihp-sg13g2/libs.tech/klayout."""
    if os.environ.get("KLAYOUT_PATH"):
        return os.environ["KLAYOUT_PATH"]
    return str(Path(os.environ.get("PDK_ROOT", DEFAULT_PDK_ROOT), "ihp-sg13g2/libs.tech/klayout"))


def check_kit():
    """Raises PcellError unless the klayout folder holds the kit's PCell library, naming the folder it tried
    and where that came from."""
    if os.environ.get("KLAYOUT_PATH"):
        folders = os.environ["KLAYOUT_PATH"].split(os.pathsep)
        origin = f"KLAYOUT_PATH={os.environ['KLAYOUT_PATH']}"
    else:
        folders = [klayout_path()]
        origin = (f"PDK_ROOT={os.environ['PDK_ROOT']}" if os.environ.get("PDK_ROOT")
                  else f"the default PDK_ROOT {DEFAULT_PDK_ROOT}, PDK_ROOT being unset")
    if not any(Path(folder, LIBRARY).is_dir() for folder in folders if folder):
        raise PcellError(f"the kit's SG13_dev PCell library ({LIBRARY}) is not in {', '.join(folders)}, the "
                         f"klayout folder taken from {origin}; KLAYOUT_PATH or PDK_ROOT must lead to "
                         f"ihp-sg13g2/libs.tech/klayout")


def source_digest(pcell_name):
    """Hash of our klayout script and of the kit's code for one PCell, so that a change to either remakes it."""
    text = SCRIPT.read_bytes()
    code = Path(klayout_path(), "python/sg13g2_pycell_lib/ihp", f"{pcell_name}_code.py")
    if code.exists():
        text += code.read_bytes()
    return hashlib.sha256(text).hexdigest()[:8]


class PcellCache:
    """Device cells made by one klayout run for all missing parameter sets, kept under build/ by digest.

    folder: where the made cells are kept, default build/pcells.
    klayout: the klayout program, a name on PATH or a path, default klayout.
    timeout: the longest a klayout run may take in s, above 0, default 600.

    Refuses (ArgumentError) a folder or program that is not text or a path and a timeout that is not a
    positive number.
    """

    def __init__(self, folder="build/pcells", klayout="klayout", timeout=600):
        self.folder = arguments.path("folder", folder)
        arguments.path("klayout", klayout)
        self.klayout = os.fspath(klayout)
        arguments.number("timeout", timeout, above=0, unit=" s")
        self.timeout = timeout
        self.runs = 0

    def path(self, pcell):
        """The file that holds the made cell of one Pcell."""
        return self.folder / f"{pcell.cell_name}_{source_digest(pcell.name)}.gds"

    def make(self, pcells):
        """Makes every Pcell of pcells that is not kept yet, in one klayout run, and returns the list of those made.

        Raises PcellError, before klayout runs, when klayout is not on PATH or the kit's PCell library is not in
        the klayout folder, and after it when klayout fails, times out or leaves a cell that is missing, empty
        or has a shape of no area. Refuses (ArgumentError) pcells that is not a list or tuple of Pcell.
        """
        for pcell in arguments.sequence("pcells", pcells):
            arguments.instance("pcells", pcell, Pcell)
        missing = sorted({pcell for pcell in pcells if not self.path(pcell).exists()}, key=lambda p: p.cell_name)
        if not missing:
            return []
        program = shutil.which(self.klayout)
        if program is None:
            raise PcellError(f"klayout ({self.klayout}) is not on PATH; the SG13_dev PCells can't be made")
        check_kit()
        self.folder.mkdir(parents=True, exist_ok=True)

        with tempfile.TemporaryDirectory(dir=self.folder) as scratch:
            scratch = Path(scratch)
            status = scratch / "status.json"
            job = {"status": str(status), "devices": [
                {"pcell": p.name, "params": dict(p.params), "cell": p.cell_name, "out": str(scratch / f"{p.cell_name}.gds")}
                for p in missing]}
            (scratch / "job.json").write_text(json.dumps(job, indent=1))
            # The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder and
            # deletes them, so klayout runs that start together lose SG13_dev. Each run gets a folder of its own.
            env = dict(os.environ, KLAYOUT_PATH=klayout_path(), TMPDIR=str(scratch))
            try:
                done = subprocess.run([program, "-zz", "-r", str(SCRIPT), "-rd", f"job={scratch / 'job.json'}"],
                                      capture_output=True, text=True, env=env, timeout=self.timeout)
            except subprocess.TimeoutExpired:
                raise PcellError(f"klayout did not finish {len(missing)} PCells within {self.timeout} s") from None
            finally:
                self.runs += 1
            if not status.exists():
                tail = (done.stdout + done.stderr).strip()[-800:]
                raise PcellError(f"klayout wrote no status (exit {done.returncode}); is KLAYOUT_PATH "
                                 f"({env['KLAYOUT_PATH']}) the kit's klayout folder? {tail}")
            try:
                report = json.loads(status.read_text())
                if not isinstance(report, dict):
                    raise ValueError("not an object")
            except ValueError as error:
                raise PcellError(f"klayout's status file can't be read ({error})") from None
            if report.get("error"):
                raise PcellError(report["error"])
            for pcell in missing:
                made = scratch / f"{pcell.cell_name}.gds"
                check_drawn(pcell, made)
                os.replace(made, self.path(pcell))
        return missing

    def cell(self, pcell):
        """The made cell of one Pcell, read from its file; raises PcellError when it was not made."""
        arguments.instance("pcell", pcell, Pcell)
        path = self.path(pcell)
        if not path.exists():
            raise PcellError(f"{pcell.name} {dict(pcell.params)} was not made; call make() with every device first")
        cell = drawn_cell(pcell, path)
        if cell is None:
            raise PcellError(f"{path} holds no drawn cell {pcell.cell_name}")
        return cell
