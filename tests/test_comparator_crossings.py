import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/comparator"))
import crossings  # noqa: E402
from crossings import StudyError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "comparator_crossings"
OP = crossings.FIGURES[crossings.OP]
GAIN = crossings.FIGURES[crossings.GAIN]


def text(name):
    return (CASES / name).read_text()


def holding():
    """Figures of a crossing that holds everywhere, 1 mV to 1 ns from no limit."""
    values = {"tail_excess_mv": 10.0, "pair_excess_mv": 90.0, "bias_na": 3.0, "tail_na": 66.0}
    for prefix in crossings.SIGNS:
        for tag in crossings.COMMON_MODES:
            values[f"{prefix}gain_{tag}"] = 20.0
            values[f"{prefix}decision_time_{tag}_ns"] = 1700.0
    return values


def kinds(values):
    return [kind for kind, _ in crossings.judge(values)]


# READING THE PRINTED LINES
def test_a_finished_op_run_gives_every_figure():
    values, notes = crossings.read_log(text("op_tt.txt"), OP, "op")
    assert values == pytest.approx({"tail_margin_mv": 182.26616774, "tail_excess_mv": 78.806467744,
                                    "pair_margin_mv": 224.194, "pair_excess_mv": 120.7344, "bias_na": 4.9836936206,
                                    "tail_na": 101.4451697})
    assert notes == []


def test_a_finished_gain_run_gives_every_figure():
    values, _ = crossings.read_log(text("gain_tt.txt"), GAIN, "gain")
    assert values == pytest.approx({"gain_031": 10.37915, "gain_045": 10.28166, "decision_time_031_ns": 906.01,
                                    "decision_time_045_ns": 945.75})


def test_a_decision_that_does_not_happen_is_none_and_noted():
    values, notes = crossings.read_log(text("gain_tt_0v6.txt"), GAIN, "gain")
    assert values["decision_time_031_ns"] is None and values["decision_time_045_ns"] is None
    assert values["gain_031"] > 0
    assert "decided_031" in notes[0]


def test_a_missing_trip_leaves_the_pair_margin_none_and_notes_the_fallback():
    values, notes = crossings.read_log(text("op_ss_cold_0v6.txt"), OP, "op")
    assert values["pair_excess_mv"] is None and values["tail_excess_mv"] == pytest.approx(-27.50136)
    assert any("transient fallback" in note for note in notes)


def test_a_run_that_did_not_finish_fails():
    cut = text("op_tt.txt").replace(crossings.FINISHED, "")
    with pytest.raises(StudyError, match="did not finish"):
        crossings.read_log(cut, OP, "op")


def test_an_empty_log_fails():
    with pytest.raises(StudyError, match="did not finish"):
        crossings.read_log("", OP, "op")


@pytest.mark.parametrize("field", ["9.87e+01x", "", "nan", "inf", "9.87e+01 9.8e+01"])
def test_a_garbled_figure_fails(field):
    lines = [f"tail_excess_mv = {field}" if line.startswith("tail_excess_mv") else line
             for line in text("op_tt.txt").splitlines()]
    with pytest.raises(StudyError, match="tail_excess_mv"):
        crossings.read_log("\n".join(lines), OP, "op")


def test_a_figure_missing_from_a_run_whose_measures_all_found_something_fails():
    lines = [line for line in text("op_tt.txt").splitlines() if not line.startswith("bias_na")]
    with pytest.raises(StudyError, match="bias_na"):
        crossings.read_log("\n".join(lines), OP, "op")


def test_a_figure_printed_twice_with_two_values_fails():
    doubled = text("gain_tt.txt").replace("gain_031 = 1.0379150000e+01", "gain_031 = 1.1379150000e+01")
    with pytest.raises(StudyError, match="gain_031 is printed as"):
        crossings.read_log(doubled, GAIN, "gain")


def test_a_measure_and_its_print_agree_within_their_digits():
    values, _ = crossings.read_log(text("gain_tt.txt"), GAIN, "gain")
    assert values["gain_031"] == pytest.approx(10.37915)


