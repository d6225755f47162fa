import sys
import tomllib
import traceback
from dataclasses import dataclass
from pathlib import Path

from .. import tech
from . import latchup, layout, spacing
from .result import Result

__all__ = ["main", "listed"]


class ConfigError(ValueError):
    pass


@dataclass(frozen=True)
class Listed:
    cell: str
    layout: Path    # None when the configuration gives the cell no layout yet
    config: Path


def listed(path):
    """Every cell of one sign-off configuration with its layout, the library's cells first."""
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(f"unreadable configuration {path}: {error}") from None
    library = data.get("library", {})
    entries = data.get("cell", [])
    if not isinstance(library, dict):
        raise ConfigError(f"{path}: [library] is not a table")
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise ConfigError(f"{path}: [[cell]] is not a list of tables")
    names = library.get("cells", [])
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise ConfigError(f"{path}: library cells is not a list of names")
    pattern = library.get("layout")
    if pattern is not None and not isinstance(pattern, str):
        raise ConfigError(f"{path}: library layout is not a string")

    order = list(names)
    own = {}
    for entry in entries:
        name = entry.get("name")
        if not isinstance(name, str):
            raise ConfigError(f"{path}: a [[cell]] has no name")
        if name not in order:
            order.append(name)
        if "layout" in entry:
            if not isinstance(entry["layout"], str):
                raise ConfigError(f"{path}: the layout of cell {name} is not a string")
            own[name] = entry["layout"]
    for name in order:
        if not name or name.split() != [name]:
            raise ConfigError(f"{path}: cell name {name!r} must be one word, because it is a field of the report line")

    cells = []
    for name in order:
        drawn = own.get(name, pattern)
        if drawn is None:
            raise ConfigError(f"{path}: cell {name} has no layout in [library] or its [[cell]]")
        cells.append(Listed(name, Path(drawn.replace("{cell}", name)) if drawn else None, path))
    return cells


def measure(cell, path):
    if not path.is_file():
        return [Result("read", False, f"no layout {path}")]
    try:
        drawing, top = layout.top_cell(path, cell)
    except layout.LayoutError as error:
        return [Result("read", False, str(error))]
    return spacing.checks(drawing, top, tech.WIDE_SPACING) + [latchup.check(drawing, top)]


def main(arguments):
    """Measures the wide-line spacing rules and LU.b on every layout that the sign-off configurations list.

    arguments: one or more paths of sign-off configurations, read for their cells and layouts only. Relative
    layout paths are taken from the working folder.

    Each line reads ``CELL - CHECK PASS|FAIL|N/A TEXT``. N/A stands for a configuration that lists no cells and
    for a listed cell with no layout yet, and its text gives the reason. The last line reads
    ``measures PASS|FAIL: N cells, N checks, N failed, N not applicable``, where the checks are the lines that
    passed or failed and the N/A lines are counted apart, never as passed.

    Returns 0 when every check passed, 1 when one failed or when nothing was measured at all, and 2 without
    measuring anything when no configuration is given. Refused as failures: a missing or unreadable
    configuration, a cell without a layout path or with a name of more than one word, a missing or unreadable
    layout, a layout without the cell as a top cell, a measure that crashes or gives no result, and a run in
    which every line is N/A.
    """
    if not arguments:
        print("usage: python -m mouldkit.rules.measures CONFIGURATION.toml ...", file=sys.stderr)
        return 2
    lines = []
    cells = 0
    for argument in arguments:
        config = Path(argument)
        try:
            entries = listed(config)
        except ConfigError as error:
            lines.append(("-", Result("config", False, str(error))))
            continue
        if not entries:
            lines.append(("-", Result("cells", None, f"not applicable, because {config} lists no cells yet")))
        for entry in entries:
            cells += 1
            if entry.layout is None:
                lines.append((entry.cell, Result("layout", None, f"not applicable, because {config} gives "
                                                                 f"{entry.cell} no layout yet")))
                continue
            try:
                results = measure(entry.cell, entry.layout)
            except Exception as error:
                traceback.print_exc()
                results = [Result("error", False, f"{type(error).__name__}: {error}")]
            if not results:
                results = [Result("measures", False, f"no measure gave a result for {entry.layout}")]
            lines.extend((entry.cell, result) for result in results)

    if all(result.passed is None for _, result in lines):
        lines.append(("-", Result("measured", False, "nothing was measured, because no configuration lists a cell "
                                                     "with a layout")))

    for cell, result in lines:
        print(f"{cell} - {result.check} {result.verdict} {result.text}", flush=True)
    failed = sum(result.passed is False for _, result in lines)
    checks = sum(result.passed is not None for _, result in lines)
    not_applicable = len(lines) - checks
    verdict = "FAIL" if failed else "PASS"
    print(f"measures {verdict}: {cells} cells, {checks} checks, {failed} failed, {not_applicable} not applicable")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
