import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from make_standin import (CONVERSION_RUNS, DELAY_STAGES, HELD, PERIOD, RELTOL_PAIRS, RUNS,  # noqa: E402
                          SECOND_LENGTH, SETTLED, SHORT_DELAY_STAGES, conversion_name, plate_measure)

OUT = Path("build/standin")
CONFIG = "benches/standin/mim_standin.toml"
CELL = "mim_standin"
UNITS = 2000
AGREEMENT = 1.5  # largest ratio between two figures of one quantity

# CI PLAN
CORES = 2
CORNERS = ("tt", "ss_cold", "ff_hot")
NOISY = "nt1u"
CONVERSIONS = 32  # coherent record of the CI dynamic bench
LONG_RECORD = 65  # the record of the review's failing case
LEAD_IN = 1  # periods ahead of the record
POWER_PERIODS = 3  # the first is not averaged
POWER_SUPPLIES = 2  # 0.9 V and the 0.6 V stretch row
SAMPLES = 30
SEARCH_STEPS = 12  # trip-point search, 60 mV down to 0.015 mV
SMALL_RUN_S = 0.4  # CPU of one small-cell run in today's pair Monte Carlo (80 s per 200 samples)
BUILD_S = 3
PRIMITIVES_S = 57 / CORES  # 57 s of CPU (user and system) on eight cores, shared out over two
MISMATCH_TEST_RUNS = 200 * 3  # tests/test_mismatch.py, each a small-cell run
LIMIT_MIN = 60

# DYNAMIC SHORT FORM
SHORT_FORM = 16  # conversions per corner, each its own transient
DYNAMIC_BUDGET_MIN = 26  # the plan's wall time for the dynamic bench on two cores
CONVERSION_CEILING_S = 60  # CPU per conversion that the budget assumes

RUSAGE = {
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
    "tran_s": "Transient analysis time",
    "total_s": "Total analysis time",
}
MEASURES = ("tenth_clock", "first_decision", "last_msb")
PLATES = tuple(plate_measure(node) for node in HELD)
ERROR = re.compile(r"^\s*(error|fatal)\b|failed!|solution failed|simulation\(s\) aborted|timestep too small|"
                   r"could not find|unable to open|undefined parameter|no simulations run", re.I | re.M)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TRANSIENT_COLUMNS = ["deck", "tstop_ms", "tmax_us", "accepted", "rejected", "iterations", "tran_s", "total_s", "cpu_s",
                     "ms_per_point", "points_per_ms", *MEASURES]
EXTRACT_COLUMNS = ["cell", "units", "wall_s", "cpu_s"]
CONVERSION_COLUMNS = ["deck", "stages", "reltol", "tstop_ms", "tmax_us", "accepted", "rejected", "iterations", "tran_s",
                      "total_s", "cpu_s", "setup_s", "ms_per_point", *MEASURES, *PLATES]


class MeasureError(RuntimeError):
    pass


# LOG PARSING
def number(text, label, source):
    found = re.findall(rf"^\s*{re.escape(label)}(?:\s*\(seconds\))?\s*=\s*(\S+)", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"{source}: expected one '{label} = value', found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{source}: '{label} = {found[0]}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{source}: '{label} = {found[0]}' is not finite")
    return value


def read_log(text, source="log", measures=MEASURES):
    error = ERROR.search(text)
    if error:
        line = text[text.rfind("\n", 0, error.start()) + 1:].split("\n", 1)[0]
        raise MeasureError(f"{source}: ngspice reported an error ({line.strip()[:120]})")
    figures = {key: number(text, label, source) for key, label in RUSAGE.items()}
    figures.update({name: number(text, name, source) for name in measures})
    if figures["accepted"] <= 0 or figures["tran_s"] <= 0:
        raise MeasureError(f"{source}: no accepted timepoints or no transient time")
    figures["ms_per_point"] = 1e3 * figures["tran_s"] / figures["accepted"]
    return figures


def seconds(value):
    match = re.fullmatch(r"([-+0-9.e]+?)(meg|[tgkmunpf])?s?", value.strip().lower())
    if not match:
        raise MeasureError(f"'{value}' is not a time")
    try:
        return float(match[1]) * SCALE.get(match[2], 1.0)
    except ValueError:
        raise MeasureError(f"'{value}' is not a time") from None


