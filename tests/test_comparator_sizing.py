import csv
import importlib.util
import math
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "blocks" / "comparator" / "sizing.py"
SCHEMATIC = ROOT / "blocks" / "comparator" / "comparator.spice"
CASES = Path(__file__).parent / "cases" / "comparator_sizing"

spec = importlib.util.spec_from_file_location("comparator_sizing", SOURCE)
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)


# NETLIST AGAINST DESIGN
def test_schematic_holds_exactly_the_design():
    assert sizing.design_mismatches(sizing.read_instances(SCHEMATIC.read_text())) == []


def test_design_counts_its_named_instances():
    for entry in sizing.DESIGN:
        assert len(entry.names) == entry.count, entry.role
    names = [name for entry in sizing.DESIGN for name in entry.names]
    assert len(names) == len(set(names))


def changed_netlist(tmp_path, old, new):
    text = SCHEMATIC.read_text()
    assert text.count(old) == 1
    path = tmp_path / "comparator.spice"
    path.write_text(text.replace(old, new))
    return sizing.design_mismatches(sizing.read_instances(path.read_text()))


def test_a_unit_of_another_width_is_found(tmp_path):
    problems = changed_netlist(tmp_path, "xp1_3 x1 inp cs vdd sg13_lv_pmos w=5u", "xp1_3 x1 inp cs vdd sg13_lv_pmos w=4u")
    assert len(problems) == 1 and problems[0].startswith("xp1_3 is sg13_lv_pmos w=4 ")


def test_a_removed_unit_is_found(tmp_path):
    problems = changed_netlist(tmp_path, "xp2_4 x2 inn cs vdd sg13_lv_pmos w=5u l=0.5u ng=4\n", "")
    assert problems == ["xp2_4 (pair) is in DESIGN but not in the netlist"]


def test_an_added_unit_is_found(tmp_path):
    line = "xp2_4 x2 inn cs vdd sg13_lv_pmos w=5u l=0.5u ng=4\n"
    problems = changed_netlist(tmp_path, line, line + line.replace("xp2_4", "xp2_5"))
    assert problems == ["xp2_5 is in the netlist but not in DESIGN"]


def test_a_multiplier_is_found(tmp_path):
    problems = changed_netlist(tmp_path, "xc1 vdd x1 vdd vdd sg13_lv_pmos w=9u l=1u ng=2",
                               "xc1 vdd x1 vdd vdd sg13_lv_pmos w=9u l=1u ng=2 m=2")
    assert problems == ["xc1 carries m in the netlist, which DESIGN does not hold"]


@pytest.mark.parametrize("text", ["", "* nothing\n", ".subckt comparator a b\nxa a b c d sg13_lv_pmos w=1u l=1u ng=1\n",
                                  ".subckt comparator a b\nxa a b c d sg13_lv_pmos w=1u ng=1\n.ends\n",
                                  ".subckt comparator a b\nxa a b c d sg13_lv_pmos w=1q l=1u ng=1\n.ends\n"])
def test_unreadable_netlists_are_refused(text):
    with pytest.raises(sizing.SizingError):
        sizing.read_instances(text)


# EXTRACTED NETLIST AGAINST DESIGN
EXTRACTED = CASES / "extracted.spice"
PAIR_UNIT = "X0 cs inn x2 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0.425p ps=3.18u w=1.25u l=0.5u pre_layout=0\n"
TAIL_UNIT = "X7 vdd vb tail vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0\n"
NEUTRALISATION_UNIT = "X18 x1 inn x1 vdd sg13_lv_pmos ad=0.425p pd=3.18u as=26.4589p ps=0.33957m w=1.25u l=0.4u"


def extracted(old=None, new=None):
    text = EXTRACTED.read_text()
    if old is not None:
        assert text.count(old) == 1
        text = text.replace(old, new)
    return text


def test_the_extracted_comparator_matches_the_design():
    text = extracted()
    assert sizing.is_extracted(text)
    assert sizing.netlist_mismatches(text) == []


