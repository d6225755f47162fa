import math
import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import numpy
import pytest

from mouldkit import tech
from mouldkit.rules import latchup, measures
from report_lines import parse_lines

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "measures"
TOTAL = re.compile(r"measures (PASS|FAIL): (\d+) cells, (\d+) checks, (\d+) failed, (\d+) not applicable")
LAYERS = {"Metal1": tech.METAL1, "Metal2": tech.METAL2, "Metal3": tech.METAL3, "Metal4": tech.METAL4,
          "Metal5": tech.METAL5, "TopMetal2": tech.TOPMETAL2}
CHECKS = [f"wide-line spacing {name}" for name in LAYERS] + ["LU.b"]


# LAYOUTS
def draw(path, shapes, cell="case"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(cell)
    for layer, shape in shapes:
        if len(shape) == 4:
            x0, y0, x1, y1 = shape
            top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        else:
            top.add(gdstk.Polygon(shape, layer=layer[0], datatype=layer[1]))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path


def judged(tmp_path, shapes):
    results = measures.measure("case", draw(tmp_path / "case.gds", shapes))
    assert [result.check for result in results] == CHECKS
    return {result.check: result for result in results}


def mirrored(shapes, side):
    """The shapes as drawn with the wide line on the left, or mirrored about x = 0 to put it on the right."""
    if side == "left":
        return shapes
    return [(layer, (-x1, y0, -x0, y1)) for layer, (x0, y0, x1, y1) in shapes]


# REPORT LINES
def parse(status, text):
    return parse_lines(status, text, TOTAL)


def run(capsys, *configs):
    status = measures.main([str(config) for config in configs])
    return (status, *parse(status, capsys.readouterr().out))


RULES_TOTAL = re.compile(r"rules (PASS|FAIL): (\d+) cells, (\d+) checks, (\d+) failed")
MEASURED = "a - LU.b PASS largest distance 1.0000 um"
PLANNED = "b - layout N/A not applicable, because c.toml gives b no layout yet"


def test_parser_counts_na_lines_apart():
    total, lines = parse(0, f"{MEASURED}\n{PLANNED}\nmeasures PASS: 2 cells, 1 checks, 0 failed, 1 not applicable\n")
    assert [line.passed for line in lines] == [True, None]


@pytest.mark.parametrize("status, text, pattern", [
    pytest.param(0, f"{MEASURED}\n{PLANNED}\nmeasures PASS: 2 cells, 2 checks, 0 failed, 1 not applicable", TOTAL,
                 id="na counted as a check"),
    pytest.param(0, f"{MEASURED}\n{PLANNED}\nmeasures PASS: 2 cells, 1 checks, 0 failed, 0 not applicable", TOTAL,
                 id="na not counted"),
    pytest.param(0, f"{MEASURED}\n{PLANNED}\nmeasures PASS: 2 cells, 1 checks, 0 failed", TOTAL, id="old total line"),
    pytest.param(0, f"{PLANNED}\nmeasures PASS: 1 cells, 0 checks, 0 failed, 1 not applicable", TOTAL,
                 id="pass of na alone"),
    pytest.param(0, "a - LU.b SKIP no tie\nmeasures PASS: 1 cells, 1 checks, 0 failed, 0 not applicable", TOTAL,
                 id="unknown verdict"),
    pytest.param(0, f"{MEASURED}\nstray words\nmeasures PASS: 1 cells, 1 checks, 0 failed, 0 not applicable", TOTAL,
                 id="unparsed line"),
    pytest.param(1, f"{MEASURED}\nmeasures FAIL: 1 cells, 1 checks, 0 failed, 0 not applicable", TOTAL,
                 id="fail without a failed line"),
    pytest.param(1, "a ring tap FAIL no net\na ring well ring N/A no net\nrules FAIL: 1 cells, 1 checks, 1 failed",
                 RULES_TOTAL,
                 id="na in the rules report"),
    pytest.param(0, "", TOTAL, id="no output"),
])
def test_parser_refuses_what_it_cannot_read(status, text, pattern):
    with pytest.raises((AssertionError, ValueError)):
        parse_lines(status, text, pattern)


# WIDE-LINE SPACING
# The wide line is drawn at x = 0 to its width, with a 0.2 um line beside it whose parallel run starts 1 um up.
# Numbers are the kit's layout rules: width the line must exceed, run that must be exceeded, space.
RULES = [
    ("Metal1", "M1.e", 0.30, 1.0, 0.22),
    ("Metal1", "M1.f", 10.0, 10.0, 0.60),
    ("Metal2", "Mn.e", 0.39, 1.0, 0.24),
    ("Metal3", "Mn.f", 10.0, 10.0, 0.60),
    ("Metal4", "Mn.e", 0.39, 1.0, 0.24),
    ("Metal5", "Mn.f", 10.0, 10.0, 0.60),
    ("TopMetal2", "TM2.bR", 5.0, 50.0, 5.0),
]
STEP = 0.001   # one database unit


def beside(layer, width, space, run):
    return [(layer, (0, 0, width, run + 2)), (layer, (width + space, 1, width + space + 0.2, 1 + run))]


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("name, rule, width, run, space", RULES)
@pytest.mark.parametrize("case", ["space under", "space at limit", "width at threshold", "width past",
                                  "run at threshold", "run past"])
def test_wide_line_spacing_limits(tmp_path, name, rule, width, run, space, side, case):
    drawn_width = width if case == "width at threshold" else width + STEP if case == "width past" else width + 0.1
    drawn_run = run if case == "run at threshold" else run + STEP if case == "run past" else run + 0.5
    drawn_space = space if case == "space at limit" else space - STEP
    result = judged(tmp_path, mirrored(beside(LAYERS[name], drawn_width, drawn_space, drawn_run), side))[
        f"wide-line spacing {name}"]

    x = (drawn_width + drawn_space / 2) * (1 if side == "left" else -1)
    place = f"{rule} space {drawn_space:.4f} um at ({x:.4f}, {1 + drawn_run / 2:.4f}), limit {space:.2f} um"
    if case in ("space under", "width past", "run past"):
        assert not result.passed, result
        assert result.text == f"1 space under the limit, smallest margin -0.0010 um: {place}"
    elif case == "space at limit":
        assert result.passed, result
        assert result.text.startswith(f"smallest margin 0.0000 um, {place}"), result
    elif case == "width at threshold":
        assert result.passed, result
        assert f"{rule} no line wider than {width:g} um" in result.text, result
    else:
        assert result.passed, result
        assert f"{rule} 1 part wider than {width:g} um, none with a parallel run over {run:g} um" in result.text, result


# Hand calculation: the 0.5 um wide Metal1 line has three neighbours 0.16 um wide. On its right, one at 0.25 um
# with a 2 um run (margin 0.25 - 0.22 = 0.03 um) and one at 0.20 um with a 0.9 um run, to which M1.e does not
# apply. On its left, one at 0.24 um with a 1.5 um run from y = 1 to 2.5, margin 0.24 - 0.22 = 0.02 um, the
# smallest, with the middle of its gap at x = -0.24 / 2 = -0.12, y = (1 + 2.5) / 2 = 1.75.
def test_smallest_margin_matches_the_hand_figure(tmp_path):
    metal = tech.METAL1
    result = judged(tmp_path, [(metal, (0, 0, 0.5, 6)),
                               (metal, (0.75, 0.5, 0.91, 2.5)),
                               (metal, (0.70, 4.0, 0.86, 4.9)),
                               (metal, (-0.40, 1.0, -0.24, 2.5))])["wide-line spacing Metal1"]
    assert result.passed
    assert result.text == ("smallest margin 0.0200 um, M1.e space 0.2400 um at (-0.1200, 1.7500), limit 0.22 um; "
                           "M1.f no line wider than 10 um")


@pytest.mark.parametrize("left, right", [(0.23, 0.25), (0.25, 0.23)])
def test_smallest_margin_is_found_on_either_side(tmp_path, left, right):
    metal = tech.METAL2
    result = judged(tmp_path, [(metal, (0, 0, 1, 4)),
                               (metal, (-left - 0.2, 1, -left, 3)),
                               (metal, (1 + right, 1, 1 + right + 0.2, 3))])["wide-line spacing Metal2"]
    x = -0.115 if left < right else 1.115
    assert not result.passed
    assert result.text == f"1 space under the limit, smallest margin -0.0100 um: Mn.e space 0.2300 um at " \
                          f"({x:.4f}, 2.0000), limit 0.24 um"


@pytest.mark.parametrize("first, second", [(0.21, 0.20), (0.20, 0.21)])
def test_every_space_under_the_limit_is_named_smallest_first(tmp_path, first, second):
    metal = tech.METAL1
    result = judged(tmp_path, [(metal, (0, 0, 1, 4)),
                               (metal, (-first - 0.2, 1, -first, 3)),
                               (metal, (1 + second, 1, 1 + second + 0.2, 3))])["wide-line spacing Metal1"]
    assert not result.passed
    assert result.text.startswith("2 spaces under the limit, smallest margin -0.0200 um: M1.e space 0.2000 um")
    assert "; M1.e space 0.2100 um" in result.text


# The kit's deck (KLayout 0.30.8) flags neither of these, because its shielded check lets each wide line hide the
# one facing it.
@pytest.mark.parametrize("name, space", [("Metal1", 0.21), ("Metal4", 0.23)])
def test_two_wide_lines_facing_each_other_fail(tmp_path, name, space):
    layer = LAYERS[name]
    result = judged(tmp_path, [(layer, (0, 0, 1, 4)), (layer, (1 + space, 0, 2 + space, 4))])[
        f"wide-line spacing {name}"]
    assert not result.passed
    assert f"space {space:.4f} um at ({1 + space / 2:.4f}, 2.0000)" in result.text


def test_notch_of_one_wide_shape_fails(tmp_path):
    metal = tech.METAL1
    result = judged(tmp_path, [(metal, (0, 0, 1, 4)), (metal, (0, 0, 1.4, 0.2)), (metal, (1.2, 0, 1.4, 4))])[
        "wide-line spacing Metal1"]
    assert not result.passed
    assert "M1.e space 0.2000 um at (1.1000, 2.1000)" in result.text


def test_wide_line_far_from_everything_has_no_pair(tmp_path):
    metal = tech.TOPMETAL2
    result = judged(tmp_path, [(metal, (0, 0, 6, 60)), (metal, (16.5, 0, 20, 60))])["wide-line spacing TopMetal2"]
    assert result.passed
    assert result.text == "no pair applies: TM2.bR 1 part wider than 5 um, none with a parallel run over 50 um " \
                          "within 10 um"


# LU.B
TIE = [(tech.ACTIV, (0, 0, 1, 1)), (tech.PSD, (-0.1, -0.1, 1.1, 1.1)), (tech.CONT, (0.42, 0.42, 0.58, 0.58))]


def nplus(x0, y0, x1, y1):
    return [(tech.ACTIV, (x0, y0, x1, y1))]


def latch(tmp_path, shapes):
    return judged(tmp_path, shapes)["LU.b"]


@pytest.mark.parametrize("distance, passed", [(19.9, True), (20.1, False)])
def test_nplus_straight_out_from_a_tie(tmp_path, distance, passed):
    result = latch(tmp_path, TIE + nplus(5, 0, 1 + distance, 1))
    assert result.passed is passed, result
    assert result.text.startswith(f"largest distance {distance:.4f} um from N+ Activ at ({1 + distance:.4f}, ")


# The far corner sits (14, 14) um from the tie's corner: 19.80 um apart, though 28 um by Manhattan distance.
# At (15, 15) um it is 21.21 um apart, though 15 um by Chebyshev distance.
@pytest.mark.parametrize("offset, distance, passed", [(14, math.hypot(14, 14), True),
                                                      (15, math.hypot(15, 15), False)])
def test_nplus_on_a_diagonal_is_judged_by_euclidean_distance(tmp_path, offset, distance, passed):
    result = latch(tmp_path, TIE + nplus(offset, offset, 1 + offset, 1 + offset))
    assert result.passed is passed, result
    assert result.text.startswith(f"largest distance {distance:.4f} um from N+ Activ at "
                                  f"({1 + offset:.4f}, {1 + offset:.4f}) um to a tie at (1.0000, 1.0000) um")


# Hand calculation: the far corner (13, 17) lies (12, 16) um from the tie's corner (1, 1), and
# sqrt(12^2 + 16^2) = sqrt(400) = 20 um exactly, which the rule allows.
def test_nplus_exactly_at_the_limit_matches_the_hand_figure(tmp_path):
    result = latch(tmp_path, TIE + nplus(12, 16, 13, 17))
    assert result.passed, result
    assert result.text == "largest distance 20.0000 um from N+ Activ at (13.0000, 17.0000) um to a tie at " \
                          "(1.0000, 1.0000) um, limit 20 um (1 tie)"


# Hand calculation: between ties whose facing edges are at x = 0 and x = 30 um, a point of the strip is
# min(x, 30 - x) from the nearer one, so the largest distance is 15 um on the line x = 15, not at a corner.
def test_largest_distance_between_two_ties_is_midway(tmp_path):
    ties = []
    for x0 in (-1, 30):
        ties += [(tech.ACTIV, (x0, 0, x0 + 1, 30)), (tech.PSD, (x0 - 0.1, -0.1, x0 + 1.1, 30.1)),
                 (tech.CONT, (x0 + 0.42, 15, x0 + 0.58, 15.16))]
    result = latch(tmp_path, ties + nplus(2, 10, 28, 12))
    assert result.passed, result
    assert result.text.startswith("largest distance 15.0000 um from N+ Activ at (15.0000, ")
    assert result.text.endswith("limit 20 um (2 ties)")


# The facing edges of the ties are 40 um apart give or take one database unit, so the ridge halfway between them
# lies half a unit past the limit, on it, or half a unit inside it. The strip's ends are off the grid of halves,
# so no first corner lands on the ridge.
@pytest.mark.parametrize("right, distance, passed", [(40.001, 20.0005, False), (40, 20, True),
                                                     (39.999, 19.9995, True)])
def test_ridge_between_two_ties_at_the_limit(tmp_path, right, distance, passed):
    ties = []
    for x0 in (-1, right):
        ties += [(tech.ACTIV, (x0, 0, x0 + 1, 30)), (tech.PSD, (x0 - 0.1, -0.1, x0 + 1.1, 30.1)),
                 (tech.CONT, (x0 + 0.42, 15, x0 + 0.58, 15.16))]
    result = latch(tmp_path, ties + nplus(2.003, 10, 37.3, 12))
    assert result.passed is passed, result
    assert result.text.startswith(f"largest distance {distance:.4f} um from N+ Activ at ({distance:.4f}, ")


# On a grid without finer steps a ridge at x = 1.5 lies between corners, so a limit of 1 cannot be decided
# there and must fail.
def test_undecided_distance_fails(tmp_path, monkeypatch):
    best, _, undecided = latchup.farthest([(0, 0, 3, 1)], [(-1, 0, 0, 1), (3, 0, 4, 1)], 1, 0)
    assert (best, undecided) == (1, True)
    best, _, undecided = latchup.farthest([(0, 0, 3, 1)], [(-1, 0, 0, 1), (3, 0, 4, 1)], 4, 0)
    assert (best, undecided) == (1, False)

    monkeypatch.setattr(latchup, "SCALE", 1)
    monkeypatch.setattr(tech, "LU_B", 0.001)
    shapes = [(tech.ACTIV, (-1, 0, 0.004, 1)), (tech.PSD, (-1, 0, 0, 1)), (tech.PSD, (0.003, 0, 1, 1)),
              (tech.ACTIV, (0.003, 0, 1, 1)), (tech.CONT, (-0.6, 0.4, -0.4, 0.6)), (tech.CONT, (0.4, 0.4, 0.6, 0.6))]
    result = latch(tmp_path, shapes)
    assert not result.passed
    assert result.text.endswith("is not decided")


@pytest.mark.parametrize("left, right", [(12, 18), (18, 12)])
def test_largest_distance_is_found_on_either_side(tmp_path, left, right):
    result = latch(tmp_path, TIE + nplus(-left, 0, -5, 1) + nplus(6, 0, 1 + right, 1))
    x = -18 if left > right else 19
    assert result.passed, result
    assert result.text.startswith(f"largest distance 18.0000 um from N+ Activ at ({x:.4f}, ")


@pytest.mark.parametrize("tie, words", [
    ([], "but no substrate tie"),
    (TIE[:2], "without a contact"),
    (TIE + [(tech.NWELL, (-1, -1, 2, 2))], "but no substrate tie"),
])
def test_nplus_without_a_tie_fails(tmp_path, tie, words):
    result = latch(tmp_path, tie + nplus(3, 0, 4, 1))
    assert not result.passed, result
    assert words in result.text


@pytest.mark.parametrize("shapes", [TIE, TIE + nplus(30, 0, 31, 1) + [(tech.NWELL, (29, -1, 32, 2))]])
def test_layout_without_nplus_outside_nwell_passes_by_design(tmp_path, shapes):
    result = latch(tmp_path, shapes)
    assert result.passed and result.text == "no N+ Activ outside NWell"


def test_nplus_that_is_not_manhattan_fails(tmp_path):
    result = latch(tmp_path, TIE + [(tech.ACTIV, [(3, 0), (5, 0), (5, 2)])])
    assert not result.passed
    assert "is not Manhattan" in result.text


# Every sampled point of the sources is at most the reported distance away, and the reported distance is at
# most the sampled largest one plus half the sample pitch's diagonal.
@pytest.mark.parametrize("seed", range(12))
def test_branch_and_bound_brackets_a_dense_sample(seed):
    generator = random.Random(seed)
    scale = latchup.SCALE

    def box(size):
        x, y = generator.uniform(0, 24), generator.uniform(0, 24)
        return (round(x, 2), round(y, 2), round(x + generator.uniform(0.5, size), 2),
                round(y + generator.uniform(0.5, size), 2))

    sources = [box(8) for _ in range(3)]
    targets = [box(3) for _ in range(3)]
    pitch = 0.02
    best, _, undecided = latchup.farthest([tuple(round(v * 100) * scale for v in b) for b in sources],
                                          [tuple(round(v * 100) * scale for v in b) for b in targets],
                                          (20 * 100 * scale) ** 2, 1e-6 * 100 * scale)
    reported = math.sqrt(best) / (100 * scale)

    sampled = 0.0
    for x0, y0, x1, y1 in sources:
        x, y = numpy.meshgrid(numpy.arange(x0, x1 + pitch / 2, pitch), numpy.arange(y0, y1 + pitch / 2, pitch))
        x, y = numpy.minimum(x, x1), numpy.minimum(y, y1)
        nearest = numpy.full(x.shape, numpy.inf)
        for l, b, r, t in targets:
            dx = numpy.maximum(numpy.maximum(l - x, 0), x - r)
            dy = numpy.maximum(numpy.maximum(b - y, 0), y - t)
            nearest = numpy.minimum(nearest, numpy.hypot(dx, dy))
        sampled = max(sampled, float(nearest.max()))
    assert not undecided
    assert sampled - 1e-6 <= reported <= sampled + pitch / math.sqrt(2) + 1e-6


# RUNNER
def library_layouts(root):
    metal = tech.METAL1
    draw(root / "build" / "gds" / "spaced.gds", [(metal, (0, 0, 1, 4)), (metal, (1.3, 0, 1.5, 4))], "spaced")
    draw(root / "build" / "gds" / "tied.gds", TIE + nplus(3, 0, 4, 1), "tied")
    draw(root / "elsewhere" / "moved.gds", TIE, "moved")


def test_configuration_cells_are_measured_with_their_own_layouts(capsys, tmp_path, monkeypatch):
    library_layouts(tmp_path)
    monkeypatch.chdir(tmp_path)
    status, total, lines = run(capsys, CASES / "library.toml", CASES / "empty.toml")
    assert status == 0 and total[1] == "PASS" and total[2] == "4"
    assert (total[3], total[4], total[5]) == (str(3 * len(CHECKS)), "0", "2")
    assert [(line.cell, line.check) for line in lines] == \
        [(cell, check) for cell in ("spaced", "tied", "moved") for check in CHECKS] + \
        [("planned", "layout"), ("-", "cells")]
    assert all(line.group == "-" for line in lines)
    found = {(line.cell, line.check): line for line in lines}
    assert found["spaced", "wide-line spacing Metal1"].text.startswith("smallest margin 0.0800 um, M1.e space 0.3000")
    assert found["tied", "LU.b"].text.startswith("largest distance 3.0000 um")
    assert found["planned", "layout"].passed is None
    assert found["planned", "layout"].text.startswith("not applicable, because ")
    assert found["planned", "layout"].text.endswith("library.toml gives planned no layout yet")
    assert found["-", "cells"].passed is None
    assert found["-", "cells"].text.endswith("empty.toml lists no cells yet")


# Lines that say N/A are never counted as passed, so a run made of them alone fails.
@pytest.mark.parametrize("configs, na", [
    (["empty.toml"], [("-", "cells")]),
    (["planned.toml"], [("planned", "layout")]),
    (["empty.toml", "planned.toml"], [("-", "cells"), ("planned", "layout")]),
])
def test_run_with_nothing_to_measure_fails(capsys, configs, na):
    status, total, lines = run(capsys, *(CASES / config for config in configs))
    assert status == 1 and total[1] == "FAIL"
    assert (total[3], total[4], total[5]) == ("1", "1", str(len(na)))
    assert [(line.cell, line.check, line.passed) for line in lines] == \
        [(cell, check, None) for cell, check in na] + [("-", "measured", False)]
    assert lines[-1].text == "nothing was measured, because no configuration lists a cell with a layout"


def test_measure_without_a_result_fails(capsys, tmp_path, monkeypatch):
    library_layouts(tmp_path)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(measures, "measure", lambda cell, path: [])
    status, total, lines = run(capsys, CASES / "library.toml")
    assert status == 1 and total[1] == "FAIL"
    assert [(line.cell, line.check, line.passed) for line in lines] == \
        [(cell, "measures", False) for cell in ("spaced", "tied", "moved")] + [("planned", "layout", None)]
    assert lines[0].text == "no measure gave a result for build/gds/spaced.gds"


def garble(path):
    path.write_bytes(random.Random(1).randbytes(4096))


def truncate(path):
    path.write_bytes(path.read_bytes()[:200])


def rename(path):
    draw(path, TIE, "someone_else")


@pytest.mark.parametrize("damage, words", [
    (Path.unlink, "no layout elsewhere/moved.gds"),
    (garble, "unreadable GDS"),
    (truncate, "unreadable GDS"),
    (rename, "has no top cell moved"),
])
def test_missing_or_garbled_layout_fails(capsys, tmp_path, monkeypatch, damage, words):
    library_layouts(tmp_path)
    damage(tmp_path / "elsewhere" / "moved.gds")
    monkeypatch.chdir(tmp_path)
    status, total, lines = run(capsys, CASES / "library.toml")
    assert status == 1 and total[1] == "FAIL" and total[4] == "1"
    failed = [line for line in lines if line.passed is False]
    assert [(line.cell, line.check) for line in failed] == [("moved", "read")]
    assert words in failed[0].text
    assert sum(line.cell == "spaced" for line in lines) == len(CHECKS)


@pytest.mark.parametrize("config, words", [
    ("garbled.toml", "unreadable configuration"),
    ("unnamed.toml", "a [[cell]] has no name"),
    ("pathless.toml", "cell spaced has no layout"),
    ("missing.toml", "unreadable configuration"),
])
def test_missing_or_garbled_configuration_fails(capsys, tmp_path, monkeypatch, config, words):
    library_layouts(tmp_path)
    monkeypatch.chdir(tmp_path)
    status, total, lines = run(capsys, CASES / config, CASES / "library.toml")
    assert status == 1 and total[1] == "FAIL" and total[4] == "1"
    assert (lines[0].cell, lines[0].check, lines[0].passed) == ("-", "config", False)
    assert words in lines[0].text
    assert [(line.cell, line.passed) for line in lines[1:] if not line.passed] == [("planned", None)]


def test_cell_name_of_two_words_fails(capsys, tmp_path):
    config = tmp_path / "spaced.toml"
    config.write_text('[library]\ncells = ["two words"]\nlayout = "build/gds/{cell}.gds"\n')
    status, total, lines = run(capsys, config)
    assert status == 1 and lines[0].check == "config" and "must be one word" in lines[0].text


def test_crash_in_a_measure_fails(capsys, tmp_path, monkeypatch):
    def crash(layout, top):
        raise ZeroDivisionError("planted")

    library_layouts(tmp_path)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(latchup, "check", crash)
    status, total, lines = run(capsys, CASES / "library.toml")
    assert status == 1
    assert [line.text for line in lines if line.passed is False] == ["ZeroDivisionError: planted"] * 3


def test_command_line_exits_by_verdict(tmp_path):
    library_layouts(tmp_path)
    for name in ("library.toml", "empty.toml"):
        shutil.copy(CASES / name, tmp_path / name)
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "mouldkit.rules.measures", "library.toml", "empty.toml"]
    done = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert parse(done.returncode, done.stdout)[0][1] == "PASS"

    (tmp_path / "build" / "gds" / "tied.gds").unlink()
    done = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert parse(done.returncode, done.stdout)[0][1] == "FAIL"

    done = subprocess.run(command[:3], cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode == 2 and done.stdout == ""