def deck_times(deck_text, source="deck"):
    lines = re.findall(r"^tran\s+(.*)$", deck_text, re.M)
    if len(lines) != 1:
        raise MeasureError(f"{source}: expected one tran line, found {len(lines)}")
    words = lines[0].split()
    if len(words) < 4:
        raise MeasureError(f"{source}: the tran line gives no step ceiling")
    return seconds(words[1]), seconds(words[3])


def check_coverage(figures, tstop, tmax, source="run"):
    # The step ceiling alone forces tstop / tmax points, so fewer means the run did not cover tstop.
    least = round(tstop / tmax)
    if figures["accepted"] < least:
        raise MeasureError(f"{source}: {figures['accepted']:.0f} accepted timepoints, fewer than tstop / tmax = {least}")

    # Every period converts, so the largest plate falls once in the last one.
    period = seconds(PERIOD)
    last = (math.ceil(tstop / period - 1e-9) - 1) * period
    if figures["last_msb"] < last:
        raise MeasureError(f"{source}: the largest plate last fell at {figures['last_msb'] * 1e3:.4g} ms, "
                           f"before the last period began at {last * 1e3:.4g} ms")


def check_settled(figures, settled=SETTLED * 1e-6, source="run"):
    # The plates are read between the last bit edge and the reset, so the tenth latch clock must come before the
    # reading and the reset fall of the largest plate after it.
    if figures["tenth_clock"] >= settled:
        raise MeasureError(f"{source}: the tenth latch clock at {figures['tenth_clock'] * 1e6:.4g} us is not before "
                           f"the plates are read at {settled * 1e6:.4g} us")
    if figures["last_msb"] <= settled:
        raise MeasureError(f"{source}: the largest plate was reset at {figures['last_msb'] * 1e6:.4g} us, not after "
                           f"the plates are read at {settled * 1e6:.4g} us")


def setup_time(figures, source="run"):
    # Parse, operating point and exit: the process CPU that ngspice's transient clock leaves out
    setup = figures["cpu_s"] - figures["tran_s"]
    if setup <= 0:
        raise MeasureError(f"{source}: process CPU {figures['cpu_s']:.1f} s is not above transient CPU "
                           f"{figures['tran_s']:.1f} s")
    return setup


# FIGURES OVER RUNS
def marginal(short, long, source="second length"):
    points = long["accepted"] - short["accepted"]
    cpu = long["cpu_s"] - short["cpu_s"]
    if points <= 0 or cpu <= 0:
        raise MeasureError(f"{source}: the longer run adds {points:.0f} timepoints and {cpu:.1f} s CPU")
    return 1e3 * cpu / points


def agree(first, second, limit=AGREEMENT, what="figures"):
    if first <= 0 or second <= 0:
        raise MeasureError(f"{what}: {first:.4g} and {second:.4g} are not both positive")
    ratio = max(first, second) / min(first, second)
    if ratio > limit:
        raise MeasureError(f"{what}: {first:.4g} and {second:.4g} differ by a factor of {ratio:.2f}, over {limit}")
    return ratio


def slowest(results, key="ms_per_point"):
    if not results:
        raise MeasureError("no runs to compare")
    return max(results.items(), key=lambda item: item[1][key])


def plate_differences(tight, loose, plates=PLATES, source="reltol"):
    missing = [plate for plate in plates if plate not in tight or plate not in loose]
    if missing:
        raise MeasureError(f"{source}: no {', '.join(missing)} in both runs")
    return {plate: 1e3 * (loose[plate] - tight[plate]) for plate in plates}  # mV


def largest(differences):
    if not differences:
        raise MeasureError("no differences to compare")
    return max(differences.items(), key=lambda item: abs(item[1]))