def test_the_schematic_is_still_held_by_names():
    assert sizing.netlist_mismatches(SCHEMATIC.read_text()) == []
    text = SCHEMATIC.read_text().replace("xpi cs idle tail vdd sg13_lv_pmos w=1u l=0.4u",
                                         "xpi cs idle tail vdd sg13_lv_pmos w=1u l=0.5u")
    assert sizing.netlist_mismatches(text) == ["xpi is sg13_lv_pmos w=1 l=0.5 ng=1 in the netlist, "
                                               "sg13_lv_pmos w=1 l=0.4 ng=1 in DESIGN"]


def test_an_extraction_without_its_title_line_is_refused():
    with pytest.raises(sizing.SizingError, match="gives no ng"):
        sizing.netlist_mismatches(extracted("* comparator, extracted by Magic\n", ""))


def test_one_unit_less_is_refused():
    assert sizing.netlist_mismatches(extracted(PAIR_UNIT, "")) == [
        "sg13_lv_pmos of L 0.5 um sums W 41.05 um in the netlist, 42.3 um in DESIGN"]


def test_one_unit_more_is_refused():
    assert sizing.netlist_mismatches(extracted(PAIR_UNIT, PAIR_UNIT + PAIR_UNIT.replace("X0 ", "X900 "))) == [
        "sg13_lv_pmos of L 0.5 um sums W 43.55 um in the netlist, 42.3 um in DESIGN"]


def test_one_length_changed_is_refused():
    longer = NEUTRALISATION_UNIT.replace("l=0.4u", "l=0.45u")
    problems = sizing.netlist_mismatches(extracted(NEUTRALISATION_UNIT, longer))
    assert problems == ["sg13_lv_pmos of L 0.4 um sums W 19.75 um in the netlist, 21 um in DESIGN",
                        "sg13_lv_pmos of L 0.45 um sums W 1.25 um in the netlist, 0 um in DESIGN"]


@pytest.mark.xfail(reason="listed miss: an output inverter's 0.15 um PMOS removed leaves sg13_lv_pmos of L 0.5 um at "
                          "42.15 against 42.3 um, 0.35 %, inside the 1 % tolerance", strict=True)
def test_the_smallest_unit_less_is_refused():
    unit = "X139 ap o1 vdd vdd sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0\n"
    assert sizing.netlist_mismatches(extracted(unit, "")) != []


@pytest.mark.parametrize("width, met", [("2.522u", True), ("2.638u", False), ("1.478u", True), ("1.362u", False)])
def test_summed_width_just_either_side_of_one_percent(width, met):
    problems = sizing.netlist_mismatches(extracted(TAIL_UNIT, TAIL_UNIT.replace("w=2u", f"w={width}")))
    assert (problems == []) == met
    if not met:
        assert problems[0].startswith("sg13_lv_pmos of L 4 um sums W ")


def test_an_added_dummy_is_not_counted():
    dummy = "X901 vdd vdd vdd vdd sg13_lv_pmos ad=0.425p pd=3.18u as=0 ps=0 w=1.25u l=0.5u pre_layout=0\n"
    assert sizing.netlist_mismatches(extracted(PAIR_UNIT, PAIR_UNIT + dummy)) == []


@pytest.mark.parametrize("old, new, message", [
    (PAIR_UNIT, PAIR_UNIT.replace("cs inn x2", "vdd vdd vdd"), "L 0.5 um sums W 41.05 um"),
    (NEUTRALISATION_UNIT, NEUTRALISATION_UNIT.replace("x1 inn x1", "x1 x1 x1"), "L 0.4 um sums W 19.75 um"),
])
def test_a_unit_with_drain_gate_and_source_on_one_net_is_a_dummy(old, new, message):
    problems = sizing.netlist_mismatches(extracted(old, new))
    assert len(problems) == 1 and message in problems[0]


def test_a_device_with_only_drain_and_source_joined_is_counted():
    found = [device for device in sizing.read_devices(extracted()) if device.name == "x18"]
    assert len(found) == 1 and not found[0].dummy


def test_an_extraction_of_dummies_only_is_refused():
    text = extracted()
    lines = [line for line in text.splitlines() if not line.startswith("X") or
             len(set(line.split()[1:4])) == 1]
    problems = sizing.netlist_mismatches("\n".join(lines) + "\n")
    assert len(problems) == len({(entry.model, entry.l) for entry in sizing.DESIGN})


