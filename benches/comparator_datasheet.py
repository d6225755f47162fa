import argparse
import csv
import json
import re
import sys
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from mismatch import MismatchError, value_lines  # noqa: E402
from primitives_datasheet import DatasheetError, read_toml  # noqa: E402

CONFIG = ROOT / "signoff/sar_adc.toml"
REPORT = ROOT / "build/signoff/sar_adc"
OUT = ROOT / "doc/comparator_datasheet.inc"

# figure, rows, how the rows' values at a corner become one cell
FIGURES = (
    ("Offset sigma", ("comparator_offset_sigma_corners",), "single"),
    ("Offset, mean plus and minus three sigma", ("comparator_offset_bound_corners",), "bounds"),
    ("Noise, input-referred (pair and reset kT/C, latch not included)", ("comparator_noise",), "single"),
    ("Offset difference sigma, 0.31 against 0.45 V of common mode", ("comparator_offset_difference",), "single"),
    ("Tail margin beyond 4 kT/q", ("comparator_margin_tail",), "single"),
    ("Pair margin beyond 4 kT/q", ("comparator_margin_pair",), "single"),
    ("Decision time, the slower of 0.31 and 0.45 V of common mode",
     ("comparator_decision_time_031", "comparator_decision_time_045"), "greatest"),
    ("Energy per decision, the greater of 0.31 and 0.45 V of common mode",
     ("comparator_energy_031", "comparator_energy_045"), "greatest"),
    ("Bias branch current", ("comparator_bias_current",), "single"),
    ("Tail current in reset", ("comparator_tail_current",), "single"),
)
AREA = ("Area", "comparator_area", "comparator")


# CONFIGURATION
def read_config(path):
    """(corner names, {row name: [[spec]] entry}) of a configuration and the file it includes."""
    config = read_toml(path)
    parts = [config]
    if "include" in config:
        parts.append(read_toml(ROOT / config["include"]))
    corners, specs = [], {}
    for part in parts:
        corners += [corner["name"] for corner in part.get("corner", [])]
        for spec in part.get("spec", []):
            name = spec.get("name")
            if name in specs:
                raise DatasheetError(f"{path} and its include hold the row {name} twice")
            specs[name] = spec
    if not corners:
        raise DatasheetError(f"{path} and its include name no corner")
    for row in [row for _, rows, _ in FIGURES for row in rows] + [AREA[1]]:
        if row not in specs:
            raise DatasheetError(f"{path} and its include hold no row {row}")
    return corners, specs


# SIGN-OFF RUN
@dataclass(frozen=True)
class Line:
    number: int
    row: str
    place: str        # a corner, or "layout" for a figure of the drawn cell
    value: float
    unit: str
    netlist: str
    samples: int


def read_values(path):
    """{row: [Line]} of a signoff spec/values.csv."""
    path = Path(path)
    try:
        numbers = list(value_lines(path))
    except MismatchError as error:
        raise DatasheetError(str(error)) from None
    records = list(csv.reader(path.read_text().splitlines()))
    found = {}
    for number, row, where, value in numbers:
        unit, netlist = records[number - 1][3:]
        corner = re.fullmatch(r"(\w+)(?:, (?:sigma|3sigma) of (\d+) samples)?", where)
        if re.fullmatch(r"the bounding box of \w+", where):
            place, samples = "layout", None
        elif corner:
            place, samples = corner[1], int(corner[2]) if corner[2] else None
        else:
            raise DatasheetError(f"{path} line {number}: can't read the place {where!r} of {row}")
        found.setdefault(row, []).append(Line(number, row, place, value, unit, netlist, samples))
    return found