# TABLES
def write_table(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for name, figures in rows.items():
            writer.writerow([name] + [f"{figures[key]:.6g}" for key in columns[1:]])


def read_table(path, columns):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}; run measure.py transient and extract first") from None
    if not rows or rows[0] != columns:
        raise MeasureError(f"{path}: header is not {','.join(columns)}")
    table = {}
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(columns):
            raise MeasureError(f"{path}:{line}: {len(row)} fields, expected {len(columns)}")
        values = {}
        for key, text in zip(columns[1:], row[1:]):
            try:
                values[key] = float(text)
            except ValueError:
                raise MeasureError(f"{path}:{line}: {key} '{text}' is not a number") from None
            if not math.isfinite(values[key]):
                raise MeasureError(f"{path}:{line}: {key} '{text}' is not finite")
        if row[0] in table:
            raise MeasureError(f"{path}:{line}: {row[0]} appears twice")
        table[row[0]] = values
    if not table:
        raise MeasureError(f"{path}: no rows")
    return table


# TRANSIENTS
def run_deck(deck, measures=MEASURES):
    log = deck.with_suffix(".log")
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                   stderr=subprocess.STDOUT, env=env)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise MeasureError(f"{log}: ngspice exited with {process.returncode}")
    figures = read_log(log.read_text(), str(log), measures)
    tstop, tmax = deck_times(deck.read_text(), str(deck))
    check_coverage(figures, tstop, tmax, str(log))
    figures.update(tstop_ms=tstop * 1e3, tmax_us=tmax * 1e6, cpu_s=usage.ru_utime + usage.ru_stime)
    figures["points_per_ms"] = figures["accepted"] / figures["tstop_ms"]
    return deck.stem.removeprefix("tran_"), figures


def deck_files(names, out, what):
    decks = [out / f"tran_{name}.sp" for name in names]
    missing = [str(deck) for deck in decks if not deck.exists()]
    if missing:
        raise MeasureError(f"missing decks {missing}; run make_standin.py {what} first")
    return decks


def transients(names, out):
    decks = deck_files(names, out, "transient")

    # Two runs at a time, each on one thread, because the machine is shared.
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(pool.map(run_deck, decks))
    write_table(out / "transient.csv", TRANSIENT_COLUMNS, results)

    for name, figures in results.items():
        print(f"{name}: {figures['accepted']:.0f} accepted and {figures['rejected']:.0f} rejected timepoints "
              f"in {figures['tstop_ms']:g} ms, {figures['iterations']:.0f} iterations, "
              f"{figures['tran_s']:.1f} s transient of {figures['cpu_s']:.1f} s CPU, "
              f"{figures['ms_per_point']:.2f} ms per timepoint, {figures['points_per_ms']:.0f} timepoints per ms")

    short, long = SECOND_LENGTH
    if short in results and long in results:
        second = marginal(results[short], results[long], f"{short} against {long}")
        ratio = agree(results[short]["ms_per_point"], second, what=f"{short} per timepoint")
        print(f"second figure: {long} adds {results[long]['accepted'] - results[short]['accepted']:.0f} timepoints "
              f"at {second:.2f} ms of process CPU each, against {results[short]['ms_per_point']:.2f} ms "
              f"from ngspice's own clock (ratio {ratio:.2f}, limit {AGREEMENT})")


# PROJECTION
def makespan(durations, cores=CORES):
    loads = [0.0] * cores
    for duration in sorted(durations, reverse=True):
        loads[loads.index(min(loads))] += duration
    return max(loads)


def run_figures(transient, name, table="transient"):
    if name not in transient:
        raise MeasureError(f"the {table} table has no {name} run")
    return transient[name]