# READING A STUDY'S FOLDERS
def plant_runs(out, crossing, logs=None, netlists=None):
    """The folders that signoff sim leaves for one crossing, with the case logs in them."""
    logs = logs or {crossings.OP: "op_tt.txt", crossings.GAIN: "gain_tt.txt", crossings.NEGATIVE: "gain_tt.txt"}
    netlists = netlists or {}
    for bench, name in logs.items():
        folder = out / "runs" / crossings.supply_tag(crossing.vdd) / "spec" / bench
        folder = folder / f"{crossing.corner.name}_vdd_{crossing.vdd:g}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text(name))
        (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n" + netlists.get(bench, ".subckt a\n"))


def tt_crossing():
    return crossings.Crossing(crossings.read_corners()["tt"], 0.9)


def test_a_crossing_is_read_from_its_three_runs(tmp_path):
    plant_runs(tmp_path, tt_crossing())
    figures = crossings.read_crossing(tmp_path, tt_crossing())
    assert figures.values["negative_gain_031"] == figures.values["gain_031"] == pytest.approx(10.37915)
    assert crossings.judge(figures.values) == []
    assert crossings.netlist_digest(tmp_path, [tt_crossing()])


def test_a_crossing_without_its_run_fails(tmp_path):
    plant_runs(tmp_path, tt_crossing(), logs={crossings.OP: "op_tt.txt", crossings.GAIN: "gain_tt.txt"})
    with pytest.raises(StudyError, match="holds 0 runs"):
        crossings.read_crossing(tmp_path, tt_crossing())


def test_runs_on_two_comparators_fail(tmp_path):
    plant_runs(tmp_path, tt_crossing(), netlists={crossings.GAIN: ".subckt b\n"})
    with pytest.raises(StudyError, match="2 different comparators"):
        crossings.netlist_digest(tmp_path, [tt_crossing()])


# JUDGING
def test_a_crossing_that_holds_passes():
    assert crossings.judge(holding()) == []
    assert crossings.verdict([]) == "pass"


@pytest.mark.parametrize("name, kind", [("tail_excess_mv", "tail margin"), ("pair_excess_mv", "pair margin")])
def test_a_margin_just_below_zero_fails_and_just_above_passes(name, kind):
    values = holding()
    values[name] = -0.01
    assert kinds(values) == [kind]
    values[name] = 0.01
    assert kinds(values) == []


@pytest.mark.parametrize("name", ["tail_excess_mv", "pair_excess_mv", "bias_na", "tail_na"])
def test_a_figure_whose_measure_found_nothing_fails(name):
    values = holding()
    values[name] = None
    assert len(crossings.judge(values)) == 1


@pytest.mark.parametrize("name", ["bias_na", "tail_na"])
def test_a_current_of_zero_fails(name):
    values = holding()
    values[name] = 0.0
    assert len(crossings.judge(values)) == 1


@pytest.mark.parametrize("prefix", list(crossings.SIGNS))
@pytest.mark.parametrize("tag", crossings.COMMON_MODES)
def test_a_decision_past_the_release_fails_and_just_inside_passes(prefix, tag):
    values = holding()
    name = f"{prefix}decision_time_{tag}_ns"
    values[name] = crossings.RELEASE + 1
    assert kinds(values) == ["decision as reset rose"]
    values[name] = crossings.RELEASE - 1
    assert kinds(values) == []


def test_a_decision_past_ten_bit_cycles_fails():
    values = holding()
    values["negative_decision_time_045_ns"] = crossings.DECISION_LIMIT + 1
    assert kinds(values) == ["slow decision"]


@pytest.mark.parametrize("prefix", list(crossings.SIGNS))
def test_a_decision_that_does_not_happen_fails(prefix):
    values = holding()
    values[f"{prefix}decision_time_031_ns"] = None
    assert kinds(values) == ["no decision"]


@pytest.mark.parametrize("gain", [0.0, -0.01])
def test_drains_that_split_the_wrong_way_fail(gain):
    values = holding()
    values["negative_gain_031"] = gain
    assert kinds(values) == ["wrong sense"]
    values["negative_gain_031"] = 0.01
    assert kinds(values) == []


def test_a_decision_without_a_gain_fails():
    values = holding()
    values["gain_045"] = None
    assert kinds(values) == ["no gain"]


def test_a_missing_figure_fails():
    values = holding()
    del values["negative_gain_045"]
    with pytest.raises(StudyError, match="negative_gain_045"):
        crossings.judge(values)


def test_the_brief_verdict_names_each_kind_once():
    values = holding()
    for prefix in crossings.SIGNS:
        values[f"{prefix}decision_time_031_ns"] = None
    values["tail_excess_mv"] = -5.0
    reasons = crossings.judge(values)
    assert crossings.verdict(reasons, brief=True) == "fail: tail margin, no decision"
    assert crossings.verdict(reasons).count("no decision") == 2


# NEGATIVE BENCH
def test_the_negative_bench_flips_the_input_and_watches_outp():
    bench = (crossings.HERE / "comparator_gain.sp").read_text()
    negative = crossings.negative_bench(bench)
    assert ".param dv=-1m " in negative and "v(outn)" not in negative.split(".control")[1]
    assert negative.count("when v(outp)=0.45 fall=1") == 2
    assert negative.splitlines()[0].startswith(bench.splitlines()[0])


@pytest.mark.parametrize("old", [".param dv=1m ", "when v(outn)=0.45 fall=1"])
def test_a_gain_bench_that_the_copy_does_not_fit_fails(old):
    bench = (crossings.HERE / "comparator_gain.sp").read_text().replace(old, "")
    with pytest.raises(StudyError, match="negative copy"):
        crossings.negative_bench(bench)


def test_an_empty_gain_bench_fails():
    with pytest.raises(StudyError, match="empty"):
        crossings.negative_bench("")


# CONFIGURATION
def test_every_crossing_names_a_corner_of_the_configuration():
    chosen = crossings.crossings(crossings.read_corners())
    assert len(chosen) == sum(len(names) for names in crossings.SUPPLIES.values())
    assert {crossing.corner.name for crossing in chosen} >= {"tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold"}


def test_an_unknown_corner_fails():
    with pytest.raises(StudyError, match="nokit_corner"):
        crossings.crossings(crossings.read_corners(), {0.9: ("tt", "nokit_corner")})


@pytest.mark.parametrize("body, message", [("", "no \\[\\[corner\\]\\]"), ("[[corner]\n", "not TOML"),
                                           ('[[corner]]\nname = "tt"\n', "lacks"),
                                           ('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n' * 2, "twice")])
def test_a_broken_configuration_fails(tmp_path, body, message):
    path = tmp_path / "crossings.toml"
    path.write_text(body)
    with pytest.raises(StudyError, match=message):
        crossings.read_corners(path)


def test_a_configuration_without_a_file_fails(tmp_path):
    with pytest.raises(StudyError, match="can't read"):
        crossings.read_corners(tmp_path / "absent.toml")


# GENERATED TABLE AND DOCUMENT
def test_the_committed_table_and_document_agree_with_the_judge():
    run_name, records = crossings.read_table()
    assert len(records) == sum(len(names) for names in crossings.SUPPLIES.values())
    for record in records:
        reasons = crossings.judge(crossings.values_of(record))
        assert record["verdict"] == crossings.verdict(reasons)
    document = crossings.include_text(records, f"``{crossings.COMMAND}``, {run_name}")
    assert crossings.INCLUDE.read_text() == document


@pytest.mark.parametrize("edit, message", [
    (lambda lines: ["# written by hand"] + lines[1:], "does not start"),
    (lambda lines: lines[:1], "columns"),
    (lambda lines: lines[:2], "no rows"),
    (lambda lines: lines[:2] + [lines[2] + ",extra"], "fields"),
    (lambda lines: lines[:2] + [lines[2].replace(",0.9,", ",warm,", 1)], "not a number"),
    (lambda lines: lines[:2] + [lines[2].replace(",0.9,", ",nan,", 1)], "nan"),
])
def test_a_broken_table_fails(tmp_path, edit, message):
    lines = crossings.TABLE.read_text().splitlines()
    path = tmp_path / "crossings.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(StudyError, match=message):
        crossings.read_table(path)


def test_an_absent_table_fails(tmp_path):
    with pytest.raises(StudyError, match="can't read"):
        crossings.read_table(tmp_path / "absent.csv")
