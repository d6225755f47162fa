"""The test cells of the library and the writer that puts a made cell's GDS, SPICE and matched groups on disk."""
import hashlib
import json
import os
import re
import sys
import tempfile
from pathlib import Path

import gdstk

from . import arguments, caps, groups as matched, mirrors, pairs
from .groups import MatchedGroup
from .pcells import PcellCache

__all__ = ["write", "NameClash", "main", "adc_size", "pair_cells"]

# TEST CELLS
CELLS = [
    ("pair_id_pmos_lv", pairs.interdigitated, dict(device="lv_pmos", width=1.25, length=0.5, pattern="ABBAABBA")),
    ("pair_id_nmos_lv", pairs.interdigitated, dict(device="lv_nmos", width=1.0, length=0.5, pattern="ABBA")),
    ("pair_cc_nmos_lv", pairs.common_centroid, dict(device="lv_nmos", width=1.0, length=0.5, rows=("ABBA", "BAAB"))),
    ("pair_cc_pmos_lv", pairs.common_centroid, dict(device="lv_pmos", width=1.25, length=0.5, rows=("ABBA", "BAAB"))),
    ("pair_id_nmos_hv", pairs.interdigitated, dict(device="hv_nmos", width=1.0, length=0.5, pattern="ABBA", dummies=2)),
    ("pair_cc_pmos_hv", pairs.common_centroid, dict(device="hv_pmos", width=1.0, length=0.5, rows=("AB", "BA"))),
    ("guard_ring_substrate", pairs.single, dict(device="lv_nmos", width=1.0, length=0.5, rings=("substrate",))),
    ("guard_ring_well", pairs.single, dict(device="lv_pmos", width=1.0, length=0.5, rings=("well",))),
    ("mirror_nmos_lv", mirrors.current_mirror, dict(device="lv_nmos", width=2.0, length=2.0, ratios=(1, 1, 2))),
    ("mirror_pmos_hv", mirrors.current_mirror, dict(device="hv_pmos", width=2.0, length=1.0, ratios=(1, 4))),
    ("mirror_pmos_lv_long", mirrors.current_mirror, dict(device="lv_pmos", width=2.0, length=10.0, ratios=(1, 1))),
    ("cap_array_small", caps.array, dict(sizes=caps.binary(4), unit=2.0)),
    ("cap_array_7bit", caps.array, dict(sizes=caps.binary(7), unit=2.0)),
]


def pair_cells():
    """(name, device, width, length, units per side) of every pair test cell."""
    for name, _, parameters in CELLS:
        if "pattern" not in parameters and "rows" not in parameters:
            continue
        pattern = parameters.get("pattern") or "".join(parameters["rows"])
        yield name, parameters["device"], parameters["width"], parameters["length"], pattern.count("A")


# The converter's DAC at full size, both sides: built only for the extraction time, outside make test.
ADC_SIDE = dict(caps.binary(9), ca=400)


def adc_size(root="build/cap_array_adc"):
    """Builds and writes both sides of the converter's DAC array at full size under root; returns the CapArray."""
    root = arguments.path("root", root)
    cache = PcellCache(folder=str(Path("build", "pcells")))
    side = caps.array(ADC_SIDE, name="cap_array_adc_side", cache=cache)
    made = caps.side_by_side(side, "cap_array_adc")
    write(made, root)
    print(f"cap_array_adc: {len(made.units)} cap_cmim units, {side.rows} x {side.columns} core a side")
    return made


# WRITING
# What this process wrote, by folder and name in lower case, because SPICE does not tell case apart. WRITTEN
# holds (fingerprint, name, source) of each top cell and DRAWN (digest, name, source) of every cell in its GDS
# file, so that a sub-cell can't take a name that another cell already has in the folder.
WRITTEN = {}
DRAWN = {}


class NameClash(arguments.ArgumentError):
    """A different cell under a name that this process already wrote into the folder."""


def describe(made):
    """The call that made a cell, or its type and name when it does not say."""
    return getattr(made, "source", "") or f"a {type(made).__name__} named {made.name}"