def project(transient, extract):
    setup = setup_time(run_figures(transient, f"tt_{NOISY}"), f"tt_{NOISY}")
    if CELL not in extract:
        raise MeasureError(f"the extraction table has no {CELL} row")
    extraction_s = extract[CELL]["cpu_s"]

    def per_ms(name):
        figures = run_figures(transient, name)
        return figures["tran_s"] / figures["tstop_ms"]

    # Quiet runs exist at tt only, so the other corners scale by their trnoise runs.
    def quiet_per_ms(corner):
        return per_ms("tt_quiet") * per_ms(f"{corner}_{NOISY}") / per_ms(f"tt_{NOISY}")

    benches = {
        "dynamic": [setup + (CONVERSIONS + LEAD_IN) * per_ms(f"{corner}_{NOISY}") for corner in CORNERS],
        "power": [setup + POWER_PERIODS * quiet_per_ms(corner) for corner in CORNERS] * POWER_SUPPLIES,
        "linearity": [setup] * SAMPLES * len(CORNERS),
        "comparator_offset": [SEARCH_STEPS * SMALL_RUN_S] * SAMPLES * len(CORNERS),
        "comparator_noise": [SMALL_RUN_S] * len(CORNERS),
    }
    stages = [
        ("make build", BUILD_S, []),
        ("signoff run signoff/primitives.toml", PRIMITIVES_S, []),
        ("signoff run signoff/sar_adc.toml", extraction_s, [run for runs in benches.values() for run in runs]),
        ("fault msb_unit_removed", extraction_s, benches["linearity"]),
        ("fault comparator_input_w_halved", extraction_s, benches["comparator_offset"]),
        ("unit tests", 0.0, [SMALL_RUN_S] * MISMATCH_TEST_RUNS),
    ]
    rows = [(name, len(runs), serial + sum(runs), serial + makespan(runs)) for name, serial, runs in stages]
    review = [setup + (LONG_RECORD + LEAD_IN) * per_ms(f"{corner}_{NOISY}") for corner in CORNERS]
    return {"setup_s": setup, "benches": {name: (len(runs), sum(runs), max(runs)) for name, runs in benches.items()},
            "dynamic_s": dict(zip(CORNERS, benches["dynamic"])), "stages": rows,
            "total_s": sum(row[3] for row in rows), "review_s": makespan(review)}


def projection(out):
    transient = read_table(out / "transient.csv", TRANSIENT_COLUMNS)
    extract = read_table(out / "extract.csv", EXTRACT_COLUMNS)
    result = project(transient, extract)
    corner, figures = slowest({corner: run_figures(transient, f"{corner}_{NOISY}") for corner in CORNERS})
    print(f"slowest corner: {corner}, {figures['ms_per_point']:.2f} ms per timepoint")
    print(f"setup CPU per run (parse and operating point): {result['setup_s']:.1f} s")
    for corner, cpu in result["dynamic_s"].items():
        print(f"dynamic at {corner}: {CONVERSIONS + LEAD_IN} periods, {cpu / 60:.1f} CPU-min")
    for name, (runs, cpu, longest) in result["benches"].items():
        print(f"bench {name}: {runs} runs, {cpu / 60:.1f} CPU-min, longest run {longest / 60:.1f} min")
    for name, runs, cpu, wall in result["stages"]:
        print(f"stage {name}: {runs} runs, {cpu / 60:.1f} CPU-min, {wall / 60:.1f} min on {CORES} cores")
    total = result["total_s"] / 60
    print(f"total: {total:.1f} min on {CORES} cores against the {LIMIT_MIN} min limit")
    print(f"the review's {LONG_RECORD}-conversion record at three corners: {result['review_s'] / 60:.1f} min "
          f"on {CORES} cores")
    if total > LIMIT_MIN:
        raise MeasureError(f"the projected CI time {total:.1f} min is over the {LIMIT_MIN} min limit")


def short_form(conversion, stages):
    # Every conversion of the short form is its own run, so each pays the setup of its corner.
    cost, over = {}, []
    for corner in CORNERS:
        name = conversion_name(corner, stages)
        figures = run_figures(conversion, name, "conversion")
        cost[corner] = setup_time(figures, name) + figures["tran_s"]
        if figures["tran_s"] > CONVERSION_CEILING_S:
            over.append(corner)
    runs = [cost[corner] for corner in CORNERS for _ in range(SHORT_FORM)]
    wall = makespan(runs)
    return {"conversion_s": cost, "runs": len(runs), "cpu_s": sum(runs), "wall_s": wall,
            "over_budget": wall > DYNAMIC_BUDGET_MIN * 60, "over_ceiling": over}


# CONVERSIONS
def run_conversion(deck):
    name, figures = run_deck(deck, MEASURES + PLATES)
    check_settled(figures, source=str(deck.with_suffix(".log")))
    _, stages, reltol = CONVERSION_RUNS[name]
    figures.update(stages=stages, reltol=float(reltol), setup_s=setup_time(figures, name))
    return name, figures


