import math
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from mouldkit.pcells import Pcell, PcellCache
from mouldkit.rules.layout import read as read_drawing

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "comparator"))
sys.path.insert(0, str(ROOT / "benches" / "device_flavours"))
import flavours  # noqa: E402
import standalone  # noqa: E402
from standalone import BenchError  # noqa: E402

PATCH = ROOT / "tests" / "faults" / "comparator_input_w_halved.patch"
OFFSET_BENCH = ROOT / "benches" / "comparator" / "comparator_offset.sp"
PAIR_LENGTH = 0.5          # um
PAIR_SOURCE = 0.65         # V, the common source at 0.45 V of common mode and tt
PCELLS = ROOT / "build" / "pcells"
NARROW_UNIT = Pcell.of("pmos", w="0.625u", l="0.5u", ng="1")
CACHES = shutil.ignore_patterns("__pycache__")


def patched_copy(folder):
    """The comparator's folder, schematic and layout script, copied and patched."""
    copy = folder / "copy"
    shutil.copytree(ROOT / "blocks" / "comparator", copy / "blocks" / "comparator", ignore=CACHES)
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PATCH)], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy


def patched_netlist(folder):
    return patched_copy(folder) / "blocks" / "comparator" / "comparator.spice"


def hand_offset(corner):
    """n Ut ln 2: in weak inversion the half-width side needs ln 2 / (gm/Id) more source-gate voltage."""
    _, rows = flavours.read_table(flavours.TABLES / "gm_id.csv")
    point = flavours.lookup(rows, flavour="lv_pmos", corner=corner, l_um=PAIR_LENGTH, source_v=PAIR_SOURCE,
                            density_na=1)
    return math.log(2) / point["gm_id_per_v"]


# FAULT
def test_patch_halves_every_inp_unit_and_nothing_else(tmp_path):
    clean = standalone.NETLIST.read_text().splitlines()
    patched = patched_netlist(tmp_path).read_text().splitlines()
    changed = [(old, new) for old, new in zip(clean, patched) if old != new]
    assert len(clean) == len(patched)
    assert len(changed) == 4
    for old, new in changed:
        assert old.startswith("xp1_") and " x1 inp cs vdd " in old
        assert "w=5u" in old and new == old.replace("w=5u", "w=2.5u")


def test_patch_draws_every_inp_unit_of_the_pair_at_half_width(tmp_path):
    assert PCELLS.is_dir(), f"no {PCELLS}; make build first"
    copy = patched_copy(tmp_path)
    shutil.copytree(ROOT / "mouldkit", copy / "mouldkit", ignore=CACHES)
    shutil.copytree(PCELLS, copy / "build" / "pcells")
    kept = {path.name for path in (copy / "build" / "pcells").iterdir()}

    # The script puts its own checkout first on sys.path, so it builds with the copy's library.
    done = subprocess.run([sys.executable, "blocks/comparator/layout.py"], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    # only the narrow unit made
    made = {path.name for path in (copy / "build" / "pcells").iterdir()} - kept
    assert made <= {PcellCache(folder=copy / "build" / "pcells").path(NARROW_UNIT).name}, sorted(made)

    drawing = read_drawing(copy / "build" / "gds" / "comparator.gds", "comparator")
    pair = Counter((device.gate, device.size[0]) for device in drawing.transistors
                   if device.gate in ("inp", "inn") and "cs" in device.diffusions)
    assert pair == {("inp", 0.625): 16, ("inn", 1.25): 16}


def test_fault_offset_is_n_ut_ln2(tmp_path):
    netlist = patched_netlist(tmp_path)
    output = standalone.run(OFFSET_BENCH, "tt", tmp_path / "run", netlist=netlist)
    offset = standalone.printed(output, "offset_mv") / 1000
    expected = hand_offset("tt")
    # The narrow side is on inp, so inp must sit lower than inn at the trip.
    assert offset < 0
    assert abs(offset) == pytest.approx(expected, rel=0.30), f"{offset * 1e3:.2f} mV against {expected * 1e3:.2f} mV"


def test_hand_offset_is_about_20_to_27_mv():
    assert 0.018 < hand_offset("tt") < 0.030


# RUNNER
def test_unknown_corner_fails():
    with pytest.raises(BenchError, match="none of"):
        standalone.deck_text(OFFSET_BENCH, "nokit_corner")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(BenchError, match="can't read"):
        standalone.deck_text(tmp_path / "missing.sp", "tt")


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError, match="PDK_ROOT"):
        standalone.deck_text(OFFSET_BENCH, "tt")


def test_ngspice_error_fails(tmp_path):
    bench = tmp_path / "broken.sp"
    bench.write_text("broken bench\nxdut a b comparator_nokit\n.control\nop\n.endc\n")
    with pytest.raises(BenchError, match="failed"):
        standalone.run(bench, "tt", tmp_path / "run")


@pytest.mark.parametrize("text, message", [
    ("offset_mv = 1.5\noffset_mv = 2.5\n", "2 times"),
    ("other = 1\n", "0 times"),
    ("offset_mv = abc\n", "not a number"),
])
def test_bad_prints_fail(text, message):
    with pytest.raises(BenchError, match=message):
        standalone.printed(text, "offset_mv")
