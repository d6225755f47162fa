from pathlib import Path

import gdstk
import pytest

from mouldkit import pcells
from mouldkit.pcells import Pcell, PcellCache, PcellError

NMOS = Pcell.of("nmos", w="1u", l="0.5u", ng="1")


@pytest.fixture(scope="module")
def nmos_cache(tmp_path_factory):
    cache = PcellCache(tmp_path_factory.mktemp("pcells"))
    cache.make([NMOS])
    return cache


# DIGEST
def test_digest_ignores_keyword_order():
    reordered = Pcell.of("nmos", ng="1", l="0.5u", w="1u")
    assert reordered == NMOS
    assert reordered.digest == NMOS.digest
    assert reordered.cell_name == NMOS.cell_name


def test_digest_differs_between_parameter_sets():
    variants = [
        NMOS,
        Pcell.of("nmos", w="2u", l="0.5u", ng="1"),
        Pcell.of("nmos", w="1u", l="0.13u", ng="1"),
        Pcell.of("nmos", w="1u", l="0.5u", ng="2"),
        Pcell.of("pmos", w="1u", l="0.5u", ng="1"),
    ]
    assert len({variant.digest for variant in variants}) == len(variants)


# ERRORS BEFORE KLAYOUT
def test_missing_klayout_is_named(tmp_path):
    cache = PcellCache(tmp_path, klayout="nokit-klayout")
    with pytest.raises(PcellError, match="nokit-klayout"):
        cache.make([NMOS])
    assert cache.runs == 0


def test_cell_before_make(tmp_path):
    with pytest.raises(PcellError, match="not made"):
        PcellCache(tmp_path).cell(NMOS)


def test_missing_kit_library(tmp_path, monkeypatch):
    empty = tmp_path / "klayout"
    empty.mkdir()
    monkeypatch.setenv("KLAYOUT_PATH", str(empty))
    monkeypatch.setenv("KLAYOUT_HOME", str(empty))
    cache = PcellCache(tmp_path / "pcells")
    with pytest.raises(PcellError) as error:
        cache.make([NMOS])
    assert "SG13_dev" in str(error.value) and "KLAYOUT_PATH" in str(error.value)
    assert f"not in {empty}," in str(error.value)
    assert not cache.path(NMOS).exists()
    assert cache.runs == 0


def test_pdk_root_at_an_empty_folder_is_named(tmp_path, monkeypatch):
    monkeypatch.delenv("KLAYOUT_PATH", raising=False)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    cache = PcellCache(tmp_path / "pcells")
    with pytest.raises(PcellError) as error:
        cache.make([NMOS])
    tried = tmp_path / "ihp-sg13g2" / "libs.tech" / "klayout"
    assert f"not in {tried}," in str(error.value) and f"PDK_ROOT={tmp_path}" in str(error.value)
    assert "$PDK_ROOT" not in str(error.value)
    assert cache.runs == 0


def test_klayout_path_list_is_searched(monkeypatch, tmp_path):
    kit = pcells.klayout_path()
    monkeypatch.setenv("KLAYOUT_PATH", f"{tmp_path}:{kit}")
    pcells.check_kit()
    monkeypatch.setenv("KLAYOUT_PATH", f"{tmp_path}:{tmp_path / 'other'}")
    with pytest.raises(PcellError, match="other"):
        pcells.check_kit()


# ERRORS FROM KLAYOUT
def test_library_that_klayout_does_not_load_names_the_path(tmp_path, monkeypatch):
    """A folder that looks like the kit's passes the check, so klayout runs and its own error must name it."""
    lookalike = tmp_path / "klayout"
    (lookalike / "python" / "sg13g2_pycell_lib").mkdir(parents=True)
    monkeypatch.setenv("KLAYOUT_PATH", str(lookalike))
    monkeypatch.setenv("KLAYOUT_HOME", str(tmp_path))
    cache = PcellCache(tmp_path / "pcells")
    with pytest.raises(PcellError) as error:
        cache.make([NMOS])
    assert f"SG13_dev PCell library is not loaded from KLAYOUT_PATH={lookalike};" in str(error.value)
    assert "$PDK_ROOT" not in str(error.value)
    assert cache.runs == 1


def test_unknown_pcell(tmp_path):
    unknown = Pcell.of("nokit_device", w="1u", l="0.5u", ng="1")
    cache = PcellCache(tmp_path)
    with pytest.raises(PcellError, match="nokit_device"):
        cache.make([unknown])
    assert not cache.path(unknown).exists()


# The kit's nmos divides its width by ng, so ng = 0 fails inside the PCell and KLayout leaves the cell empty.
# With w = 0 the kit draws a flat Activ instead of refusing.
@pytest.mark.parametrize("pcell, message", [
    (Pcell.of("nmos", w="1u", l="0.5u", ng="0"), "empty"),
    (Pcell.of("nmos", w="0u", l="0.5u", ng="1"), "no area on layer 1/0"),
], ids=["no_gates", "zero_width"])
def test_broken_device(tmp_path, pcell, message):
    cache = PcellCache(tmp_path)
    with pytest.raises(PcellError, match=message):
        cache.make([pcell])
    assert not cache.path(pcell).exists()


# REAL DEVICE
def test_second_make_runs_no_klayout(nmos_cache):
    assert nmos_cache.runs == 1
    assert nmos_cache.make([NMOS]) == []
    assert nmos_cache.runs == 1

    # a new cache on the same folder must not even look for klayout
    reopened = PcellCache(nmos_cache.folder, klayout="nokit-klayout")
    assert reopened.make([Pcell.of("nmos", ng="1", l="0.5u", w="1u")]) == []
    assert reopened.runs == 0


def test_nmos_gate_over_active(nmos_cache):
    cell = nmos_cache.cell(NMOS)
    assert cell.name == NMOS.cell_name

    gate = gdstk.boolean(cell.get_polygons(layer=5, datatype=0), cell.get_polygons(layer=1, datatype=0), "and")
    assert gate
    assert sum(polygon.area() for polygon in gate) == pytest.approx(1.0 * 0.5, abs=1e-6)


# BROKEN KLAYOUT RUNS
CASES = Path(__file__).parent / "cases" / "pcells"


def test_garbled_status_is_an_error(tmp_path):
    cache = PcellCache(tmp_path, klayout=str(CASES / "garbled_klayout.py"))
    with pytest.raises(PcellError, match="status file can't be read"):
        cache.make([NMOS])
    assert not cache.path(NMOS).exists()


def test_time_out_is_an_error(tmp_path):
    cache = PcellCache(tmp_path, klayout=str(CASES / "slow_klayout.py"), timeout=2)
    with pytest.raises(PcellError, match="within 2 s"):
        cache.make([NMOS])
    assert cache.runs == 1


# The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder, so two klayout
# runs that start together must not share one.
def test_every_klayout_run_has_a_temporary_folder_of_its_own(tmp_path):
    cache = PcellCache(tmp_path / "cache", klayout=str(CASES / "tmpdir_klayout.py"))
    folders = []
    for _ in range(2):
        with pytest.raises(PcellError, match="temporary folder") as error:
            cache.make([NMOS])
        folder = Path(str(error.value).split()[2])
        assert str(error.value).endswith(f"(TMPDIR={folder})")
        assert folder.parent == tmp_path / "cache" and not folder.exists()
        folders.append(folder)
    assert folders[0] != folders[1]


def test_cache_file_follows_the_kit_code(nmos_cache, monkeypatch):
    before = nmos_cache.path(NMOS)
    monkeypatch.setattr(pcells, "SCRIPT", CASES / "garbled_klayout.py")
    assert nmos_cache.path(NMOS) != before
