import importlib.util
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from mouldkit import build, tech
from mouldkit.pcells import PcellCache

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "blocks" / "comparator" / "layout.py"
SCHEMATIC = ROOT / "blocks" / "comparator" / "comparator.spice"


def load_layout():
    spec = importlib.util.spec_from_file_location("comparator_layout", LAYOUT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def layout():
    return load_layout()


@pytest.fixture(scope="module")
def made(layout):
    return layout.make(PcellCache(folder=str(ROOT / "build" / "pcells")))


def rules(root):
    return subprocess.run([sys.executable, "-m", "mouldkit.rules", str(root / "gds"), str(root / "groups")],
                          capture_output=True, text=True, cwd=ROOT)


def top_labels(cell):
    return {label.text: tuple(label.origin) for label in cell.labels}


def schematic_devices():
    return [line.split()[0] for line in SCHEMATIC.read_text().splitlines() if line.startswith("x")]


# DRAWING
def test_every_port_is_labelled_on_metal_in_the_top_cell(made, layout):
    labels = top_labels(made.cell)
    for port in layout.PORTS:
        assert port in labels
        x, y = labels[port]
        shapes = [p for p in made.cell.polygons if (p.layer, p.datatype) == tech.METAL3 and p.contain(labels[port])]
        assert shapes, f"{port} has no Metal3 under its label at {x}, {y}"


def test_mirrored_nets_run_on_mirrored_spines(layout):
    for left, right in (("x1", "x2"), ("o1", "o2"), ("inp", "inn"), ("ap", "an"), ("bp", "bn"), ("outp", "outn"),
                        ("sap", "san")):
        assert layout.SPINES[left] == -layout.SPINES[right]
    assert layout.spine_xs("vdd") == (-layout.SPINES["vdd"][1], layout.SPINES["vdd"][1])
    positions = [x for net in layout.SPINES for x in layout.spine_xs(net)]
    assert len(positions) == len(set(positions))


def test_own_rows_are_mirror_images(layout):
    for row in (layout.NMOS_ROW, layout.PMOS_ROW):
        half = len(row) // 2
        for left, right in zip(row[:half], reversed(row[-half:])):
            assert (left.pcell, left.w, left.l) == (right.pcell, right.w, right.l)
            assert left.flip != right.flip


def test_every_schematic_device_is_drawn_once(layout):
    own = [device.name for device in layout.NMOS_ROW + layout.PMOS_ROW + (layout.IDLE_SWITCH, layout.REFERENCE)]
    assert len(own) == len(set(own))
    assert set(own) <= set(schematic_devices())


def test_group_file_names_the_comparators_nets(made):
    names = {group.name for group in made.groups}
    assert names == {"pair", "neutralisation", "integration", "latch_pmos", "latch_nmos", "tail", "bias_mirror"}
    pair = next(group for group in made.groups if group.name == "pair")
    assert pair.roles["A"] == {"drain": "x1", "gate": "inp", "source": "cs"}
    assert pair.roles["B"] == {"drain": "x2", "gate": "inn", "source": "cs"}
    latch = next(group for group in made.groups if group.name == "latch_pmos")
    assert {latch.roles["A"]["gate"], latch.roles["B"]["gate"]} == {"o1", "o2"}
    assert {latch.roles["A"]["source"], latch.roles["B"]["source"]} == {"x1", "x2"}


def test_unit_centres_lie_in_the_top_cells_coordinates(made):
    (x0, y0), (x1, y1) = made.cell.bounding_box()
    for group in made.groups:
        for points in group.units.values():
            for x, y in points:
                assert x0 < x < x1 and y0 < y < y1


# LAYOUT-RULE SCRIPT
def test_rule_script_passes_the_comparator(made, tmp_path):
    build.write(made, tmp_path)
    done = rules(tmp_path)
    assert done.returncode == 0, done.stdout[-2000:]
    assert "comparator pair centroid PASS" in done.stdout


def test_rule_script_fails_a_latch_unit_moved_out_of_its_ring(made, tmp_path):
    latch = next(group for group in made.groups if group.name == "latch_nmos")
    far = {role: tuple((x, y - 200.0) for x, y in points) for role, points in latch.units.items()}
    moved = replace(made, groups=[replace(group, units=far) if group is latch else group for group in made.groups])
    build.write(moved, tmp_path)
    done = rules(tmp_path)
    assert done.returncode == 1
    assert "comparator latch_nmos devices FAIL" in done.stdout


@pytest.mark.xfail(strict=True, reason="listed miss: the layout-rule script judges only the library's matched "
                                       "groups, so a drain reset switch (xn7) drawn at twice the width of its "
                                       "mirror (xn8) in the comparator's own NMOS row passes")
def test_rule_script_fails_unequal_reset_switches(layout, tmp_path, monkeypatch):
    row = tuple(replace(device, w=0.6) if device.name == "xn7" else device for device in layout.NMOS_ROW)
    monkeypatch.setattr(layout, "NMOS_ROW", row)
    made = layout.make(PcellCache(folder=str(ROOT / "build" / "pcells")))
    build.write(made, tmp_path)
    done = rules(tmp_path)
    assert done.returncode == 1
