import gdstk
import pytest

from mouldkit import arguments, build, caps, mirrors, pairs, rings
from mouldkit.pcells import PcellCache

BAD_NAMES = ["my pair", "a/b", "1pair", "", "pair-1", "pair.gds", "p\u00e4r", "pair\n", 12, b"pair"]


class NoKlayout(PcellCache):
    """A cache that fails the test when a generator gets as far as making PCells."""

    def make(self, pcells):
        raise AssertionError(f"klayout would run for {len(pcells)} PCells")


@pytest.fixture(scope="module")
def cache(tmp_path_factory):
    cache = PcellCache(folder=str(tmp_path_factory.mktemp("pcells")))
    cache.make(pairs.interdigitated_pcells("lv_nmos", 1.0, 0.5) + pairs.interdigitated_pcells("lv_nmos", 1.5, 0.5)
               + pairs.common_centroid_pcells("lv_nmos", 1.0, 0.5) + pairs.single_pcells("lv_pmos", 1.0, 0.5)
               + mirrors.mirror_pcells("lv_nmos", 1.0, 0.5) + caps.array_pcells(unit=2.0))
    return cache


def tiny_array(name="cap_array_tiny"):
    """A CapArray object that side_by_side can refuse before it reads the cell."""
    return caps.CapArray(name, 2.0, 4.0, {"c0": 1}, 1, 1, gdstk.Cell(name), {}, "", [], [], ("top", "c0", "shield"))


GENERATORS = {
    "interdigitated": lambda name, cache: pairs.interdigitated("lv_nmos", 1.0, 0.5, name=name, cache=cache),
    "common_centroid": lambda name, cache: pairs.common_centroid("lv_nmos", 1.0, 0.5, name=name, cache=cache),
    "single": lambda name, cache: pairs.single("lv_nmos", 1.0, 0.5, name=name, cache=cache),
    "current_mirror": lambda name, cache: mirrors.current_mirror("lv_nmos", 1.0, 0.5, name=name, cache=cache),
    "array": lambda name, cache: caps.array(caps.binary(2), name=name, cache=cache),
    "guard_ring": lambda name, cache: rings.guard_ring("substrate", 2.0, 1.0, name=name),
    "side_by_side": lambda name, cache: caps.side_by_side(tiny_array(), name),
}


# NAMES REFUSED BEFORE KLAYOUT
@pytest.mark.parametrize("name", BAD_NAMES, ids=repr)
@pytest.mark.parametrize("generator", GENERATORS)
def test_name_that_is_no_identifier_is_refused_before_klayout(generator, name):
    with pytest.raises(arguments.ArgumentError, match="must be a SPICE and GDS identifier") as error:
        GENERATORS[generator](name, NoKlayout())
    assert repr(name) in str(error.value)


@pytest.mark.parametrize("name", ["pair_x", "_pair", "P1", "a" * 60])
def test_identifiers_are_taken(name):
    assert arguments.cell_name(name) == name


def test_explicit_name_is_kept(cache):
    pair = pairs.interdigitated("lv_nmos", 1.0, 0.5, name="Input_Pair_2", cache=cache)
    assert pair.name == pair.cell.name == "Input_Pair_2"
    assert ".subckt Input_Pair_2 d1 d2 g1 g2 s b\n" in pair.spice


# DEFAULT NAMES
@pytest.fixture(scope="module")
def defaults(cache):
    return {
        "id": pairs.interdigitated("lv_nmos", 1.0, 0.5, cache=cache),
        "id_wide": pairs.interdigitated("lv_nmos", 1.5, 0.5, cache=cache),
        "cc": pairs.common_centroid("lv_nmos", 1.0, 0.5, cache=cache),
        "single": pairs.single("lv_pmos", 1.0, 0.5, rings=("well",), cache=cache),
        "mirror": mirrors.current_mirror("lv_nmos", 1.0, 0.5, ratios=(1, 1), cache=cache),
        "array": caps.array(caps.binary(2), cache=cache),
        "ring": rings.guard_ring("substrate", 2.0, 1.25, contacts=2),
    }


def test_default_names_carry_the_geometry(defaults):
    names = {key: made.name for key, made in defaults.items()}
    assert names["id"] == "pair_id_lv_nmos_w1_l0p5_abba_d1"
    assert names["id_wide"] == "pair_id_lv_nmos_w1p5_l0p5_abba_d1"
    assert names["cc"] == "pair_cc_lv_nmos_w1_l0p5_abba_baab"
    assert names["single"] == "single_lv_pmos_w1_l0p5_rings_well"
    assert names["mirror"] == "mirror_lv_nmos_w1_l0p5_r1_1_u2_d1"
    assert names["array"].startswith("cap_array_g3_n4_u2_p4_")
    assert names["ring"] == "guard_ring_substrate_w2_h1p25_c2"
    for made in defaults.values():
        assert arguments.cell_name(made.name) == made.cell.name
        assert f".subckt {made.name} " in made.spice


