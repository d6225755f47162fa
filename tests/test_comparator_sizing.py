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


# WHOLE RUN
def write_run(folder, figures=None, values=None):
    """A signoff run tree of the figures case, simulated on the current schematic."""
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
                    shutil.copy(SCHEMATIC, place / "cells.spice")
                    (place / "run.log").write_text(f"{lines[0][0]} = {value}\n")
                continue
            place = folder / "spec" / bench / corner
            place.mkdir(parents=True)
            shutil.copy(SCHEMATIC, place / "cells.spice")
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


def test_a_missing_bench_names_what_to_run(tmp_path, capsys):
    folder = write_run(tmp_path / "sar_adc")
    shutil.rmtree(folder / "spec" / "comparator_gain")
    assert sizing.main(["--signoff-dir", str(folder)]) == 2
    assert "signoff sim signoff/sar_adc.toml comparator_gain --schematic" in capsys.readouterr().err


def test_a_run_on_another_netlist_is_refused(tmp_path, capsys):
    folder = write_run(tmp_path / "sar_adc")
    cells = folder / "spec" / "comparator_op" / "ff_hot" / "cells.spice"
    cells.write_text(cells.read_text().replace("xc1 vdd x1 vdd vdd sg13_lv_pmos w=9u", "xc1 vdd x1 vdd vdd sg13_lv_pmos w=8u"))
    assert sizing.main(["--signoff-dir", str(folder)]) == 2
    assert "another comparator" in capsys.readouterr().err


def test_the_folder_of_signoff_sim_stands_in_for_a_bench_the_run_left_out(tmp_path, capsys):
    folder = write_run(tmp_path / "sar_adc")
    (folder / "spec" / "comparator_gain").rename(tmp_path / "gain")
    simulated = tmp_path / "sar_adc.sim.comparator_gain" / "spec"
    simulated.mkdir(parents=True)
    (tmp_path / "gain").rename(simulated / "comparator_gain")
    assert sizing.main(["--signoff-dir", str(folder)]) == 0


def test_a_failed_offset_sample_is_refused(tmp_path, capsys):
    folder = write_run(tmp_path / "sar_adc")
    (folder / "spec" / "comparator_offset" / "tt_sample_2" / "run.log").write_text("open_031 = 1\n")
    assert sizing.main(["--signoff-dir", str(folder)]) == 2
    assert "offset_031_mv" in capsys.readouterr().err


# CROSS-CHECKS ON THE LAST SIGN-OFF RUN
# These read build/signoff/sar_adc and the gain bench of make sizing, which make test runs before the unit tests.
def live_predictions():
    run = sizing.Run(ROOT / "build" / "signoff" / "sar_adc")
    figures = sizing.measured(run)
    tables = sizing.Tables(sizing.TABLES)
    return {corner: sizing.predict(tables, corner, figures[corner]) for corner in sizing.CORNERS}, figures


@pytest.mark.parametrize("corner", list(sizing.CORNERS))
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