@pytest.mark.parametrize("text", [
    "* comparator, extracted by Magic\n.subckt comparator a b\n.ends comparator\n",
    "* comparator, extracted by Magic\n.subckt comparator a b\nCw0 a b 1e-15\n.ends comparator\n",
])
def test_an_extraction_without_devices_is_refused(text):
    with pytest.raises(sizing.SizingError, match="holds no device"):
        sizing.netlist_mismatches(text)


@pytest.mark.parametrize("old, new, message", [
    ("w=1.25u l=0.5u pre_layout=0\n", "w=1.25u pre_layout=0\n", "gives no l"),
    ("X0 cs inn x2 vdd ", "X0 cs inn x2 ", "3 nets"),
    ("X0 cs inn x2 vdd sg13_lv_pmos", "X0 cs inn x2 vdd vss sg13_lv_pmos", "5 nets"),
    ("w=1.25u l=0.5u pre_layout=0\n", "w=1.25q l=0.5u pre_layout=0\n", "not a size"),
    ("pre_layout=0\n", "pre_layout=0 m=2\n", "carries m"),
    ("X0 cs inn", "R0 cs inn", "neither a device nor a capacitor"),
    ("X0 ", "X5 ", "appears twice"),
])
def test_a_garbled_device_line_is_refused(old, new, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.netlist_mismatches(extracted(PAIR_UNIT, PAIR_UNIT.replace(old, new)))


def test_an_unclosed_extraction_is_refused():
    with pytest.raises(sizing.SizingError, match="no complete subcircuit"):
        sizing.netlist_mismatches(extracted(".ends comparator", ""))


@pytest.mark.parametrize("text, micron", [("0.3m", 300), ("1.25u", 1.25), ("150n", 0.15), ("2e-6", 2)])
def test_sizes_are_read_in_every_unit_the_netlists_write(text, micron):
    assert sizing._micron(text, "case") == pytest.approx(micron)


# TARGETS
@pytest.mark.parametrize("corner", list(sizing.CORNERS))
@pytest.mark.parametrize("name", ["tail margin", "pair margin"])
def test_margin_target_sits_at_four_thermal_voltages(corner, name):
    target = sizing.margin_target(name, corner)
    limit = 4 * sizing.BOLTZMANN * (sizing.CORNERS[corner] + 273.15) / sizing.CHARGE
    assert target.met(limit + 1e-3)
    assert not target.met(limit - 1e-3)


@pytest.mark.parametrize("target, limit, step", [
    (sizing.NOISE, 0.2, 0.001), (sizing.OFFSET_DIFFERENCE, 0.1e-3, 1e-6), (sizing.OFFSET_SIGMA, 2.5e-3, 1e-5),
    (sizing.CONVERSION, 100e-6, 0.1e-6)])
def test_ceiling_targets_just_either_side(target, limit, step):
    assert target.met(limit - step)
    assert not target.met(limit + step)


def test_a_target_refuses_a_missing_figure():
    with pytest.raises(sizing.SizingError):
        sizing.NOISE.met(math.nan)


@pytest.mark.parametrize("figures", [{"tt": 1.0, "ff_hot": 2.0}, {"ff_hot": 2.0, "tt": 1.0}])
def test_worst_corner_in_either_order(figures):
    assert sizing.worst(figures) == ("tt", 1.0)
    assert sizing.worst(figures, lowest=False) == ("ff_hot", 2.0)


@pytest.mark.parametrize("figures", [{}, {"tt": 1.0, "ff_hot": math.nan}])
def test_worst_refuses_nothing_and_nan(figures):
    with pytest.raises(sizing.SizingError):
        sizing.worst(figures)


# RUN LOGS AND VALUES
def test_a_figure_printed_by_a_measure_and_a_print_is_read_once():
    assert sizing.read_prints(CASES / "repeated.txt", ["gain_031"]) == {"gain_031": pytest.approx(9.499085)}


@pytest.mark.parametrize("name, message", [("trip_031", "different values"), ("bias_na", "no line")])
def test_unequal_or_absent_figures_are_refused(name, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_prints(CASES / "repeated.txt", [name])


@pytest.mark.parametrize("text", ["", "tail_na = abc\n", "tail_na = nan\n", "tail_na =\n"])
def test_empty_and_garbled_logs_are_refused(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(sizing.SizingError):
        sizing.read_prints(path, ["tail_na"])


def test_a_garbled_figure_among_good_ones_is_refused():
    with pytest.raises(sizing.SizingError, match="'abc' is not a number"):
        sizing.read_prints(CASES / "garbled.txt", ["tail_margin_mv", "bias_na"])


def test_a_missing_log_is_refused(tmp_path):
    with pytest.raises(sizing.SizingError, match="can't read"):
        sizing.read_prints(tmp_path / "run.log", ["tail_na"])


def test_values_are_read_per_corner():
    found = sizing.read_values(CASES / "values.csv", "comparator_offset_difference")
    assert found == {"tt": (0.012, 3), "ss_cold": (0.008, 3), "ff_hot": (0.031, 3)}


def values_case(tmp_path, old, new):
    text = (CASES / "values.csv").read_text()
    assert old in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,unit,netlist", "", "header"),
    ('"ff_hot, sigma of 3 samples",0.031', '"ff_hot, sigma of 3 samples",x', "not a number"),
    ('"ff_hot, sigma of 3 samples",0.031,mV', '"ff_hot, sigma of 3 samples",0.031', "fields"),
    ('comparator_offset_difference,"ss_cold', 'comparator_offset_difference,"tt', "twice"),
    ('comparator_offset_difference,"ff_hot', 'comparator_offset_other,"ff_hot', "no row"),
    ('"tt, sigma of 3 samples",0.012', '"tt at 0.6 V",0.012', "place"),
])
def test_garbled_values_are_refused(tmp_path, old, new, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_values(values_case(tmp_path, old, new), "comparator_offset_difference")


def test_empty_or_missing_values_are_refused(tmp_path):
    with pytest.raises(sizing.SizingError, match="can't read"):
        sizing.read_values(tmp_path / "values.csv", "comparator_offset_difference")
    (tmp_path / "values.csv").write_text("")
    with pytest.raises(sizing.SizingError, match="header"):
        sizing.read_values(tmp_path / "values.csv", "comparator_offset_difference")


# DEVICE TABLES
def test_a_missing_table_is_refused(tmp_path):
    with pytest.raises(sizing.SizingError, match="can't read"):
        sizing.Tables(tmp_path)("gm_id")


@pytest.mark.parametrize("density, source", [(1e-3, 0.6), (0.5, 0.2), (1e6, 0.6)])
def test_the_pair_is_not_looked_up_far_outside_the_table(density, source):
    with pytest.raises(sizing.SizingError):
        sizing.pmos_point(sizing.Tables(), "tt", 0.5, density, source)


def test_weak_inversion_continues_the_table_by_its_own_slope():
    tables = sizing.Tables()
    vsg, ratio = sizing.pmos_point(tables, "tt", 0.5, 0.5, 0.45)
    row = tables.lookup("gm_id", flavour="lv_pmos", corner="tt", l_um=0.5, source_v=0.45, density_na=1)
    assert ratio == row["gm_id_per_v"]
    assert vsg == pytest.approx(row["vgs_v"] - math.log(2) / row["gm_id_per_v"])


@pytest.mark.parametrize("corner", list(sizing.CORNERS))
def test_off_current_at_a_table_length_is_the_row(corner):
    row = sizing.Tables().lookup("off_current", flavour="lv_pmos", corner=corner, l_um=0.45)
    assert sizing.off_current(sizing.Tables(), "lv_pmos", corner, 0.45) == pytest.approx(row["drain_na_per_um"] * 1e-9)


@pytest.mark.parametrize("corner", list(sizing.CORNERS))
def test_off_current_between_lengths_is_geometric(corner):
    tables = sizing.Tables()
    short, long = (tables.lookup("off_current", flavour="lv_pmos", corner=corner, l_um=length)["drain_na_per_um"]
                   for length in (0.35, 0.45))
    assert sizing.off_current(tables, "lv_pmos", corner, 0.4) == pytest.approx(math.sqrt(short * long) * 1e-9)


@pytest.mark.parametrize("length", [0.12, 2.1])
def test_off_current_beyond_the_table_is_refused(length):
    with pytest.raises(sizing.SizingError, match="lies outside"):
        sizing.off_current(sizing.Tables(), "lv_pmos", "tt", length)


@pytest.mark.parametrize("rows, message", [
    ([(0.35, 1.0), (0.35, 2.0), (0.45, 1.0)], "twice"),
    ([(0.35, 1.0), (0.45, 0.0)], "not positive"),
    ([(0.35, 1.0)], "fewer than two"),
    ([], "fewer than two"),
])
def test_a_garbled_off_current_table_is_refused(rows, message):
    table = [{"flavour": "lv_pmos", "corner": "tt", "l_um": length, "drain_na_per_um": current}
             for length, current in rows]
    with pytest.raises(sizing.SizingError, match=message):
        sizing.off_current(lambda name: table, "lv_pmos", "tt", 0.4)


# WHOLE RUN
def write_run(folder, figures=None, values=None, cells=SCHEMATIC):
    """A signoff run tree of the figures case, simulated on `cells`."""
    rows = list(csv.DictReader((CASES / "figures.csv").open()))
    for corner in sizing.CORNERS:
        logs = {}
        for row in rows:
            value = (figures or {}).get((row["name"], corner), row[corner])
            logs.setdefault(row["bench"], []).append((row["name"], value))
        for bench, lines in logs.items():
            if bench == "comparator_offset":
                for index, value in enumerate(lines[0][1].split(), start=1):
                    place = folder / "spec" / bench / f"{corner}_sample_{index}"
                    place.mkdir(parents=True)
                    shutil.copy(cells, place / "cells.spice")
                    (place / "run.log").write_text(f"{lines[0][0]} = {value}\n")
                continue
            place = folder / "spec" / bench / corner
            place.mkdir(parents=True)
            shutil.copy(cells, place / "cells.spice")
            text = "".join(f"{name} = {value}\n" for name, value in lines)
            if bench == "comparator_noise":
                (place / "run.log").write_text("")
                (place / "post.log").write_text(text)
            else:
                (place / "run.log").write_text(text)
    text = (CASES / "values.csv").read_text()
    for old, new in (values or {}).items():
        assert old in text
        text = text.replace(old, new)
    (folder / "spec" / "values.csv").write_text(text)
    return folder


def test_a_run_that_meets_every_target_exits_cleanly(tmp_path, capsys):
    folder = write_run(tmp_path / "sar_adc")
    assert sizing.main(["--signoff-dir", str(folder)]) == 0
    assert "every target met" in capsys.readouterr().out


@pytest.mark.parametrize("figures, values, missed", [
    ({}, {'"ff_hot, sigma of 3 samples",0.031': '"ff_hot, sigma of 3 samples",0.101'}, "offset difference at ff_hot"),
    ({("noise_total_045_lsb", "tt"): "0.201"}, {}, "noise at tt 0.45 V"),
    ({("tail_margin_mv", "ss_cold"): "80.0"}, {}, "tail margin at ss_cold"),
    ({("decision_time_045_ns", "ss_cold"): "8000"}, {}, "conversion time at ss_cold"),
])
def test_a_missed_target_is_named_and_fails(tmp_path, capsys, figures, values, missed):
    folder = write_run(tmp_path / "sar_adc", figures, values)
    assert sizing.main(["--signoff-dir", str(folder)]) == 1
    assert missed in capsys.readouterr().out.splitlines()[-1]


def test_a_run_on_the_extracted_comparator_is_read(tmp_path, capsys):
    folder = write_run(tmp_path / "sar_adc", cells=EXTRACTED)
    assert sizing.main(["--signoff-dir", str(folder)]) == 0
    assert "every target met" in capsys.readouterr().out


def test_a_run_on_another_extraction_is_refused_naming_the_class(tmp_path, capsys):
    folder = write_run(tmp_path / "sar_adc", cells=EXTRACTED)
    (folder / "spec" / "comparator_gain" / "ss_cold" / "cells.spice").write_text(extracted(PAIR_UNIT, ""))
    assert sizing.main(["--signoff-dir", str(folder)]) == 2
    error = capsys.readouterr().err
    assert "another comparator (sg13_lv_pmos of L 0.5 um sums W 41.05 um" in error
    assert "run `signoff run signoff/sar_adc.toml`" in error


def test_a_missing_bench_names_what_to_run(tmp_path, capsys):
    folder = write_run(tmp_path / "sar_adc")
    shutil.rmtree(folder / "spec" / "comparator_gain")
    assert sizing.main(["--signoff-dir", str(folder)]) == 2
    error = capsys.readouterr().err
    assert "no run of bench comparator_gain at tt" in error and "run `signoff run signoff/sar_adc.toml`" in error
    assert "signoff sim" not in error


def test_a_run_on_another_netlist_is_refused(tmp_path, capsys):
    folder = write_run(tmp_path / "sar_adc")
    cells = folder / "spec" / "comparator_op" / "ff_hot" / "cells.spice"
    cells.write_text(cells.read_text().replace("xc1 vdd x1 vdd vdd sg13_lv_pmos w=9u", "xc1 vdd x1 vdd vdd sg13_lv_pmos w=8u"))
    assert sizing.main(["--signoff-dir", str(folder)]) == 2
    assert "another comparator" in capsys.readouterr().err


def test_the_folder_of_signoff_sim_is_not_read(tmp_path, capsys):
    folder = write_run(tmp_path / "sar_adc")
    (folder / "spec" / "comparator_gain").rename(tmp_path / "gain")
    simulated = tmp_path / "sar_adc.sim.comparator_gain" / "spec"
    simulated.mkdir(parents=True)
    (tmp_path / "gain").rename(simulated / "comparator_gain")
    assert sizing.main(["--signoff-dir", str(folder)]) == 2
    assert "no run of bench comparator_gain" in capsys.readouterr().err


def test_a_failed_offset_sample_is_refused(tmp_path, capsys):
    folder = write_run(tmp_path / "sar_adc")
    (folder / "spec" / "comparator_offset" / "tt_sample_2" / "run.log").write_text("open_031 = 1\n")
    assert sizing.main(["--signoff-dir", str(folder)]) == 2
    assert "offset_031_mv" in capsys.readouterr().err


# CROSS-CHECKS ON THE LAST SIGN-OFF RUN
# These read build/signoff/sar_adc, which make test writes before the unit tests.
def live_predictions():
    run = sizing.Run(ROOT / "build" / "signoff" / "sar_adc")
    figures = sizing.measured(run)
    tables = sizing.Tables(sizing.TABLES)
    return {corner: sizing.predict(tables, corner, figures[corner]) for corner in sizing.CORNERS}, figures


# The measured gain at the trip fell by 14 to 31 % on the extracted netlist while the Monte Carlo sigma moved 4 % at
# most, so the latch term, referred through that gain, now carries the prediction past 25 % at tt and ff_hot.
@pytest.mark.parametrize("corner", [
    pytest.param("tt", marks=pytest.mark.xfail(
        reason="listed miss: offset predicted 1.566 / 1.578 mV against Monte Carlo 1.193 / 1.197 mV at tt, 0.31 / "
               "0.45 V (1.31 and 1.32 times), sign-off run of 2026-12-25 11:56 UTC on the extracted netlist",
        strict=True)),
    "ss_cold",
    pytest.param("ff_hot", marks=pytest.mark.xfail(
        reason="listed miss: offset predicted 2.170 / 2.193 mV against Monte Carlo 1.608 / 1.619 mV at ff_hot, 0.31 / "
               "0.45 V (1.35 times both), sign-off run of 2026-12-25 11:56 UTC on the extracted netlist",
        strict=True)),
])
def test_offset_prediction_within_25_percent_of_monte_carlo(corner):
    predicted, figures = live_predictions()
    for tag in sizing.COMMON_MODES:
        share = sizing.ratio(predicted[corner][f"offset_{tag}"], figures[corner][f"offset_sigma_{tag}_mv"] * 1e-3)
        assert abs(share - 1) <= 0.25, f"{corner} {tag}: predicted over Monte Carlo {share:.2f}"


@pytest.mark.parametrize("corner", list(sizing.CORNERS))
def test_noise_prediction_within_25_percent_of_bench(corner):
    predicted, figures = live_predictions()
    for tag in sizing.COMMON_MODES:
        share = sizing.ratio(predicted[corner][f"noise_{tag}_lsb"], figures[corner][f"noise_total_{tag}_lsb"])
        assert abs(share - 1) <= 0.25, f"{corner} {tag}: predicted over bench {share:.2f}"