def read_report(path):
    """(report, the time signoff wrote it) of a report.json."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
        written = path.stat().st_mtime
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"can't read {path}: {error}") from None
    if not isinstance(report, dict) or report.get("name") != "sar_adc":
        raise DatasheetError(f"{path} is not the report of a sign-off run of sar_adc")
    if not isinstance(report.get("checks", {}).get("spec"), dict):
        raise DatasheetError(f"{path} holds no spec check")
    # report.json carries no date, so the run is named by the time its report was written.
    return report, datetime.fromtimestamp(written, timezone.utc)


# TABLE ENTRIES
def number(value):
    return f"{value:.0f}" if abs(value) >= 1e4 else f"{value:.4g}"


def limit(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return "none"


def checked(path, specs, lines):
    for line in lines:
        unit = specs[line.row].get("unit", "")
        if line.unit != unit:
            raise DatasheetError(f"{path} line {line.number} gives {line.row} in {line.unit!r}, the configuration "
                                 f"in {unit!r}")
    return lines


def at_corner(path, values, row, corner, count):
    """The `count` lines of a row at one corner."""
    if not values.get(row):
        raise DatasheetError(f"{path} holds no row {row}")
    lines = [line for line in values[row] if line.place == corner]
    if not lines:
        raise DatasheetError(f"{path} holds no {row} at {corner}")
    if len(lines) > count:
        raise DatasheetError(f"{path} holds {row} at {corner} {len(lines)} times, lines "
                             f"{', '.join(str(line.number) for line in lines)}")
    if len(lines) < count:
        raise DatasheetError(f"{path} line {lines[0].number} holds {row} at {corner} once, not as a low and a "
                             f"high bound")
    return lines


def figure_row(path, values, specs, corners, figure, rows, combine):
    units = {specs[row].get("unit", "") for row in rows}
    limits = {limit(specs[row]) for row in rows}
    if len(units) > 1 or len(limits) > 1:
        raise DatasheetError(f"the rows {', '.join(rows)} differ in unit or limit, so they can't share a line")

    count = 2 if combine == "bounds" else 1
    cells, netlists, samples = [], set(), set()
    for corner in corners:
        lines = checked(path, specs, [line for row in rows for line in at_corner(path, values, row, corner, count)])
        netlists |= {line.netlist for line in lines}
        samples |= {line.samples for line in lines}
        figures = [line.value for line in lines]
        if combine == "bounds":
            cells.append(f"{number(min(figures))} to {number(max(figures))}")
        else:
            cells.append(number(max(figures)))
    if len(samples) > 1:
        raise DatasheetError(f"{path} gives {', '.join(rows)} over different numbers of samples")
    sample_count = samples.pop()
    name = f"{figure}, {sample_count} samples" if sample_count else figure
    return [name, ", ".join(rows), units.pop(), limits.pop(), ", ".join(sorted(netlists))] + cells


def area_row(path, values, specs, report):
    figure, row, cell = AREA
    spec = specs[row]
    lines = values.get(row, [])
    if not lines:
        undrawn = f"stretch row {row}, not measured: {cell} has no layout yet"
        if undrawn not in report["checks"]["spec"].get("notes", []):
            raise DatasheetError(f"{path} holds no row {row}, and the report does not say that {cell} has no layout")
        return [figure, row, spec.get("unit", ""), limit(spec), "none", "not drawn yet"]
    if len(lines) > 1:
        raise DatasheetError(f"{path} holds {row} {len(lines)} times, lines "
                             f"{', '.join(str(line.number) for line in lines)}")
    line, = checked(path, specs, lines)
    if line.place != "layout":
        raise DatasheetError(f"{path} line {line.number} gives {row} at {line.place}, not from the layout")
    return [figure, row, line.unit, limit(spec), line.netlist, number(line.value)]


# TABLES
def table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def datasheet(corners, specs, values, report, written, path="values.csv"):
    rows = [figure_row(path, values, specs, corners, *entry) for entry in FIGURES]
    area = area_row(path, values, specs, report)
    when = written.strftime("%Y-%m-%d %H:%M UTC")
    text = [f".. Written by benches/comparator_datasheet.py from the sign-off run of sar_adc whose report was "
            f"written at {when}; do not edit.", ""]
    text.append(table(f"Comparator figures from the sign-off run of {when}",
                      ["Figure", "Row", "Unit", "Limit", "Netlist"] + corners, rows))
    text.append(table(f"Comparator layout from the sign-off run of {when}",
                      ["Figure", "Row", "Unit", "Limit", "Netlist", "Value"], [area]))
    return "\n".join(text)


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(arguments)
    report_folder = Path(args.report)
    try:
        corners, specs = read_config(args.config)
        values_path = report_folder / "spec/values.csv"
        report, written = read_report(report_folder / "report.json")
        text = datasheet(corners, specs, read_values(values_path), report, written, values_path)
    except DatasheetError as error:
        print(f"comparator datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
