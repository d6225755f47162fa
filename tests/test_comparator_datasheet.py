import importlib.util
import os
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import comparator_datasheet as datasheet  # noqa: E402
from comparator_datasheet import DatasheetError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "comparator_datasheet"
WRITTEN = datetime(2026, 12, 24, 18, 5, 40, tzinfo=timezone.utc)

spec = importlib.util.spec_from_file_location("comparator_sizing", ROOT / "blocks" / "comparator" / "sizing.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)


def run_folder(tmp_path, old=None, new=None, report=None):
    """A copy of the case's run, its report written at WRITTEN, with one replacement in values.csv."""
    folder = tmp_path / "sar_adc"
    (folder / "spec").mkdir(parents=True)
    text = (CASES / "values.csv").read_text()
    if old is not None:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    (folder / "spec" / "values.csv").write_text(text)
    (folder / "report.json").write_text(report if report is not None else (CASES / "report.json").read_text())
    os.utime(folder / "report.json", (WRITTEN.timestamp(), WRITTEN.timestamp()))
    return folder


def built(tmp_path, old=None, new=None, report=None):
    folder = run_folder(tmp_path, old, new, report)
    corners, specs = datasheet.read_config(CASES / "config.toml")
    report, written = datasheet.read_report(folder / "report.json")
    return datasheet.datasheet(corners, specs, datasheet.read_values(folder / "spec" / "values.csv"), report, written,
                               folder / "spec" / "values.csv")


def cells(text, figure):
    """The cells after the figure's own in its line of the list-table."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"   * - {figure}"))
    found = []
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        found.append(line.removeprefix("     - "))
    return found


# GOOD CASE
def test_every_figure_is_written_at_every_corner(tmp_path):
    text = built(tmp_path)
    assert text.splitlines()[0] == (".. Written by benches/comparator_datasheet.py from the sign-off run of sar_adc "
                                    "whose report was written at 2026-12-24 18:05 UTC; do not edit.")
    assert cells(text, "Offset sigma, 30 samples") == [
        "comparator_offset_sigma_corners", "mV", "at most 5", "schematic", "1.163", "1.091", "1.667"]
    assert cells(text, "Offset, mean plus and minus three sigma, 30 samples")[3:] == [
        "schematic", "-3.325 to 3.653", "-3.176 to 3.371", "-4.761 to 5.244"]
    assert cells(text, "Noise, input-referred (pair and reset kT/C, latch not included)") == [
        "comparator_noise", "LSB rms", "at most 0.3", "schematic", "0.1302", "0.08912", "0.1892"]
    assert cells(text, "Offset difference sigma")[4:] == ["0.01948", "0.01483", "0.02217"]
    assert cells(text, "Tail margin beyond 4 kT/q")[2:] == ["at least 0", "schematic", "101.1", "27.21", "178.2"]
    assert cells(text, "Pair margin beyond 4 kT/q")[4:] == ["120.5", "142", "101.7"]
    assert cells(text, "Decision time") == [
        "comparator_decision_time_031, comparator_decision_time_045", "ns", "none", "schematic", "1940", "3735",
        "1150"]
    assert cells(text, "Energy per decision")[4:] == ["408.2", "214", "1413"]
    assert cells(text, "Bias branch current")[1:] == ["nA", "none", "schematic", "3.15", "1.846", "8.365"]
    assert cells(text, "Tail current in reset")[4:] == ["55.02", "34.69", "73"]
    assert cells(text, "Area") == ["comparator_area", "um2", "none", "none", "not drawn yet"]


def test_the_run_is_named_by_the_time_of_its_report(tmp_path):
    folder = run_folder(tmp_path)
    later = datetime(2027, 1, 2, 3, 4, tzinfo=timezone.utc).timestamp()
    os.utime(folder / "report.json", (later, later))
    out = tmp_path / "datasheet.inc"
    assert datasheet.main(["--config", str(CASES / "config.toml"), "--report", str(folder), "--out", str(out)]) == 0
    assert "report was written at 2027-01-02 03:04 UTC" in out.read_text().splitlines()[0]
    assert "Comparator figures from the sign-off run of 2027-01-02 03:04 UTC" in out.read_text()


# WORST OF TWO ROWS, IN EITHER ORDER
@pytest.mark.parametrize("old, new, figure, shown", [
    ("comparator_energy_031,ss_cold,213.9633", "comparator_energy_031,ss_cold,186.0", "Energy", "186.6"),
    ("comparator_energy_045,ss_cold,186.5902", "comparator_energy_045,ss_cold,250.0", "Energy", "250"),
    ("comparator_decision_time_031,tt,1840.5", "comparator_decision_time_031,tt,2000.5", "Decision", "2000"),
    ("comparator_decision_time_045,tt,1940.45", "comparator_decision_time_045,tt,1800.0", "Decision", "1840"),
])
def test_the_greater_of_the_two_common_modes_is_shown(tmp_path, old, new, figure, shown):
    corner = 1 if "ss_cold" in old else 0
    assert cells(built(tmp_path, old, new), figure)[4 + corner] == shown


def test_bounds_are_read_in_either_order(tmp_path):
    old = ('comparator_offset_bound_corners,"ff_hot, 3sigma of 30 samples",-4.761404340960867,mV,schematic\n'
           'comparator_offset_bound_corners,"ff_hot, 3sigma of 30 samples",5.243589032960868,mV,schematic\n')
    new = ('comparator_offset_bound_corners,"ff_hot, 3sigma of 30 samples",5.243589032960868,mV,schematic\n'
           'comparator_offset_bound_corners,"ff_hot, 3sigma of 30 samples",-4.761404340960867,mV,schematic\n')
    assert cells(built(tmp_path, old, new), "Offset, mean")[6] == "-4.761 to 5.244"


# AREA
def test_a_drawn_area_is_shown(tmp_path):
    text = built(tmp_path, "row,where,value,unit,netlist\n",
                 "row,where,value,unit,netlist\ncomparator_area,the bounding box of comparator,34853.7584,um2,layout\n")
    assert cells(text, "Area") == ["comparator_area", "um2", "none", "layout", "34854"]


def test_a_missing_area_fails_unless_the_report_says_there_is_no_layout(tmp_path):
    report = (CASES / "report.json").read_text().replace(
        '    "stretch row comparator_area, not measured: comparator has no layout yet",\n', "")
    with pytest.raises(DatasheetError, match="values.csv holds no row comparator_area"):
        built(tmp_path, report=report)


def test_an_area_given_twice_fails(tmp_path):
    line = "comparator_area,the bounding box of comparator,1234.5,um2,layout\n"
    with pytest.raises(DatasheetError, match="comparator_area 2 times"):
        built(tmp_path, "row,where,value,unit,netlist\n", "row,where,value,unit,netlist\n" + line + line)


# MISSING, GARBLED AND DUPLICATED INPUT
def test_a_missing_row_fails(tmp_path):
    text = (CASES / "values.csv").read_text()
    kept = "".join(line for line in text.splitlines(keepends=True) if not line.startswith("comparator_energy_045,"))
    with pytest.raises(DatasheetError, match=r"values\.csv holds no row comparator_energy_045$"):
        built(tmp_path, text, kept)


@pytest.mark.parametrize("old, message", [
    ("comparator_tail_current,ff_hot,73.0,nA,schematic\n", "holds no comparator_tail_current at ff_hot"),
    ('comparator_offset_sigma_corners,"ss_cold, sigma of 30 samples",1.0912057128553205,mV,schematic\n',
     "holds no comparator_offset_sigma_corners at ss_cold"),
    ('comparator_offset_bound_corners,"tt, 3sigma of 30 samples",3.6531413807387074,mV,schematic\n',
     "comparator_offset_bound_corners at tt once, not as a low and a high bound"),
])
def test_a_missing_corner_fails(tmp_path, old, message):
    with pytest.raises(DatasheetError, match=message):
        built(tmp_path, old, "")


@pytest.mark.parametrize("old, new, message", [
    ("pair,ss_cold,142.0491", "pair,ss_cold,142.0 mV", "values.csv line 13: '142.0 mV' is not a number"),
    ("pair,ss_cold,142.0491,mV,schematic", "pair,ss_cold,142.0491,mV", "values.csv line 13 has 4 fields"),
    ("pair,ss_cold,", "pair,ss_cold at 0.6 V,", "values.csv line 13: can't read the place"),
    ("pair,ss_cold,142.0491,mV", "pair,ss_cold,142.0491,V",
     "values.csv line 13 gives comparator_margin_pair in 'V', the configuration in 'mV'"),
    ("pair,ss_cold,142.0491", "pair,ss_cold,nan", "values.csv line 13: nan is not finite"),
    ("row,where,value,unit,netlist", "row,where,value", "header"),
])
def test_a_garbled_line_fails(tmp_path, old, new, message):
    with pytest.raises(DatasheetError, match=message):
        built(tmp_path, old, new)


@pytest.mark.parametrize("line, message", [
    ("comparator_energy_031,tt,407.0,fJ,schematic\n", "comparator_energy_031 at tt 2 times"),
    ("comparator_decision_time_045,ff_hot,1150.49,ns,schematic\n", "comparator_decision_time_045 at ff_hot 2 times"),
    ('comparator_offset_bound_corners,"ss_cold, 3sigma of 30 samples",3.0,mV,schematic\n',
     "comparator_offset_bound_corners at ss_cold 3 times"),
])
def test_a_duplicate_fails(tmp_path, line, message):
    with pytest.raises(DatasheetError, match=message):
        built(tmp_path, "row,where,value,unit,netlist\n", "row,where,value,unit,netlist\n" + line)


def test_rows_over_different_sample_counts_fail(tmp_path):
    with pytest.raises(DatasheetError, match="different numbers of samples"):
        built(tmp_path, '"ff_hot, sigma of 30 samples",1.667', '"ff_hot, sigma of 20 samples",1.667')


def test_a_row_missing_from_the_configuration_fails(tmp_path, capsys):
    folder = run_folder(tmp_path)
    config = tmp_path / "config.toml"
    text = (CASES / "config.toml").read_text()
    config.write_text(text.replace('name = "comparator_tail_current"', 'name = "comparator_tail"'))
    assert datasheet.main(["--config", str(config), "--report", str(folder), "--out", str(tmp_path / "out.inc")]) == 1
    assert not (tmp_path / "out.inc").exists()
    assert capsys.readouterr().err.endswith("config.toml and its include hold no row comparator_tail_current\n")


def test_rows_of_one_line_with_different_units_fail(tmp_path):
    folder = run_folder(tmp_path)
    config = tmp_path / "config.toml"
    text = (CASES / "config.toml").read_text()
    old = 'figure = "comparator_gain.energy_045_fj"\nunit = "fJ"'
    assert text.count(old) == 1
    config.write_text(text.replace(old, 'figure = "comparator_gain.energy_045_fj"\nunit = "pJ"'))
    corners, specs = datasheet.read_config(config)
    report, written = datasheet.read_report(folder / "report.json")
    with pytest.raises(DatasheetError, match="comparator_energy_031, comparator_energy_045 differ in unit"):
        datasheet.datasheet(corners, specs, datasheet.read_values(folder / "spec" / "values.csv"), report, written)


@pytest.mark.parametrize("remove, report, message", [
    ("spec/values.csv", None, r"can't read .*values\.csv"),
    ("report.json", None, r"can't read .*report\.json"),
    (None, "{", r"can't read .*report\.json"),
    (None, '{"name": "primitives", "checks": {"spec": {}}}', "not the report of a sign-off run of sar_adc"),
    (None, '{"name": "sar_adc", "checks": {}}', "holds no spec check"),
])
def test_missing_or_garbled_run_fails_and_writes_nothing(tmp_path, capsys, remove, report, message):
    folder = run_folder(tmp_path, report=report)
    if remove:
        (folder / remove).unlink()
    out = tmp_path / "out.inc"
    assert datasheet.main(["--config", str(CASES / "config.toml"), "--report", str(folder), "--out", str(out)]) == 1
    assert not out.exists()
    error = capsys.readouterr().err
    assert error.startswith("comparator datasheet: ")
    assert re.search(message, error), error


def test_an_empty_values_file_names_the_first_row(tmp_path):
    text = (CASES / "values.csv").read_text()
    with pytest.raises(DatasheetError, match="holds no row comparator_offset_sigma_corners"):
        built(tmp_path, text, "row,where,value,unit,netlist\n")


def test_the_committed_datasheet_holds_every_figure():
    text = (ROOT / "doc" / "comparator_datasheet.inc").read_text()
    assert text.startswith(".. Written by benches/comparator_datasheet.py from the sign-off run of sar_adc")
    for figure, _, _ in datasheet.FIGURES:
        assert f"   * - {figure}" in text, figure
    assert f"   * - {datasheet.AREA[0]}\n" in text


# THE PROJECT'S CONFIGURATION
def test_the_configuration_holds_every_row_of_the_datasheet():
    corners, specs = datasheet.read_config(datasheet.CONFIG)
    assert corners == ["tt", "ss_cold", "ff_hot"]
    for _, rows, _ in datasheet.FIGURES:
        for row in rows:
            assert specs[row].get("unit"), row
    area = specs[datasheet.AREA[1]]
    assert area["figure"] == "comparator.area_um2" and area.get("stretch") is True
    for row in ("comparator_decision_time_031", "comparator_decision_time_045", "comparator_energy_031",
                "comparator_energy_045", "comparator_bias_current", "comparator_tail_current"):
        assert specs[row].get("stretch") is True and specs[row].get("about"), row


# ENERGY PER DECISION AGAINST THE HAND ESTIMATE
# The hand estimate charges both drains to the latch trip and swings one latch node, one side's output chain and
# the reset inverter to vdd. The bench's figures are the lines that comparator_gain printed on the schematic.
AGREEMENT = 1.5


def hand_energy(corner):
    tables = sizing.Tables()
    trip = sizing.latch_trip(tables, corner)
    drains = 2 * sizing.node_capacitance(tables, corner, "x", trip / 2) * trip
    swung = sum(sizing.node_capacitance(tables, corner, node, sizing.VDD / 2) for node in ("o", "a", "b", "out", "rb"))
    return (drains + swung * sizing.VDD) * sizing.VDD


def bench_energy(corner):
    names = ["energy_031_fj", "energy_045_fj"]
    found = sizing.read_prints(CASES / f"gain_{corner}.txt", names)
    return [found[name] * 1e-15 for name in names]


@pytest.mark.parametrize("corner", [
    pytest.param("tt", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: the bench gives 341 and 303 fJ at 0.31 and 0.45 V, the hand estimate 132 fJ; after the "
        "decision the tail charges both drains on to vdd, and the output chain conducts while the latch node rises "
        "at the tail's rate"))),
    "ss_cold",
    pytest.param("ff_hot", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: the bench gives 822 and 790 fJ at 0.31 and 0.45 V, the hand estimate 98 fJ; about half of it "
        "is the output chain conducting while the latch node rises at the tail's rate"))),
])
def test_energy_per_decision_agrees_with_the_hand_estimate(corner):
    hand = hand_energy(corner)
    for bench in bench_energy(corner):
        assert 1 / AGREEMENT <= bench / hand <= AGREEMENT, (
            f"{corner}: bench {bench * 1e15:.0f} fJ, hand {hand * 1e15:.0f} fJ")


@pytest.mark.parametrize("ratio, agrees", [(0.5, False), (0.67, True), (1.49, True), (2.0, False)])
def test_the_agreement_catches_a_factor_of_two(ratio, agrees):
    assert (1 / AGREEMENT <= ratio <= AGREEMENT) is agrees