def check_made(made):
    """The made object's name, once it has the parts that write() puts on disk."""
    name = arguments.cell_name(getattr(made, "name", None), "made.name")
    cell = arguments.instance("made.cell", getattr(made, "cell", None), gdstk.Cell)
    if cell.name != name:
        raise arguments.ArgumentError(f"made.cell is named {cell.name!r}, not {name!r} as made.name")
    spice = getattr(made, "spice", None)
    if not isinstance(spice, str) or not re.search(rf"(?m)^\.subckt {re.escape(name)}( |$)", spice):
        raise arguments.ArgumentError(f"made.spice holds no .subckt {name} line")
    groups = getattr(made, "groups", None)
    if not isinstance(groups, list) or not all(isinstance(group, MatchedGroup) for group in groups):
        raise arguments.ArgumentError(f"made.groups of {name} must be a list of MatchedGroup, not {groups!r}")
    arguments.instance("made.pins", getattr(made, "pins", None), dict)
    return name


def group_text(made):
    """The group file's text; JSON that the layout-rule script would read back differently is refused."""
    try:
        json.dumps(matched.document(made.name, made.groups, made.pins), allow_nan=False)
    except (TypeError, ValueError) as error:
        raise arguments.ArgumentError(f"the groups and pins of {made.name} can't be written as JSON: {error}") \
            from None
    return matched.dumps(made.name, made.groups, made.pins)


def cell_digests(library):
    """{cell name: digest of the cell's polygons, labels and references and of every cell below it}."""
    cells = {cell.name: cell for cell in library.cells}
    found = {}

    def digest(name):
        if name not in found:
            cell = cells[name]
            text = hashlib.sha256(name.encode())
            for polygon in cell.polygons + [shape for path in cell.paths for shape in path.to_polygons()]:
                text.update(f"{polygon.layer}/{polygon.datatype}".encode() + polygon.points.tobytes())
            for label in cell.labels:
                text.update(repr((label.text, label.layer, label.texttype, tuple(label.origin))).encode())
            for reference in cell.references:
                target = reference.cell.name if isinstance(reference.cell, gdstk.Cell) else str(reference.cell)
                text.update(repr((target, tuple(reference.origin), reference.rotation, reference.magnification,
                                  reference.x_reflection)).encode())
                text.update(digest(target).encode() if target in cells else b"")
            found[name] = text.hexdigest()
        return found[name]

    return {name: digest(name) for name in cells}


def spare_path(target, suffix):
    """A new empty file with a hidden name beside target, ending in suffix."""
    handle, path = tempfile.mkstemp(dir=target.parent, prefix=f".{target.name}.", suffix=suffix)
    os.close(handle)
    return Path(path)


def move_aside(target):
    """Renames target to a hidden name beside it ending in .old and returns that name."""
    backup = spare_path(target, ".old")
    try:
        os.replace(target, backup)
    except BaseException:
        backup.unlink()
        raise
    return backup


def replace_all(temporaries, targets):
    """Renames every temporary file onto its target. When a rename fails, every target is put back as it was
    before and the error is raised again."""
    moved = []     # target, its earlier file's backup or None, renamed
    try:
        for temporary, target in zip(temporaries, targets):
            backup = move_aside(target) if os.path.lexists(target) else None
            moved.append([target, backup, False])
            os.replace(temporary, target)
            moved[-1][2] = True
    except BaseException as error:
        stranded = False
        for target, backup, renamed in reversed(moved):
            try:
                if renamed:
                    target.unlink()
                if backup is not None:
                    os.replace(backup, target)
            except OSError:
                stranded = True

        # A set with one file missing would still be read as a cell, so the rest is moved aside as well.
        if stranded:
            for target in targets:
                if os.path.lexists(target):
                    try:
                        move_aside(target)
                    except OSError:
                        target.unlink(missing_ok=True)
            error.add_note(f"the earlier files of {targets[0].stem} could not all be put back, so none of the "
                           f"three is left; the earlier ones are kept beside them under names ending in .old")
        raise
    for _, backup, _ in moved:
        if backup is not None:
            backup.unlink()


