import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from mouldkit import wiring

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/comparator"))
import balance  # noqa: E402

CASES = Path(__file__).parent / "cases" / "comparator_balance"
FIXTURE = Path(__file__).parent / "fixtures" / "pair_cc_pmos_lv_extracted.spice"
CONFIG = ROOT / "signoff/sar_adc.toml"
LIMIT_PCT = 2.0
IMBALANCES = ("latch_imbalance_pct", "drain_imbalance_pct", "inverter_imbalance_pct")


def bench_entry():
    entries = {entry["name"]: entry for entry in tomllib.loads(CONFIG.read_text())["bench"]}
    return entries["comparator_balance"]


def run(netlist, command=None):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command or bench_entry()["command"]], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done, figures


# BENCH ENTRY
def test_bench_entry_runs_the_script_once_for_the_comparator():
    entry = bench_entry()
    assert entry["command"] == "python3 benches/comparator/balance.py"
    assert entry["cell"] == "comparator"
    assert len(entry["no_corners"].split()) >= 3


def test_script_needs_no_package_beyond_the_standard_library():
    done, figures = run(CASES / "balanced.spice", "python3 -I -S benches/comparator/balance.py")
    assert done.returncode == 0, done.stderr
    assert figures["latch_imbalance_pct"] == 0


# FIGURES
def test_balanced_halves():
    done, figures = run(CASES / "balanced.spice")
    assert done.returncode == 0, done.stderr
    assert figures == {"cap_o1_ff": 10, "cap_o2_ff": 10, "cap_x1_ff": 20, "cap_x2_ff": 20, "cap_ap_ff": 5,
                       "cap_an_ff": 5, "latch_imbalance_pct": 0, "drain_imbalance_pct": 0,
                       "inverter_imbalance_pct": 0, "coupling_o1_o2_ff": 0.5, "coupling_x1_x2_ff": 0.3}


@pytest.mark.parametrize("case, larger, smaller, percent", [
    ("o1_past", ("o1", "x2", "an"), ("o2", "x1", "ap"), 2.04),
    ("o2_past", ("o2", "x1", "ap"), ("o1", "x2", "an"), 2.04),
    ("o1_under", ("o1", "x1", "ap"), ("o2", "x2", "an"), 1.96),
    ("o2_under", ("o2", "x2", "an"), ("o1", "x1", "ap"), 1.96),
])
def test_imbalance_either_way_round(case, larger, smaller, percent):
    done, figures = run(CASES / f"{case}.spice")
    assert done.returncode == 0, done.stderr
    for big, small in zip(larger, smaller):
        assert figures[f"cap_{big}_ff"] > figures[f"cap_{small}_ff"]
    for name in IMBALANCES:
        assert figures[name] == pytest.approx(percent, abs=1e-4)
        assert (figures[name] > LIMIT_PCT) == (percent > LIMIT_PCT)
    assert figures["coupling_o1_o2_ff"] == pytest.approx(0.5)
    assert figures["coupling_x1_x2_ff"] == pytest.approx(0.3)


def test_pieces_of_a_net_count_to_it():
    _, whole = run(CASES / "balanced.spice")
    done, pieces = run(CASES / "pieces.spice")
    assert done.returncode == 0, done.stderr
    assert pieces == pytest.approx(whole)


# FAILURES
@pytest.mark.parametrize("case, message", [
    ("garbled_value", "garbled_value.spice:8: can't read"),
    ("garbled_unit", "garbled_unit.spice:8: can't read"),
    ("garbled_fields", "garbled_fields.spice:8: can't read"),
    ("garbled_infinite", "garbled_infinite.spice:8: .* gives inf fF"),
    ("garbled_negative", "garbled_negative.spice:8: .* gives -8.5 fF"),
    ("empty", "holds no capacitor"),
    ("no_capacitor", "holds no capacitor"),
    ("bare_an", "no capacitance on an,"),
    ("zero_x2", "no capacitance on x2,"),
])
def test_unreadable_or_undecided_netlist_fails(case, message):
    done, figures = run(CASES / f"{case}.spice")
    assert done.returncode != 0
    assert figures == {}
    assert re.search(message, done.stderr), done.stderr


@pytest.mark.parametrize("netlist, message", [(None, "SIGNOFF_NETLIST is not set"), ("", "SIGNOFF_NETLIST is not set"),
                                              ("none.spice", "none.spice, which is missing")])
def test_missing_netlist_fails(tmp_path, netlist, message):
    done, figures = run(tmp_path / netlist if netlist else netlist)
    assert done.returncode != 0
    assert figures == {}
    assert message in done.stderr


def test_netlist_of_another_cell_fails():
    done, figures = run(FIXTURE)
    assert done.returncode != 0
    assert figures == {}
    assert "no capacitance on o1, o2, x1, x2, ap, an" in done.stderr


# SIGNOFF'S EXTRACTED FORM
def test_reading_agrees_with_the_library_on_an_extracted_netlist():
    ours = balance.net_capacitance(balance.capacitors(FIXTURE))
    library = wiring.net_capacitance(FIXTURE)
    assert ours == pytest.approx(library)
    assert ours["d1"] == pytest.approx(0.73021 + 0.18318 + 6.15165 + 0.1131 + 5.26301 + 0.05483)
    assert ours["d2"] == pytest.approx(0.73977 + 0.18318 + 0.18116 + 6.26756 + 5.32769 + 0.06358)
    assert balance.coupling(balance.capacitors(FIXTURE), "d1", "d2") == pytest.approx(wiring.coupling(FIXTURE, "d1", "d2"))
