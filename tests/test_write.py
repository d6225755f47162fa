import dataclasses
import math
import os
from pathlib import Path

import gdstk
import pytest

from mouldkit import arguments, build, rings

NAME = "guard_ring_written"
FILES = (f"gds/{NAME}.gds", f"spice/{NAME}.spice", f"groups/{NAME}.json")


def ring(width=2.0):
    return rings.guard_ring("substrate", width, 1.0, name=NAME)


def contents(root):
    """{file: bytes} of everything under root, temporaries and backups included."""
    return {path.relative_to(root).as_posix(): path.read_bytes() for path in sorted(root.rglob("*")) if path.is_file()}


@pytest.fixture
def later_process(monkeypatch):
    """Call it to forget what this process wrote, as a new run of the build would."""
    def forget():
        build.WRITTEN.clear()
        build.DRAWN.clear()

    monkeypatch.setattr(build, "WRITTEN", {})
    monkeypatch.setattr(build, "DRAWN", {})
    return forget


# WHOLE WRITES
def test_three_files_and_nothing_else(tmp_path):
    made = ring()
    build.write(made, tmp_path)
    written = contents(tmp_path)
    assert sorted(written) == sorted(FILES)
    assert written[f"spice/{NAME}.spice"].decode() == made.spice
    assert gdstk.read_rawcells(str(tmp_path / FILES[0])).keys() == {NAME}


def test_groups_that_json_cannot_write_leave_no_file(tmp_path):
    made = ring()
    made.pins["sub"]["point"] = object()
    with pytest.raises(arguments.ArgumentError, match="can't be written as JSON"):
        build.write(made, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_nan_in_the_pins_is_refused(tmp_path):
    made = ring()
    made.pins["sub"]["point"] = (math.nan, 0.0)
    with pytest.raises(arguments.ArgumentError, match="JSON"):
        build.write(made, tmp_path)
    assert contents(tmp_path) == {}


def test_groups_file_that_is_a_folder_leaves_no_file(tmp_path):
    (tmp_path / "groups" / f"{NAME}.json").mkdir(parents=True)
    with pytest.raises(IsADirectoryError, match=f"groups/{NAME}.json is a folder"):
        build.write(ring(), tmp_path)
    assert contents(tmp_path) == {}


def test_earlier_copy_is_kept_whole_when_the_groups_fail(tmp_path, later_process):
    build.write(ring(), tmp_path)
    later_process()
    before = contents(tmp_path)
    broken = ring(3.0)
    broken.pins["sub"]["point"] = object()
    with pytest.raises(arguments.ArgumentError):
        build.write(broken, tmp_path)
    assert contents(tmp_path) == before


# A RENAME THAT FAILS
def failing_rename(monkeypatch, name, restore_too=False):
    """Makes every rename onto name fail, or only the one from a temporary file."""
    replace = os.replace

    def fails(source, target):
        if str(target).endswith(name) and (restore_too or str(source).endswith(".tmp")):
            raise OSError(f"no room for {target}")
        return replace(source, target)

    monkeypatch.setattr(os, "replace", fails)


@pytest.mark.parametrize("failing", FILES, ids=["gds", "spice", "groups"])
def test_failed_rename_puts_the_earlier_copy_back(tmp_path, monkeypatch, later_process, failing):
    build.write(ring(), tmp_path)
    later_process()
    before = contents(tmp_path)
    failing_rename(monkeypatch, failing)
    with pytest.raises(OSError, match="no room"):
        build.write(ring(3.0), tmp_path)
    assert contents(tmp_path) == before


@pytest.mark.parametrize("failing", FILES, ids=["gds", "spice", "groups"])
def test_earlier_copy_that_cannot_be_put_back_is_gone_whole(tmp_path, monkeypatch, later_process, failing):
    build.write(ring(), tmp_path)
    later_process()
    before = contents(tmp_path)
    failing_rename(monkeypatch, failing, restore_too=True)
    with pytest.raises(OSError, match="no room") as error:
        build.write(ring(3.0), tmp_path)
    left = contents(tmp_path)
    assert all(name.endswith(".old") for name in left), sorted(left)
    assert sorted(left.values()) == sorted(before.values())
    assert "none of the three is left" in "".join(error.value.__notes__)


@pytest.mark.parametrize("failing", FILES, ids=["gds", "spice", "groups"])
def test_failed_rename_without_an_earlier_copy_leaves_no_file(tmp_path, monkeypatch, failing):
    failing_rename(monkeypatch, failing)
    with pytest.raises(OSError):
        build.write(ring(), tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_failed_groups_write_keeps_the_earlier_copy(tmp_path, monkeypatch, later_process):
    build.write(ring(), tmp_path)
    later_process()
    before = contents(tmp_path)
    write_text = Path.write_text

    def full_on_groups(self, text, *options, **keywords):
        if self.parent.name == "groups":
            raise OSError("disk full")
        return write_text(self, text, *options, **keywords)

    monkeypatch.setattr(Path, "write_text", full_on_groups)
    with pytest.raises(OSError, match="disk full"):
        build.write(ring(3.0), tmp_path)
    assert contents(tmp_path) == before


# WHAT WRITE REFUSES
def renamed_cell():
    made = ring()
    made.cell.name = "other"
    return made


def twice_named():
    made = ring()
    made.cell.add(gdstk.Reference(gdstk.Cell(NAME)))
    return made


@pytest.mark.parametrize("made, says", [
    (None, "made.name"),
    (dataclasses.replace(ring(), name="a b"), "made.name 'a b'"),
    (renamed_cell(), "made.cell is named 'other'"),
    (dataclasses.replace(ring(), spice="* nothing\n"), "no .subckt"),
    (dataclasses.replace(ring(), groups=({},)), "made.groups"),
    (dataclasses.replace(ring(), pins=[]), "made.pins"),
    (twice_named(), "two cells named"),
], ids=["none", "bad name", "cell of another name", "no subckt", "groups not a list", "pins not a dict",
        "two cells of one name"])
def test_incomplete_made_objects_are_refused(tmp_path, made, says):
    with pytest.raises(arguments.ArgumentError, match=says):
        build.write(made, tmp_path)
    assert contents(tmp_path) == {}


@pytest.mark.parametrize("root", [None, "", 3])
def test_root_must_be_a_path(root):
    with pytest.raises(arguments.ArgumentError, match="root"):
        build.write(ring(), root)
