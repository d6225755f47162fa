import sys
import traceback
from pathlib import Path

from .. import groups
from . import caparray, guarded, layout, mirror, pair, ring
from .result import Result

__all__ = ["main", "judge"]

# Each kind of matched group maps to the function that judges it.
KINDS = {
    "differential pair": pair.check,
    "guarded device": guarded.check,
    "capacitor array": caparray.check,
    "current mirror": mirror.check,
    "ring": ring.check,
}


def judge(cell, gds, json):
    """Result lines of one cell as (group, Result)."""
    if not gds.is_file():
        return [("-", Result("read", False, f"no GDS {gds} for the group file {json}"))]
    if not json.is_file():
        return [("-", Result("read", False, f"no group file {json} for {gds}"))]
    try:
        matched = groups.read(json, cell)
        drawing = layout.read(gds, cell)
    except (groups.GroupError, layout.LayoutError) as error:
        return [("-", Result("read", False, str(error)))]
    if not matched:
        return [("-", Result("groups", False, f"the group file of {cell} lists no matched group"))]
    lines = []
    for group in matched:
        judge_kind = KINDS.get(group.kind)
        if judge_kind is None:
            lines.append((group.name, Result("kind", False, f"unknown kind {group.kind!r}, known: {', '.join(KINDS)}")))
            continue
        lines.extend((group.name, result) for result in judge_kind(drawing, group))
    return lines


def cells(gds_folder, group_folder):
    names = {path.stem for path in gds_folder.glob("*.gds")}
    names |= {path.stem for path in group_folder.glob("*.json")}
    return sorted(names)


def main(arguments):
    """Judges every cell of a build against its matched groups and prints one report line per check.

    arguments: two paths, the folder of GDS files (CELL.gds) and the folder of group files (CELL.json). Every
    cell that has either file is judged, and a cell with only one of them fails.

    Each line reads ``CELL GROUP CHECK PASS|FAIL TEXT``, where GROUP is ``-`` for a line about the whole cell, and
    the last line reads ``rules PASS|FAIL: N cells, N checks, N failed``. A traceback goes to stderr when a check
    crashes, and the crash is a failed check of its own.

    Returns 0 when every check passed, 1 when one failed, and 2 without judging anything when it is not given
    exactly two arguments. Refused as failures: a GDS folder without GDS files, a missing, unreadable or garbled GDS or
    group file, a group file of another cell, a group file that lists no matched group, a group of unknown kind,
    and a group whose devices, nets or rings are not found.
    """
    if len(arguments) != 2:
        print("usage: python -m mouldkit.rules GDS_FOLDER GROUP_FOLDER", file=sys.stderr)
        return 2
    gds_folder, group_folder = Path(arguments[0]), Path(arguments[1])
    failed = 0
    checks = 0
    names = cells(gds_folder, group_folder)
    if not gds_folder.is_dir() or not any(gds_folder.glob("*.gds")):
        print(f"- - read FAIL no GDS in {gds_folder}")
        checks += 1
        failed += 1
    for cell in names:
        try:
            lines = judge(cell, gds_folder / f"{cell}.gds", group_folder / f"{cell}.json")
        except Exception as error:
            traceback.print_exc()
            lines = [("-", Result("error", False, f"{type(error).__name__}: {error}"))]
        for group, result in lines:
            print(f"{cell} {group} {result.check} {'PASS' if result.passed else 'FAIL'} {result.text}")
            checks += 1
            failed += not result.passed
    verdict = "FAIL" if failed else "PASS"
    print(f"rules {verdict}: {len(names)} cells, {checks} checks, {failed} failed")
    return 1 if failed else 0
