import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches/standin"))
import make_standin  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "standin"


def log(name):
    return (CASES / name).read_text()


# NGSPICE LOGS
def test_good_log_parses():
    figures = measure.read_log(log("good.log"), "good.log")
    assert figures["accepted"] == 2500
    assert figures["rejected"] == 100
    assert figures["iterations"] == 8000
    assert figures["tran_s"] == 32.5
    assert figures["total_s"] == 40
    assert figures["last_msb"] == pytest.approx(1.050031e-3)
    assert figures["ms_per_point"] == pytest.approx(13.0)


def test_missing_rusage_line_fails():
    with pytest.raises(MeasureError, match="no_accepted.log: expected one 'Accepted timepoints = value', found 0"):
        measure.read_log(log("no_accepted.log"), "no_accepted.log")


def test_garbled_and_nan_numbers_fail():
    with pytest.raises(MeasureError, match="'Transient analysis time = 32,5' is not a number"):
        measure.read_log(log("garbled.log"))
    with pytest.raises(MeasureError, match="'last_msb = nan' is not finite"):
        measure.read_log(log("nan_measure.log"))


def test_repeated_line_fails():
    text = log("good.log") + "Accepted timepoints = 2500\n"
    with pytest.raises(MeasureError, match="found 2"):
        measure.read_log(text)


@pytest.mark.parametrize("line", [
    'doAnalyses: TRAN:  Timestep too small; time = 1.00246e-05, timestep = 1.25e-18: trouble with node "xdut.clkg"',
    " meas tran last_msb when v(xdut.botp9)=0.45 fall=last failed!",
    "Error: measure  first_decision  when(WHEN) : out of interval",
    "tran simulation(s) aborted",
    "Transient solution failed -",
])
def test_ngspice_error_line_fails(line):
    text = log("good.log").replace("No. of Data Rows : 2500\n", f"No. of Data Rows : 2500\n{line}\n")
    with pytest.raises(MeasureError, match="ngspice reported an error"):
        measure.read_log(text)


# DECK AND COVERAGE
def test_deck_times_are_read():
    assert measure.deck_times(log("deck.sp")) == pytest.approx((2e-3, 1e-6))
    assert measure.seconds("100n") == pytest.approx(1e-7)
    assert measure.seconds("2ms") == pytest.approx(2e-3)
    with pytest.raises(MeasureError, match="not a time"):
        measure.seconds("2x")
    with pytest.raises(MeasureError, match="one tran line, found 0"):
        measure.deck_times("title\n.end\n")


def test_coverage_just_past_its_limits():
    figures = measure.read_log(log("good.log"))
    measure.check_coverage(dict(figures, accepted=2000), 2e-3, 1e-6)
    with pytest.raises(MeasureError, match="1999 accepted timepoints, fewer than tstop / tmax = 2000"):
        measure.check_coverage(dict(figures, accepted=1999), 2e-3, 1e-6)

    measure.check_coverage(dict(figures, last_msb=1.0e-3), 2e-3, 1e-6)
    with pytest.raises(MeasureError, match="before the last period began at 1 ms"):
        measure.check_coverage(dict(figures, last_msb=0.9999e-3), 2e-3, 1e-6)


# FIGURES OVER RUNS
def test_slowest_is_found_in_both_orders():
    fast, slow = {"ms_per_point": 9.0}, {"ms_per_point": 17.0}
    assert measure.slowest({"tt": fast, "ss_cold": slow})[0] == "ss_cold"
    assert measure.slowest({"ss_cold": slow, "tt": fast})[0] == "ss_cold"
    with pytest.raises(MeasureError, match="no runs"):
        measure.slowest({})


def test_agreement_just_past_its_limit_in_both_orders():
    assert measure.agree(10.0, 14.9) == pytest.approx(1.49)
    assert measure.agree(14.9, 10.0) == pytest.approx(1.49)
    with pytest.raises(MeasureError, match="factor of 1.51"):
        measure.agree(10.0, 15.1)
    with pytest.raises(MeasureError, match="factor of 1.51"):
        measure.agree(15.1, 10.0)
    with pytest.raises(MeasureError, match="not both positive"):
        measure.agree(0.0, 10.0)


def test_marginal_needs_a_longer_run():
    short = {"accepted": 2000, "cpu_s": 30.0}
    assert measure.marginal(short, {"accepted": 3000, "cpu_s": 40.0}) == pytest.approx(10.0)
    with pytest.raises(MeasureError, match="adds 0 timepoints"):
        measure.marginal(short, {"accepted": 2000, "cpu_s": 40.0})


def test_makespan_on_two_cores():
    assert measure.makespan([3, 3, 3]) == 6
    assert measure.makespan([1, 1, 5]) == 5
    assert measure.makespan([5, 1, 1]) == 5
    assert measure.makespan([]) == 0