def write(made, root):
    """Writes gds/NAME.gds, spice/NAME.spice and groups/NAME.json of a made cell under root, all three or none.

    made: a Pair, Mirror, CapArray or RingCell, or any object with the same name, cell, spice, groups, pins and
    source.
    root: the folder, text or a path; it and its gds, spice and groups folders are made when missing.

    Each file is written to a temporary name in its own folder, and the three are renamed only after all three
    were written. If a rename fails, the files that were there before are put back, so the folder never holds a
    mixed set, and the error is raised again. When they can't all be put back, none of the three is left, and
    the earlier files that were moved aside stay under hidden names ending in .old.

    The process remembers which cell it wrote under each name into each folder. Writing the same cell again is
    allowed, but a different cell under a name that it already wrote there, or one that differs from a file
    there only in case, raises NameClash naming both. So does a sub-cell in the GDS file whose name an earlier
    cell in that folder took with other shapes. A later process overwrites the files, because that is a
    rebuild.

    Returns nothing. Refuses (ArgumentError) a made object that lacks one of its parts, whose cell name is not
    an identifier or differs from its name, whose groups and pins are not plain JSON (NaN included), or whose
    library would hold two cells of one name, and raises IsADirectoryError for a target that is a folder.
    """
    name = check_made(made)
    root = arguments.path("root", root)
    targets = [root / "gds" / f"{name}.gds", root / "spice" / f"{name}.spice", root / "groups" / f"{name}.json"]
    groups = group_text(made)
    source = describe(made)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(made.cell, *made.cell.dependencies(True))
    names = [cell.name for cell in library.cells]
    if len(set(names)) != len(names):
        twice = sorted({cell for cell in names if names.count(cell) > 1})
        raise arguments.ArgumentError(f"the library of {name} holds two cells named {', '.join(twice)}")
    resolved = str(root.resolve())
    digests = cell_digests(library)
    fingerprint = hashlib.sha256("\0".join([source, made.spice, groups, digests[name]]).encode()).hexdigest()

    # NAME CHECKS
    earlier = WRITTEN.get((resolved, name.casefold()))
    if earlier is not None and earlier[0] != fingerprint:
        raise NameClash(f"cell name {name} in {root} is taken: this process wrote {earlier[1]} there from "
                        f"{earlier[2]}, and {source} is a different cell")
    for cell, digest in digests.items():
        earlier = DRAWN.get((resolved, cell.casefold()))
        if earlier is not None and earlier[0] != digest:
            raise NameClash(f"cell name {cell} in {root} is taken: this process wrote {earlier[1]} there in the "
                            f"layout of {earlier[2]}, and {source} holds a different cell under that name")
    for target in targets:
        if target.is_dir():
            raise IsADirectoryError(f"{target} is a folder, so {name} is not written")
        if target.parent.is_dir():
            for other in target.parent.iterdir():
                if other.name != target.name and other.name.casefold() == target.name.casefold():
                    raise NameClash(f"{other} differs from {name} only in case, which SPICE does not tell apart")

    # TEMPORARY FILES, THEN RENAMES
    created = [folder for folder in (root, *(target.parent for target in targets)) if not folder.exists()]
    temporaries = []
    try:
        for target in targets:
            target.parent.mkdir(parents=True, exist_ok=True)
            temporaries.append(spare_path(target, ".tmp"))
        library.write_gds(str(temporaries[0]))
        temporaries[1].write_text(made.spice)
        temporaries[2].write_text(groups)
        replace_all(temporaries, targets)
    except BaseException:
        for temporary in temporaries:
            temporary.unlink(missing_ok=True)
        for folder in reversed(created):
            try:
                folder.rmdir()
            except OSError:
                pass
        raise
    WRITTEN[resolved, name.casefold()] = (fingerprint, name, source)
    for cell, digest in digests.items():
        DRAWN[resolved, cell.casefold()] = (digest, cell, source)


# PCells that each generator asks for, so that one klayout run makes all of them
PLANS = {pairs.interdigitated: pairs.interdigitated_pcells, pairs.common_centroid: pairs.common_centroid_pcells,
         pairs.single: pairs.single_pcells, caps.array: caps.array_pcells,
         mirrors.current_mirror: mirrors.mirror_pcells}


def main(root="build"):
    """Makes every PCell of the test cells in one klayout run, then builds and writes each cell under root."""
    root = arguments.path("root", root)
    cache = PcellCache(folder=str(Path(root, "pcells")))
    cache.make([pcell for _, generator, parameters in CELLS
                for pcell in PLANS[generator](**{k: v for k, v in parameters.items() if k != "rings"})])
    for name, generator, parameters in CELLS:
        made = generator(name=name, cache=cache, **parameters)
        write(made, root)
        kind = "cap_cmim" if isinstance(made, caps.CapArray) else "MOS"
        print(f"{name}: {len(made.units)} {kind} units, rings {', '.join(ring.kind for ring in made.rings)}")
    print(f"klayout runs: {cache.runs}")


if __name__ == "__main__":
    if sys.argv[1:] == ["adc-size"]:
        adc_size()
    else:
        main()