def conversions(names, out):
    unknown = [name for name in names if name not in CONVERSION_RUNS]
    if unknown:
        raise MeasureError(f"no conversion runs named {unknown}")
    decks = deck_files(names, out, "conversion")

    # Two runs at a time, each on one thread, as for the transients
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(pool.map(run_conversion, decks))
    write_table(out / "conversion.csv", CONVERSION_COLUMNS, results)

    print(f"{'run':<26}{'corner':>8}{'stages':>7}{'reltol':>7}{'accepted':>10}{'iterations':>11}"
          f"{'transient':>11}{'setup':>7}{'process':>9}{'ms/point':>9}")
    for name, figures in results.items():
        print(f"{name:<26}{CONVERSION_RUNS[name][0]:>8}{figures['stages']:>7.0f}{figures['reltol']:>7.0e}"
              f"{figures['accepted']:>10.0f}{figures['iterations']:>11.0f}{figures['tran_s']:>10.1f}s"
              f"{figures['setup_s']:>6.1f}s{figures['cpu_s']:>8.1f}s{figures['ms_per_point']:>9.2f}")

    for tight, loose in RELTOL_PAIRS:
        if tight not in results or loose not in results:
            continue
        differences = plate_differences(results[tight], results[loose], source=f"{loose} against {tight}")
        plate, worst = largest(differences)
        print(f"{loose} against {tight} at {SETTLED:g} us: "
              + ", ".join(f"{plate} {difference:+.4f} mV" for plate, difference in differences.items())
              + f"; largest {plate} {worst:+.4f} mV")

    for stages in (DELAY_STAGES, SHORT_DELAY_STAGES):
        if any(conversion_name(corner, stages) not in results for corner in CORNERS):
            continue
        result = short_form(results, stages)
        each = ", ".join(f"{corner} {cost:.1f} s" for corner, cost in result["conversion_s"].items())
        verdict = "over" if result["over_budget"] else "within"
        print(f"short form with {stages} delay stages: {result['runs']} conversions ({each} each), "
              f"{result['cpu_s'] / 60:.1f} CPU-min, {result['wall_s'] / 60:.1f} min on {CORES} cores, {verdict} "
              f"the {DYNAMIC_BUDGET_MIN} min budget")
        if result["over_ceiling"]:
            print(f"  transient CPU over {CONVERSION_CEILING_S} s per conversion at {', '.join(result['over_ceiling'])}")


# EXTRACTION
def extracted_units(netlist):
    text = netlist.read_text()
    return len(re.findall(r"^x\S*\s.*\bcap_cmim\b", text, re.M | re.I))


def extraction(out, config=CONFIG, cell=CELL, expected=UNITS):
    reports, netlists = out / "signoff", out / "extracted"
    command = ["signoff", "extract", "-j", "1", "--out", str(reports), "--to", str(netlists), config, cell]
    start = time.monotonic()
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    cpu = usage.ru_utime + usage.ru_stime

    log = out / "extract.log"
    log.write_text(output)
    print(f"{' '.join(command)}: exit {process.returncode}, {wall:.1f} s wall, {cpu:.1f} s CPU; log in {log}")
    if process.returncode != 0:
        print(output.strip()[-1500:])
        raise MeasureError(f"signoff extract exited with {process.returncode}")
    netlist = netlists / f"{cell}.spice"
    if not netlist.exists():
        raise MeasureError(f"signoff extract wrote no {netlist}")
    units = extracted_units(netlist)
    if units != expected:
        raise MeasureError(f"{netlist} holds {units} cap_cmim, expected {expected}")
    write_table(out / "extract.csv", EXTRACT_COLUMNS,
                {cell: {"units": units, "wall_s": wall, "cpu_s": cpu}})
    print(f"{netlist}: {units} cap_cmim")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["transient", "conversion", "extract", "project"])
    parser.add_argument("decks", nargs="*")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--config", default=CONFIG, help="extract: configuration that lists the cell")
    parser.add_argument("--cell", default=CELL, help="extract: the cell")
    parser.add_argument("--units", type=int, default=UNITS, help="extract: cap_cmim units the netlist must hold")
    args = parser.parse_args()
    try:
        if args.what == "transient":
            transients(args.decks or list(RUNS), Path(args.out))
        elif args.what == "conversion":
            conversions(args.decks or list(CONVERSION_RUNS), Path(args.out))
        elif args.what == "extract":
            extraction(Path(args.out), args.config, args.cell, args.units)
        else:
            projection(Path(args.out))
    except MeasureError as error:
        sys.exit(f"measure: {error}")