# TABLES
def test_tables_are_read_and_garbled_ones_refused(tmp_path):
    table = measure.read_table(CASES / "transient.csv", measure.TRANSIENT_COLUMNS)
    assert table["ss_cold_nt1u"]["tran_s"] == 20
    with pytest.raises(MeasureError, match="garbled.csv:5: tran_s '2O' is not a number"):
        measure.read_table(CASES / "garbled.csv", measure.TRANSIENT_COLUMNS)
    with pytest.raises(MeasureError, match="header"):
        measure.read_table(CASES / "extract.csv", measure.TRANSIENT_COLUMNS)

    twice = tmp_path / "twice.csv"
    twice.write_text((CASES / "extract.csv").read_text() + "mim_standin,2000,2,3\n")
    with pytest.raises(MeasureError, match="mim_standin appears twice"):
        measure.read_table(twice, measure.EXTRACT_COLUMNS)
    with pytest.raises(MeasureError, match="No such file"):
        measure.read_table(tmp_path / "none.csv", measure.EXTRACT_COLUMNS)


# PROJECTION
def case_tables():
    return (measure.read_table(CASES / "transient.csv", measure.TRANSIENT_COLUMNS),
            measure.read_table(CASES / "extract.csv", measure.EXTRACT_COLUMNS))


def test_projection_by_hand():
    result = measure.project(*case_tables())

    # 20 s of process CPU less 10 s of transient is the setup; 5, 10 and 4 s per simulated ms
    assert result["setup_s"] == pytest.approx(10.0)
    runs, cpu, longest = result["benches"]["dynamic"]
    assert (runs, cpu, longest) == (3, pytest.approx(175 + 340 + 142), pytest.approx(340))
    assert result["benches"]["linearity"][:2] == (90, pytest.approx(900))
    assert result["benches"]["power"][1] == pytest.approx(2 * (16 + 22 + 14.8))
    assert result["review_s"] == pytest.approx(670)


def test_projection_limit_just_past(tmp_path, monkeypatch, capsys):
    for name in ("transient.csv", "extract.csv"):
        shutil.copy(CASES / name, tmp_path)
    total = measure.project(*case_tables())["total_s"] / 60

    monkeypatch.setattr(measure, "LIMIT_MIN", total + 0.01)
    measure.projection(tmp_path)
    assert "total:" in capsys.readouterr().out
    monkeypatch.setattr(measure, "LIMIT_MIN", total - 0.01)
    with pytest.raises(MeasureError, match="over the"):
        measure.projection(tmp_path)


def test_setup_just_past_zero():
    transient, extract = case_tables()
    transient["tt_nt1u"]["cpu_s"] = 10.0
    with pytest.raises(MeasureError, match="not above transient CPU"):
        measure.project(transient, extract)
    transient["tt_nt1u"]["cpu_s"] = 10.01
    assert measure.project(transient, extract)["setup_s"] == pytest.approx(0.01)


def test_projection_refuses_missing_runs():
    transient, extract = case_tables()
    del transient["ff_hot_nt1u"]
    with pytest.raises(MeasureError, match="no ff_hot_nt1u run"):
        measure.project(transient, extract)
    transient, extract = case_tables()
    with pytest.raises(MeasureError, match="no mim_standin row"):
        measure.project(transient, {})


# STAND-IN SIZE
def test_standin_has_the_size_of_the_adc():
    netlist = make_standin.subcircuits() + make_standin.standin()
    assert make_standin.count(netlist) == {"mos": 451, "cap_cmim": 2000}


# CONVERSION RUNS
CONVERSION_MEASURES = measure.MEASURES + measure.PLATES


def test_conversion_log_parses_with_its_plates():
    figures = measure.read_log(log("conversion.log"), "conversion.log", CONVERSION_MEASURES)
    assert figures["accepted"] == 4000
    assert figures["tran_s"] == 72.5
    assert figures["end_top_p"] == pytest.approx(0.707532)
    assert figures["end_botn9"] == pytest.approx(-1.13319e-07)
    measure.check_settled(figures)


def test_conversion_log_without_a_plate_or_with_a_garbled_one_fails():
    with pytest.raises(MeasureError, match="expected one 'end_top_n = value', found 0"):
        measure.read_log(log("conversion_no_plate.log"), "conversion_no_plate.log", CONVERSION_MEASURES)
    garbled = log("conversion.log").replace("7.075320e-01", "7.075320e-O1")
    with pytest.raises(MeasureError, match="'end_top_p = 7.075320e-O1' is not a number"):
        measure.read_log(garbled, measures=CONVERSION_MEASURES)


def test_plates_are_read_between_the_last_bit_and_the_reset():
    figures = measure.read_log(log("conversion.log"), measures=CONVERSION_MEASURES)
    settled = make_standin.SETTLED * 1e-6
    assert settled == pytest.approx(52e-6)

    measure.check_settled(dict(figures, tenth_clock=settled - 1e-9))
    with pytest.raises(MeasureError, match="tenth latch clock at 52 us is not before"):
        measure.check_settled(dict(figures, tenth_clock=settled))

    measure.check_settled(dict(figures, last_msb=settled + 1e-9))
    with pytest.raises(MeasureError, match="reset at 52 us, not after"):
        measure.check_settled(dict(figures, last_msb=settled))


def conversion_table():
    return measure.read_table(CASES / "conversion.csv", measure.CONVERSION_COLUMNS)


