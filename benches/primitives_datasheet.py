import argparse
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from mismatch import MismatchError, value_lines  # noqa: E402

CONFIG = ROOT / "signoff/primitives.toml"
LIMITS = ROOT / "signoff/primitives.limits.toml"
REPORT = ROOT / "build/signoff/primitives"
OUT = ROOT / "doc/primitives_datasheet.inc"


class DatasheetError(RuntimeError):
    pass


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"can't read {path}: {error}") from None


def read_values(path):
    """{(row, corner): value} of a signoff spec/values.csv; a sample row's corner is the part before the comma."""
    found = {}
    try:
        for _, row, where, figure in value_lines(path):
            corner = where.split(",")[0].strip()
            if (row, corner) in found:
                raise DatasheetError(f"{path} holds {row} at {corner} twice")
            found[row, corner] = figure
    except MismatchError as error:
        raise DatasheetError(str(error)) from None
    return found


def read_figures(path):
    try:
        report = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"can't read {path}: {error}") from None
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise DatasheetError(f"{path} has no figures")
    return figures


def number(value):
    return f"{value:.4g}"


def table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def datasheet(config, limits, values, figures):
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise DatasheetError("the limits name no corner")
    specs = config.get("spec", [])
    if not specs:
        raise DatasheetError("the configuration has no [[spec]] row")

    # ROWS
    rows = []
    for spec in specs:
        bound = " and ".join(f"{word} {spec[key]}" for key, word in (("min", "at least"), ("max", "at most"))
                             if key in spec)
        statistic = f"{spec['statistic']} of {spec['samples']} samples" if "samples" in spec else "nominal"
        cells = []
        for corner in corners:
            if (spec["name"], corner) not in values:
                raise DatasheetError(f"the values hold no {spec['name']} at {corner}")
            cells.append(number(values[spec["name"], corner]))
        rows.append([spec["name"], spec.get("about", ""), f"{bound} {spec.get('unit', '')}".strip(), statistic] + cells)

    # CELLS
    cells = sorted(config.get("library", {}).get("cells", []))
    cell_rows = []
    for cell in cells:
        area = figures.get(f"{cell}.area_um2")
        wiring = figures.get(f"{cell}.wiring_fF")
        if area is None or wiring is None:
            raise DatasheetError(f"the report has no area or wiring figure for {cell}")
        cell_rows.append([cell, number(area), number(wiring)])

    text = [".. Written by benches/primitives_datasheet.py from the last signoff run of the primitives; do not edit.", ""]
    text.append(table("Rows of the primitives", ["Row", "Measures", "Limit", "Statistic"] + corners, rows))
    text.append(table("Test cells after extraction", ["Cell", "Area (um2)", "Wiring capacitance (fF)"], cell_rows))
    return "\n".join(text)


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(arguments)
    report = Path(args.report)
    try:
        text = datasheet(read_toml(CONFIG), read_toml(LIMITS), read_values(report / "spec/values.csv"),
                         read_figures(report / "report.json"))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