def test_two_pairs_of_different_width_get_different_names(defaults, tmp_path):
    build.write(defaults["id"], tmp_path)
    build.write(defaults["id_wide"], tmp_path)
    assert len(list((tmp_path / "gds").glob("*.gds"))) == 2


def test_array_names_follow_every_parameter():
    sizes = caps.binary(4)
    base = caps.array_name(sizes, 2.0, 4.0, 5, 5, ("substrate",))
    assert base.startswith("cap_array_g5_n16_u2_p4_")
    others = [caps.array_name(dict(sizes, c4=9), 2.0, 4.0, 5, 5, ("substrate",)),
              caps.array_name(dict(reversed(list(sizes.items()))), 2.0, 4.0, 5, 5, ("substrate",)),
              caps.array_name(sizes, 2.0, 4.0, 7, 3, ("substrate",)),
              caps.array_name(sizes, 2.0, 4.5, 5, 5, ("substrate",)),
              caps.array_name(sizes, 2.0, 4.0, 5, 5, ())]
    assert base not in others and len(set(others)) == len(others)


# ONE NAME, ONE CELL IN A FOLDER
@pytest.mark.parametrize("first, second", [(1.0, 1.5), (1.5, 1.0)])
def test_different_cells_under_one_name_fail_and_name_both(cache, tmp_path, first, second):
    kept = pairs.interdigitated("lv_nmos", first, 0.5, name="pair_shared", cache=cache)
    other = pairs.interdigitated("lv_nmos", second, 0.5, name="pair_shared", cache=cache)
    build.write(kept, tmp_path)
    with pytest.raises(build.NameClash) as error:
        build.write(other, tmp_path)
    assert kept.source in str(error.value) and other.source in str(error.value)
    assert f"width={first}" in str(error.value) and f"width={second}" in str(error.value)
    assert (tmp_path / "spice" / "pair_shared.spice").read_text() == kept.spice


def test_same_cell_again_and_other_folders_are_taken(cache, tmp_path):
    pair = pairs.interdigitated("lv_nmos", 1.0, 0.5, name="pair_again", cache=cache)
    build.write(pair, tmp_path)
    build.write(pair, tmp_path)
    build.write(pairs.interdigitated("lv_nmos", 1.0, 0.5, name="pair_again", cache=cache), tmp_path)
    wide = pairs.interdigitated("lv_nmos", 1.5, 0.5, name="pair_again", cache=cache)
    build.write(wide, tmp_path / "elsewhere")
    assert (tmp_path / "elsewhere" / "spice" / "pair_again.spice").read_text() == wide.spice


def test_names_that_differ_only_in_case_fail(cache, tmp_path, monkeypatch):
    build.write(pairs.interdigitated("lv_nmos", 1.0, 0.5, name="pair_case", cache=cache), tmp_path)
    upper = pairs.interdigitated("lv_nmos", 1.5, 0.5, name="PAIR_CASE", cache=cache)
    with pytest.raises(build.NameClash, match="pair_case"):
        build.write(upper, tmp_path)

    # a later process knows nothing of the first write, but still sees the file
    monkeypatch.setattr(build, "WRITTEN", {})
    monkeypatch.setattr(build, "DRAWN", {})
    with pytest.raises(build.NameClash, match="only in case"):
        build.write(upper, tmp_path)
    assert not (tmp_path / "spice" / "PAIR_CASE.spice").exists()


def test_later_process_overwrites_as_a_rebuild(cache, tmp_path, monkeypatch):
    build.write(pairs.interdigitated("lv_nmos", 1.0, 0.5, name="pair_rebuilt", cache=cache), tmp_path)
    monkeypatch.setattr(build, "WRITTEN", {})
    monkeypatch.setattr(build, "DRAWN", {})
    wide = pairs.interdigitated("lv_nmos", 1.5, 0.5, name="pair_rebuilt", cache=cache)
    build.write(wide, tmp_path)
    assert (tmp_path / "spice" / "pair_rebuilt.spice").read_text() == wide.spice


def test_cell_whose_geometry_differs_under_one_source_fails(cache, tmp_path):
    pair = pairs.interdigitated("lv_nmos", 1.0, 0.5, name="pair_moved", cache=cache)
    build.write(pair, tmp_path)
    moved = pairs.interdigitated("lv_nmos", 1.0, 0.5, name="pair_moved", cache=cache)
    moved.cell.add(gdstk.rectangle((0, 0), (0.2, 0.2), layer=8))
    with pytest.raises(build.NameClash):
        build.write(moved, tmp_path)


def test_sub_cell_under_the_name_of_another_cell_fails(cache, tmp_path):
    small = caps.array(caps.binary(2), name="cap_inner", cache=cache)
    build.write(small, tmp_path)
    other = caps.array({"c0": 1, "c1": 3}, name="cap_inner", cache=cache)
    with pytest.raises(build.NameClash, match="holds a different cell under that name") as error:
        build.write(caps.side_by_side(other, "cap_both"), tmp_path)
    assert small.source in str(error.value)
    assert not (tmp_path / "gds" / "cap_both.gds").exists()
    build.write(caps.side_by_side(small, "cap_both"), tmp_path)