def test_plate_differences_in_millivolts():
    table = conversion_table()
    differences = measure.plate_differences(table["conv_tt_dl40"], table["conv_tt_dl40_reltol1e-3"])
    assert differences["end_top_p"] == pytest.approx(0.1)
    assert differences["end_top_n"] == pytest.approx(-0.2)
    assert differences["end_botp9"] == pytest.approx(0.0)
    assert measure.largest(differences) == ("end_top_n", pytest.approx(-0.2))

    missing = dict(table["conv_tt_dl40"])
    del missing["end_top_n"]
    with pytest.raises(MeasureError, match="no end_top_n in both runs"):
        measure.plate_differences(missing, table["conv_tt_dl40_reltol1e-3"])


def test_largest_difference_in_both_orders():
    assert measure.largest({"end_top_p": 0.1, "end_top_n": -0.3}) == ("end_top_n", -0.3)
    assert measure.largest({"end_top_n": -0.3, "end_top_p": 0.1}) == ("end_top_n", -0.3)
    assert measure.largest({"end_top_p": 0.3, "end_top_n": -0.1}) == ("end_top_p", 0.3)
    with pytest.raises(MeasureError, match="no differences"):
        measure.largest({})


def test_short_form_by_hand():
    table = conversion_table()

    # 16 conversions a corner at 70, 45 and 65.01 s: eight of each on either core
    result = measure.short_form(table, 40)
    assert result["conversion_s"] == {"tt": 70, "ss_cold": 45, "ff_hot": pytest.approx(65.01)}
    assert result["runs"] == 48
    assert result["cpu_s"] == pytest.approx(16 * 180.01)
    assert result["wall_s"] == pytest.approx(1440.08)

    # 25, 18 and 27 s with four delay stages
    result = measure.short_form(table, 4)
    assert result["wall_s"] == pytest.approx(560)
    assert result["over_ceiling"] == []


def test_short_form_limits_just_past(monkeypatch):
    table = conversion_table()

    # tt sits at the 60 s ceiling and ff_hot 0.01 s above it
    assert measure.short_form(table, 40)["over_ceiling"] == ["ff_hot"]

    wall = measure.short_form(table, 40)["wall_s"] / 60
    monkeypatch.setattr(measure, "DYNAMIC_BUDGET_MIN", wall + 0.01)
    assert not measure.short_form(table, 40)["over_budget"]
    monkeypatch.setattr(measure, "DYNAMIC_BUDGET_MIN", wall - 0.01)
    assert measure.short_form(table, 40)["over_budget"]


def test_short_form_refuses_missing_runs_and_setup():
    table = conversion_table()
    del table["conv_ff_hot_dl4"]
    with pytest.raises(MeasureError, match="the conversion table has no conv_ff_hot_dl4 run"):
        measure.short_form(table, 4)

    table = conversion_table()
    table["conv_ss_cold_dl40"]["cpu_s"] = 40.0
    with pytest.raises(MeasureError, match="conv_ss_cold_dl40: process CPU 40.0 s is not above transient CPU"):
        measure.short_form(table, 40)
    table["conv_ss_cold_dl40"]["cpu_s"] = 40.01
    assert measure.short_form(table, 40)["conversion_s"]["ss_cold"] == pytest.approx(40.01)


def test_conversion_decks(tmp_path):
    devices = make_standin.write_conversion(tmp_path)
    assert devices == {40: {"mos": 451, "cap_cmim": 2000}, 4: {"mos": 379, "cap_cmim": 2000}}
    assert len(list(tmp_path.glob("tran_conv_*.sp"))) == 8

    loose = (tmp_path / "tran_conv_tt_dl4_reltol1e-3.sp").read_text()
    assert ".include standin_dl4.spice" in loose
    assert "reltol=1e-3 " in loose
    assert measure.deck_times(loose) == pytest.approx((56e-6, 1e-6))
    for plate in measure.PLATES:
        assert f"meas tran {plate} find" in loose

    # The transient decks keep their four saved nodes and no plate measures.
    make_standin.write_transient(tmp_path)
    transient = (tmp_path / "tran_tt_nt1u.sp").read_text()
    assert "save xdut.clkc xdut.botp9 outp outn\n" in transient
    assert "end_" not in transient and "reltol=1e-4 " in transient


# EXTRACTION
def test_extraction_of_an_array_is_timed_and_counted(tmp_path):
    measure.extraction(tmp_path, "signoff/primitives.toml", "cap_array_small", 49)
    table = measure.read_table(tmp_path / "extract.csv", measure.EXTRACT_COLUMNS)
    assert table["cap_array_small"]["units"] == 49 and table["cap_array_small"]["cpu_s"] > 0


@pytest.mark.parametrize("cell, units, message", [("cap_array_small", 48, "holds 49 cap_cmim, expected 48"),
                                                  ("cap_array_small", 50, "holds 49 cap_cmim, expected 50"),
                                                  ("nokit_cell", 49, "exited with")])
def test_extraction_with_another_count_or_no_cell_fails(tmp_path, cell, units, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.extraction(tmp_path, "signoff/primitives.toml", cell, units)
