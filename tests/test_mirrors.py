import dataclasses
import re

import pytest

from mouldkit import build, mirrors
from mouldkit.pairs import Pair, PatternError
from mouldkit.pcells import PcellCache


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    cache = PcellCache(folder=str(tmp_path_factory.mktemp("pcells")))
    cells = [(name, parameters) for name, generator, parameters in build.CELLS if generator is mirrors.current_mirror]
    cache.make([pcell for _, parameters in cells for pcell in mirrors.mirror_pcells(**parameters)])
    return {name: mirrors.current_mirror(name=name, cache=cache, **parameters) for name, parameters in cells}


# UNITS AND PATTERN
@pytest.mark.parametrize("ratios, units, counts", [((1, 1), 2, [2, 2]), ((1, 4), 2, [2, 8]), ((1, 1, 2), 2, [2, 2, 4]),
                                                   ((1, 2), 1, [1, 2]), ((1, 2, 4), 1, [1, 2, 4])])
def test_unit_counts_follow_the_ratios(ratios, units, counts):
    assert mirrors.unit_counts(ratios, units) == counts


@pytest.mark.parametrize("ratios, units, message", [
    ((1,), 2, "reference and 1 to"), ((2, 4), 2, "start with"), ((1, 0), 2, "at least 1"), ((1, 1.5), 2, "whole"),
    ((1, 1), 1, "odd count"), ((1, 3), 1, "odd count"), ((1, 1), 0, "at least one reference unit"),
])
def test_bad_ratios_are_refused(ratios, units, message):
    with pytest.raises(PatternError, match=message):
        mirrors.unit_counts(ratios, units)


def centre_of(row, letter):
    places = [k for k, role in enumerate(row) if role == letter]
    return sum(places) / len(places)


@pytest.mark.parametrize("counts", [[2, 2], [2, 8], [2, 2, 4], [1, 2], [1, 2, 4], [4, 2, 6, 8]])
def test_pattern_puts_every_role_on_the_reference_centroid(counts):
    row = mirrors.pattern(counts)
    assert row == row[::-1]
    letters = [mirrors.REFERENCE] + list(mirrors.ROLE_LETTERS[:len(counts) - 1])
    for letter, count in zip(letters, counts):
        assert row.count(letter) == count
        assert centre_of(row, letter) == (len(row) - 1) / 2
    middle = len(row) // 2
    centre = row[middle] if counts[0] % 2 else row[middle - 1:middle + 1]
    assert set(centre) == {mirrors.REFERENCE}


def test_outputs_interleave_instead_of_bunching():
    assert mirrors.pattern([2, 2, 4]) == "BABRRBAB"
    assert mirrors.pattern([2, 8]) == "AAAARRAAAA"


# GENERATED CELLS
def test_subcircuits_have_one_instance_per_unit_and_no_multiplier(made):
    for name, mirror in made.items():
        lines = [line for line in mirror.spice.splitlines() if line.startswith("x")]
        assert len(lines) == len(mirror.units)
        assert not any(re.search(r"\bm\s*=", line) for line in lines)
        reference = [line for line in lines if line.split()[1:3] == ["in", "in"]]
        assert len(reference) == 2, name


def test_ports_and_groups(made):
    mirror = made["mirror_nmos_lv"]
    assert mirror.ports == ("in", "out1", "out2", "s", "b")
    group, = mirror.groups
    assert group.kind == "current mirror" and group.ratios == (1, 1, 2)
    assert group.roles["out2"] == {"drain": "out2", "gate": "in", "source": "s"}
    assert group.roles["reference"] == {"drain": "in", "gate": "in", "source": "s"}
    assert made["mirror_pmos_hv"].ports == ("in", "out1", "s", "b", "sub")
    units = made["mirror_pmos_hv"].groups[0].units
    assert [len(units[role]) for role in ("reference", "out1", "dummy")] == [2, 8, 2]


def test_dummies_sit_at_both_ends(made):
    for mirror in made.values():
        roles = [unit.role for unit in sorted(mirror.units, key=lambda unit: unit.column)]
        assert roles[0] == roles[-1] == "D" and "D" not in roles[1:-1]


def test_long_mirror_keeps_its_length(made):
    assert made["mirror_pmos_lv_long"].length == 10.0
    assert "l=10u" in made["mirror_pmos_lv_long"].spice


# MIRROR TYPE
def test_mirror_is_a_type_of_its_own(made):
    mirror = made["mirror_nmos_lv"]
    assert isinstance(mirror, mirrors.Mirror) and not isinstance(mirror, Pair)
    assert (mirror.ratios, mirror.reference_units, mirror.dummies) == ((1, 1, 2), 2, 1)
    shared = {field.name for field in dataclasses.fields(Pair)}
    assert shared <= {field.name for field in dataclasses.fields(mirrors.Mirror)}
    assert mirror.source == ("mouldkit.mirrors.current_mirror(device='lv_nmos', width=2.0, length=2.0, "
                             "ratios=(1, 1, 2), reference_units=2, dummies=1, rings=('substrate',))")
