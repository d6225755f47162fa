import math
import re
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

from mouldkit import build, mirrors

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import mismatch  # noqa: E402
from mismatch import MismatchError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "mismatch"
ROOT = mismatch.ROOT
CONFIG = ROOT / "signoff/primitives.toml"
DECK = ROOT / "benches/pair_offset.sp"
SIGNOFF_VALUES = ROOT / "build/signoff/primitives/spec/values.csv"
MONTE_CARLO_SAMPLES = 200
BOLTZMANN_OVER_Q = 8.617333e-5  # V/K


# Each 200-sample comparison takes about half a minute on two cores, so make unit keeps tt and make mc runs the other corners.
def monte_carlo_corners():
    for name, *_ in mismatch.corners():
        yield pytest.param(name, marks=[] if name == "tt" else [pytest.mark.mc], id=name)


# KIT PARAMETERS
def test_kit_parameters_are_read_from_the_kit():
    assert mismatch.kit_mismatch("lv_nmos").delvto_mm == 0.0039
    assert mismatch.kit_mismatch("lv_pmos").delvto_mm == 0.0022
    assert mismatch.kit_mismatch("lv_pmos").factuo_mm == 0.0033


def test_case_folder_is_read():
    found = mismatch.kit_mismatch("lv_nmos", CASES)
    assert (found.delvto_mm, found.factuo_mm, found.dw_mm, found.dl_mm) == (0.004, 0.005, 4e-9, 2e-9)


def edited_case(tmp_path, filename, old, new):
    for path in CASES.glob("*.lib"):
        shutil.copy(path, tmp_path)
    target = tmp_path / filename
    text = target.read_text()
    assert old in text
    target.write_text(text.replace(old, new))
    return tmp_path


@pytest.mark.parametrize("filename, old, new, message", [
    ("sg13g2_moslv_mismatch.lib", ".param sg13g2_lv_nmos_dl_mm      = 2e-9\n", "", "dl_mm 0 times"),
    ("sg13g2_moslv_mismatch.lib", "= 0.0040", "= 0.0040x", "not a number"),
    ("sg13g2_moslv_mismatch.lib", "= 0.0050", "= -0.0050", "not positive"),
    ("sg13g2_moslv_mismatch.lib", "= 4e-9", "= 4e-9\n.param sg13g2_lv_nmos_dw_mm = 5e-9", "dw_mm 2 times"),
    ("sg13g2_moslv_mod_mismatch.lib", "/sqrt(m*l*w*1e12)", "/(m*l*w*1e12)", "draws delvto"),
    ("sg13g2_moslv_mod_mismatch.lib", "sg13_lv_nmos d g s b\n", "sg13_lv_other d g s b\n", "no subcircuit"),
])
def test_changed_kit_files_are_refused(tmp_path, filename, old, new, message):
    with pytest.raises(MismatchError, match=message):
        mismatch.kit_mismatch("lv_nmos", edited_case(tmp_path, filename, old, new))


def test_unknown_device_and_missing_files_are_refused(tmp_path):
    with pytest.raises(MismatchError, match="unknown device"):
        mismatch.kit_mismatch("nokit_nmos")
    with pytest.raises(MismatchError, match="can't read"):
        mismatch.kit_mismatch("lv_nmos", tmp_path)


# HAND SIGMA
def test_unit_sigmas_follow_area():
    kit = mismatch.kit_mismatch("lv_nmos", CASES)
    assert kit.sigma_vt(1, 1) == pytest.approx(4e-3)
    assert kit.sigma_vt(2, 2) == pytest.approx(2e-3)
    assert kit.sigma_beta(1, 1) == pytest.approx(math.sqrt(25e-6 + 16e-6 + 4e-6))


def test_pair_sigma_by_hand():
    kit = mismatch.kit_mismatch("lv_nmos", CASES)
    # one unit a side: sqrt(2) * hypot(4 mV, 30 mV * 6.708e-3) = 5.664 mV
    assert mismatch.pair_offset_sigma(kit, 1, 1, 1, 0.03) == pytest.approx(5.664e-3, rel=1e-3)
    assert mismatch.pair_offset_sigma(kit, 1, 1, 4, 0.03) == pytest.approx(5.664e-3 / 2, rel=1e-3)


@pytest.mark.parametrize("w, l, units, id_over_gm", [(0, 1, 1, 0.03), (1, 0, 1, 0.03), (1, 1, 0, 0.03), (1, 1, 1, 0)])
def test_empty_pairs_are_refused(w, l, units, id_over_gm):
    with pytest.raises(MismatchError):
        mismatch.pair_offset_sigma(mismatch.kit_mismatch("lv_nmos", CASES), w, l, units, id_over_gm)


def test_limit_takes_the_worst_corner_in_either_order():
    assert mismatch.limit_mv([1.9e-3, 2.0e-3]) == 2.6
    assert mismatch.limit_mv([2.0e-3, 1.9e-3]) == 2.6
    assert mismatch.limit_mv([2.0001e-3, 1.0e-3]) == 2.7
    with pytest.raises(MismatchError):
        mismatch.limit_mv([])


# CAPACITOR MISMATCH
def test_cap_mismatch_is_read_from_the_kit_and_the_case_folder():
    assert mismatch.kit_cap_mismatch() == 0.01
    assert mismatch.kit_cap_mismatch(CASES) == 0.02


@pytest.mark.parametrize("old, new, message", [
    ("agauss(1, 0.02,", "agauss(1, 0.02x,", "not a number"),
    ("agauss(1, 0.02,", "agauss(1, 2,", "not a fraction"),
    ("agauss(1, 0.02,", "agauss(0, 0.02,", "1 times|0 times"),
    (".param mm_ok=1\n", ".param mm_ok=1\n.param cap_carea_mm='agauss(1, 0.03, (mm_ok != 1 ? 0 : 1))'\n", "2 times"),
    ("/sqrt(l*w*1e12)", "/(l*w*1e12)", "hand calculation does not apply"),
    (".subckt cap_cmim PLUS", ".subckt cap_other PLUS", "no subcircuit"),
])
def test_changed_cap_models_are_refused(tmp_path, old, new, message):
    with pytest.raises(MismatchError, match=message):
        mismatch.kit_cap_mismatch(edited_case(tmp_path, "capacitors_mod_mismatch.lib", old, new))


def test_cap_ratio_sigma_by_hand():
    # 1 % um over 2 um: 0.5 % a unit, and sqrt(1/8 + 1/8) of it for 8 units against 8
    assert mismatch.ratio_sigma(0.01, 2, 2, 8, 8) == pytest.approx(0.0025)
    assert mismatch.ratio_sigma(0.01, 2, 2, 64, 64) == pytest.approx(0.005 * (2 / 64) ** 0.5)
    for arguments in ((0.01, 0, 2, 8, 8), (0.01, 2, 2, 0, 8), (0.01, 2, 2, 8, 0), (0, 2, 2, 8, 8)):
        with pytest.raises(MismatchError):
            mismatch.ratio_sigma(*arguments)


def test_ratio_limit_rounds_up_to_the_step():
    assert mismatch.limit_percent(0.0025) == 0.325
    assert mismatch.limit_percent(0.0025 + 1e-9) == 0.326
    assert mismatch.limit_percent(0.0025 - 1e-9) == 0.325
    with pytest.raises(MismatchError):
        mismatch.limit_percent(0)


def cap_hand_sigmas():
    """{row: sigma in %} of every ratio row, from the kit's cap_cmim mismatch."""
    kit = mismatch.kit_cap_mismatch()
    found = {}
    for name, generator, parameters in build.CELLS:
        if "sizes" in parameters:
            counts = sorted(parameters["sizes"].values())
            unit = parameters["unit"]
            found[f"ratio_{name}"] = 100 * mismatch.ratio_sigma(kit, unit, unit, counts[-1], sum(counts[:-1]))
    return found


def test_every_array_has_its_ratio_row_and_the_limit_its_derivation_gives():
    rows = {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}
    hand = cap_hand_sigmas()
    assert sorted(hand) == ["ratio_cap_array_7bit", "ratio_cap_array_small"]
    for name, sigma in hand.items():
        row = rows[name]
        assert (row["samples"], row["statistic"], row["corners"]) == (30, "sigma", [c[0] for c in mismatch.corners()])
        assert row["max"] == mismatch.limit_percent(sigma / 100)


@pytest.mark.parametrize("corner", list(monte_carlo_corners()))
def test_cap_monte_carlo_sigma_matches_hand(corner):
    found = mismatch.monte_carlo(CONFIG, "cap_ratio", MONTE_CARLO_SAMPLES, corner)
    for name, sigma in cap_hand_sigmas().items():
        mismatch.compare(found[name], sigma)


@pytest.mark.parametrize("name", ["ratio_cap_array_small", "ratio_cap_array_7bit"])
@pytest.mark.parametrize("corner", [corner[0] for corner in mismatch.corners()])
def test_signoff_cap_sigma_of_30_samples_near_hand(name, corner):
    found = mismatch.read_sigmas(SIGNOFF_VALUES, 30)
    mismatch.compare(found[name, corner], cap_hand_sigmas()[name])


# CURRENT MIRRORS
MIRROR_DECK = ROOT / "benches/mirror_ratio.sp"


def test_mirror_sigma_by_hand():
    kit = mismatch.kit_mismatch("lv_nmos", CASES)
    # one unit each side: hypot(4 mV / 30 mV, 6.708e-3) = 13.35 % of the current, times sqrt(1/1 + 1/1)
    assert mismatch.mirror_ratio_sigma(kit, 1, 1, 1, 1, 0.03) == pytest.approx(0.13350 * 2 ** 0.5, rel=1e-3)
    assert mismatch.mirror_ratio_sigma(kit, 1, 1, 2, 4, 0.03) == pytest.approx(0.13350 * 0.75 ** 0.5, rel=1e-3)
    for arguments in ((0, 1, 1, 1, 0.03), (1, 1, 0, 1, 0.03), (1, 1, 1, 0, 0.03), (1, 1, 1, 1, 0)):
        with pytest.raises(MismatchError):
            mismatch.mirror_ratio_sigma(kit, *arguments)


def test_mirror_limit_takes_the_worst_corner_in_either_order():
    assert mismatch.limit_percent([0.050, 0.0718]) == mismatch.limit_percent([0.0718, 0.050]) == 9.334
    assert mismatch.limit_percent([0.0718, 0.0718 + 1e-7]) == 9.335


def test_mirror_currents_are_read_once_each(tmp_path):
    assert mismatch.mirror_currents(MIRROR_DECK) == pytest.approx(
        {"mirror_nmos_lv": 200e-9, "mirror_pmos_hv": 100e-9, "mirror_pmos_lv_long": 2e-9})
    (tmp_path / "twice.sp").write_text("title\n.param iref_a=1n\n.param iref_a=2n\n")
    with pytest.raises(MismatchError, match="twice"):
        mismatch.mirror_currents(tmp_path / "twice.sp")
    (tmp_path / "none.sp").write_text("title\n.param iref_a=1u\n")
    with pytest.raises(MismatchError, match="no reference current"):
        mismatch.mirror_currents(tmp_path / "none.sp")
    with pytest.raises(MismatchError, match="can't read"):
        mismatch.mirror_currents(tmp_path / "missing.sp")


@pytest.fixture(scope="module")
def mirror_hand_sigmas():
    """{(row, corner): sigma in %} of every mirror output, with simulated Id/gm at the bench's current."""
    currents = mismatch.mirror_currents(MIRROR_DECK)
    found = {}
    for name, generator, parameters in build.CELLS:
        if generator is not mirrors.current_mirror:
            continue
        counts = mirrors.unit_counts(parameters["ratios"], parameters.get("reference_units", 2))
        kit = mismatch.kit_mismatch(parameters["device"])
        for corner, process, temp, vdd in mismatch.corners():
            id_over_gm = mismatch.id_over_gm(parameters["device"], parameters["width"], parameters["length"],
                                             currents[name] / counts[0], process, temp, vdd)
            for output, units in enumerate(counts[1:], start=1):
                sigma = mismatch.mirror_ratio_sigma(kit, parameters["width"], parameters["length"], counts[0], units,
                                                    id_over_gm)
                found[f"ratio_{name}_out{output}", corner] = 100 * sigma
    return found


def test_every_mirror_output_has_its_row_and_the_limit_its_derivation_gives(mirror_hand_sigmas):
    rows = {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}
    names = sorted({name for name, _ in mirror_hand_sigmas})
    assert names == ["ratio_mirror_nmos_lv_out1", "ratio_mirror_nmos_lv_out2", "ratio_mirror_pmos_hv_out1",
                     "ratio_mirror_pmos_lv_long_out1"]
    for name in names:
        row = rows[name]
        assert (row["samples"], row["statistic"], row["corners"]) == (30, "sigma", [c[0] for c in mismatch.corners()])
        sigmas = [mirror_hand_sigmas[name, corner[0]] / 100 for corner in mismatch.corners()]
        assert row["max"] == mismatch.limit_percent(sigmas)


@pytest.mark.parametrize("corner", list(monte_carlo_corners()))
def test_mirror_monte_carlo_sigma_matches_hand(mirror_hand_sigmas, corner):
    found = mismatch.monte_carlo(CONFIG, "mirror_ratio", MONTE_CARLO_SAMPLES, corner)
    for (name, where), sigma in mirror_hand_sigmas.items():
        if where == corner:
            mismatch.compare(found[name], sigma)


def mirror_signoff_cases():
    for name in ("ratio_mirror_nmos_lv_out1", "ratio_mirror_nmos_lv_out2", "ratio_mirror_pmos_hv_out1",
                 "ratio_mirror_pmos_lv_long_out1"):
        for corner in mismatch.corners():
            yield pytest.param(name, corner[0], id=f"{name}-{corner[0]}")


@pytest.mark.parametrize("name, corner", list(mirror_signoff_cases()))
def test_signoff_mirror_sigma_of_30_samples_near_hand(mirror_hand_sigmas, name, corner):
    found = mismatch.read_sigmas(SIGNOFF_VALUES, 30)
    mismatch.compare(found[name, corner], mirror_hand_sigmas[name, corner])


# OPERATING POINT
@pytest.mark.parametrize("corner", mismatch.corners(), ids=lambda corner: corner[0])
def test_id_over_gm_is_near_n_thermal_voltages(corner):
    _, process, temp, vdd = corner
    thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
    found = mismatch.id_over_gm("lv_nmos", 1.0, 0.5, 50e-9, process, temp, vdd)
    assert 1.1 < found / thermal < 1.6


def test_missing_simulator_or_models_fail(tmp_path):
    with pytest.raises(MismatchError, match="not on PATH"):
        mismatch.id_over_gm("lv_nmos", 1.0, 0.5, 50e-9, "tt", 27, ngspice="nokit-ngspice")
    with pytest.raises(MismatchError, match="there is no"):
        mismatch.id_over_gm("lv_nmos", 1.0, 0.5, 50e-9, "tt", 27, folder=tmp_path)
    with pytest.raises(MismatchError, match="no operating point"):
        mismatch.id_over_gm("lv_nmos", 1.0, 0.5, 50e-9, "nokit", 27)


def test_corners_come_from_the_limits(tmp_path):
    assert [corner[0] for corner in mismatch.corners()] == ["tt", "ss_cold", "ff_hot"]
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(MismatchError, match="no complete"):
        mismatch.corners(tmp_path / "limits.toml")
    (tmp_path / "garbled.toml").write_text("[[corner]\n")
    with pytest.raises(MismatchError):
        mismatch.corners(tmp_path / "garbled.toml")


# VALUES FROM SIGNOFF
def test_sigmas_are_read_by_row_and_corner():
    assert mismatch.read_sigmas(CASES / "values.csv", 30) == {
        ("offset_pair_a", "tt"): 1.5, ("offset_pair_a", "ss_cold"): 2.5, ("offset_pair_b", "tt"): 4.0}
    assert mismatch.read_sigmas(CASES / "values.csv", 200) == {("offset_pair_a", "tt"): 2.0}


def test_values_without_mismatch_are_read_by_row_and_corner(tmp_path):
    assert mismatch.read_values(CASES / "values.csv") == {("area_row", "tt"): 51.766}
    twice = tmp_path / "values.csv"
    twice.write_text((CASES / "values.csv").read_text() + "area_row,tt,51.7,um2,layout\n")
    with pytest.raises(MismatchError, match="twice"):
        mismatch.read_values(twice)
    for name, message in (("garbled_values.csv", "not a number"), ("headless_values.csv", "header")):
        with pytest.raises(MismatchError, match=message):
            mismatch.read_values(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("garbled_values.csv", "not a number"), ("short_values.csv", "4 fields"), ("twice_values.csv", "twice"),
    ("headless_values.csv", "header"), ("none.csv", "can't read")])
def test_bad_value_files_fail(name, message):
    with pytest.raises(MismatchError, match=message):
        mismatch.read_sigmas(CASES / name)


def test_comparison_just_past_the_tolerance_fails():
    assert mismatch.compare(1.249, 1.0) == pytest.approx(0.249)
    assert mismatch.compare(0.751, 1.0) == pytest.approx(-0.249)
    for monte_carlo in (1.251, 0.749):
        with pytest.raises(MismatchError, match="outside"):
            mismatch.compare(monte_carlo, 1.0)
    for monte_carlo, hand in ((1.0, 0.0), (float("nan"), 1.0), (-1.0, 1.0)):
        with pytest.raises(MismatchError, match="can't compare"):
            mismatch.compare(monte_carlo, hand)


def test_missing_signoff_fails():
    with pytest.raises(MismatchError, match="not on PATH"):
        mismatch.monte_carlo(CONFIG, "pair_offset", 30, "tt", signoff="nokit-signoff")


# PAIR OFFSET ROWS
def test_bench_current_is_read_once(tmp_path):
    assert mismatch.bench_current(DECK) == pytest.approx(200e-9)
    (tmp_path / "twice.sp").write_text("title\n.param ibias=200n\n.param ibias=100n\n")
    with pytest.raises(MismatchError, match="2 times"):
        mismatch.bench_current(tmp_path / "twice.sp")
    with pytest.raises(MismatchError, match="can't read"):
        mismatch.bench_current(tmp_path / "none.sp")


@pytest.fixture(scope="module")
def hand_sigmas():
    """{(cell, corner): sigma in mV} from the hand formula, with simulated Id/gm, at every corner."""
    current = mismatch.bench_current(DECK)
    found = {}
    for name, device, width, length, units in build.pair_cells():
        kit = mismatch.kit_mismatch(device)
        for corner, process, temp, vdd in mismatch.corners():
            id_over_gm = mismatch.id_over_gm(device, width, length, current / units, process, temp, vdd)
            found[name, corner] = 1e3 * mismatch.pair_offset_sigma(kit, width, length, units, id_over_gm)
    return found


def test_every_pair_has_its_row_and_the_limit_its_derivation_gives(hand_sigmas):
    rows = {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}
    for name, *_ in build.pair_cells():
        row = rows[f"offset_{name}"]
        assert (row["figure"], row["samples"], row["statistic"]) == (f"pair_offset.offset_{name}_mv", 30, "sigma")
        sigmas = [hand_sigmas[name, corner[0]] * 1e-3 for corner in mismatch.corners()]
        assert row["max"] == mismatch.limit_mv(sigmas)


@pytest.mark.parametrize("corner", list(monte_carlo_corners()))
def test_monte_carlo_sigma_matches_hand(hand_sigmas, corner):
    found = mismatch.monte_carlo(CONFIG, "pair_offset", MONTE_CARLO_SAMPLES, corner)
    for name, *_ in build.pair_cells():
        mismatch.compare(found[f"offset_{name}"], hand_sigmas[name, corner])


# Thirty fixed-seed samples estimate a sigma with about 13 % standard error, and these two draws fall further.
SAMPLING_MISSES = {
    "pair_id_pmos_lv": "listed miss: the 30 sign-off samples give a sigma 27 % under the hand figure",
    "pair_id_nmos_lv": "listed miss: the 30 sign-off samples give a sigma 42 % under the hand figure",
}


def signoff_cases():
    for name, *_ in build.pair_cells():
        reason = SAMPLING_MISSES.get(name)
        marks = [pytest.mark.xfail(strict=True, raises=MismatchError, reason=reason)] if reason else []
        for corner in mismatch.corners():
            yield pytest.param(name, corner[0], marks=marks, id=f"{name}-{corner[0]}")


@pytest.mark.parametrize("name, corner", list(signoff_cases()))
def test_signoff_sigma_of_30_samples_near_hand(hand_sigmas, name, corner):
    found = mismatch.read_sigmas(SIGNOFF_VALUES, 30)
    mismatch.compare(found[f"offset_{name}", corner], hand_sigmas[name, corner])


# SAMPLE WINDOWS
SAMPLES = CASES / "samples"


def copied_samples(tmp_path):
    shutil.copytree(SAMPLES, tmp_path / "samples")
    return tmp_path / "samples"


def test_sample_logs_are_read_in_sample_order():
    assert mismatch.read_sample_logs(SAMPLES, "tt", 3) == {
        "offset_pair_a_mv": [1.0, 3.0, -1.0], "offset_pair_b_mv": [-2.0, 4.0, 0.0]}


@pytest.mark.parametrize("sample, old, new, message", [
    (2, "= 3.0000000000e+00", "= 3.0x", "not a number"),
    (2, "= 3.0000000000e+00", "= nan", "is nan"),
    (3, "offset_pair_b_mv", "offset_pair_a_mv", "given twice"),
    (3, "offset_pair_b_mv = 0.0000000000e+00\n", "", "gives"),
    (1, "offset_pair", "result_pair", "no offset figure"),
])
def test_garbled_sample_logs_fail(tmp_path, sample, old, new, message):
    folder = copied_samples(tmp_path)
    log = folder / f"tt_sample_{sample}" / "run.log"
    assert old in log.read_text()
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(MismatchError, match=message):
        mismatch.read_sample_logs(folder, "tt", 3)


def test_missing_sample_fails():
    with pytest.raises(MismatchError, match="can't read"):
        mismatch.read_sample_logs(SAMPLES, "tt", 4)
    with pytest.raises(MismatchError, match="can't read"):
        mismatch.read_sample_logs(SAMPLES, "ss_cold", 1)


def test_sigma_by_hand():
    # mean 2.5, squares 2.25 + 0.25 + 0.25 + 2.25 = 5, over 3
    assert mismatch.sigma([1, 2, 3, 4]) == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(MismatchError, match="two values"):
        mismatch.sigma([1.0])


def window(target, size=30):
    """Values of one window whose sigma is exactly target."""
    base = [1.0, -1.0] * (size // 2)
    return [value * target / mismatch.sigma(base) for value in base]


def test_window_just_past_the_limit_counts():
    study = mismatch.window_study(window(1.0) + window(2.0 * 1.000001) + window(2.0 * 0.999999), 2.0)
    assert study["over"] == [2]
    assert study["windows"] == pytest.approx([1.0, 2.0, 2.0], rel=1e-5)


def test_first_window_and_whole_draw():
    values = window(1.0) + window(3.0)
    study = mismatch.window_study(values, 10.0)
    assert study["first"] == pytest.approx(1.0)
    assert study["all"] == pytest.approx(mismatch.sigma(values))
    assert study["over"] == []


def test_worst_window_in_either_order():
    assert mismatch.window_study(window(1.0) + window(3.0), 2.0)["worst_window"] == 2
    assert mismatch.window_study(window(3.0) + window(1.0), 2.0)["worst_window"] == 1
    for values in (window(1.0) + window(3.0), window(3.0) + window(1.0)):
        study = mismatch.window_study(values, 2.0)
        assert study["worst"] == pytest.approx(3.0)
        assert len(study["over"]) == 1


@pytest.mark.parametrize("values, limit, size", [
    ([], 1.0, 30), (window(1.0)[:29], 1.0, 30), (window(1.0) + [0.5], 1.0, 30),
    (window(1.0), 0.0, 30), (window(1.0), float("nan"), 30), (window(1.0), 1.0, 1)])
def test_windows_that_do_not_split_fail(values, limit, size):
    with pytest.raises(MismatchError):
        mismatch.window_study(values, limit, size)


# SENSITIVITIES
def test_sensitivities_against_id_over_gm():
    # The hand formula's own assumptions: a threshold shift moves Vgs one to one and a mobility
    # step moves it by Id/gm per unit, so the simulated figures must land near them.
    found = mismatch.gate_sensitivities("hv_nmos", 1.0, 0.5, 100e-9, "tt", 27)
    id_over_gm = mismatch.id_over_gm("hv_nmos", 1.0, 0.5, 100e-9, "tt", 27)
    assert 0.9 < found["delvto"] < 1.05
    assert found["factuo"] == pytest.approx(-id_over_gm, rel=0.1)
    assert found["w"] == pytest.approx(-id_over_gm / 1e-6, rel=0.3)


def test_linear_sigma_with_the_hand_sensitivities_gives_the_hand_sigma():
    kit = mismatch.kit_mismatch("lv_nmos", CASES)
    hand = {"delvto": 1.0, "factuo": -0.03, "w": -0.03 / 2e-6, "l": 0.03 / 0.5e-6}
    assert mismatch.linear_pair_sigma(kit, hand, 2.0, 0.5, 3) == pytest.approx(
        mismatch.pair_offset_sigma(kit, 2.0, 0.5, 3, 0.03))
    with pytest.raises(MismatchError):
        mismatch.linear_pair_sigma(kit, {"delvto": 1.0}, 2.0, 0.5, 3)
    with pytest.raises(MismatchError):
        mismatch.linear_pair_sigma(kit, hand, 2.0, 0.5, 0)


def test_sensitivities_fail_without_simulator_or_corner(tmp_path):
    with pytest.raises(MismatchError, match="not on PATH"):
        mismatch.gate_sensitivities("hv_nmos", 1.0, 0.5, 100e-9, "tt", 27, ngspice="nokit-ngspice")
    with pytest.raises(MismatchError, match="there is no"):
        mismatch.gate_sensitivities("hv_nmos", 1.0, 0.5, 100e-9, "tt", 27, folder=tmp_path)
    with pytest.raises(MismatchError, match="no operating point"):
        mismatch.gate_sensitivities("hv_nmos", 1.0, 0.5, 100e-9, "nokit", 27)


# MANY DRAWS
NETLIST_A = ".subckt pair_a d1 d2 g1 g2 s b\nxa d1 g1 s b sg13_lv_nmos w=1u l=0.5u\nxb d2 g2 s b sg13_lv_nmos w=1u l=0.5u\n.ends\n"
NETLIST_B = NETLIST_A.replace("pair_a", "pair_b").replace("lv_nmos", "lv_pmos").replace("s b\n", "s b sub\n", 1)


def test_many_draw_deck_holds_each_copy():
    deck = mismatch.many_draws_deck([("pair_a", "lv_nmos", NETLIST_A), ("pair_b", "lv_pmos", NETLIST_B)], 2, 1001,
                                    ("ss_cold", "ss", -40, 0.9), 100e-9)
    assert ".option seed=1001" in deck and "mos_ss_mismatch" in deck and ".temp -40" in deck
    assert "xpair_a_1 pair_a_1_1 pair_a_1_2 pair_a_1_1 pair_a_1_2 0 0 pair_a" in deck
    assert "xpair_b_0 pair_b_0_1 pair_b_0_2 pair_b_0_1 pair_b_0_2 vdd vdd 0 pair_b" in deck
    assert "ipair_b_0_1 pair_b_0_1 0 1.000000e-07" in deck and "ipair_a_0_2 vdd pair_a_0_2 1.000000e-07" in deck
    assert deck.count("print ") == 4


def test_many_draw_deck_refuses_other_ports_and_no_copies():
    with pytest.raises(MismatchError, match="no .subckt"):
        mismatch.many_draws_deck([("pair_a", "lv_nmos", NETLIST_A.replace("g1 g2", "g2 g1"))], 1, 1,
                                 ("tt", "tt", 27, 0.9), 100e-9)
    with pytest.raises(MismatchError, match="no deck"):
        mismatch.many_draws_deck([("pair_a", "lv_nmos", NETLIST_A)], 0, 1, ("tt", "tt", 27, 0.9), 100e-9)


def test_draws_are_read_by_cell_and_copy():
    log = (CASES / "draws/draws.log").read_text()
    assert mismatch.read_draws(log, ["pair_a", "pair_b"], 2) == {"pair_a": [1.5, -2.5], "pair_b": [0.3, 0.7]}


@pytest.mark.parametrize("old, new, names, message", [
    ("= -2.500000e+00", "= -2.5q", ["pair_a", "pair_b"], "not a number"),
    ("(v(pair_b_1_1) - v(pair_b_1_2)) * 1000 = 7.000000e-01\n", "", ["pair_a", "pair_b"], "1 draws of pair_b"),
    ("", "", ["pair_a"], "does not hold"),
    ("", "", ["pair_a", "pair_b", "pair_c"], "0 draws of pair_c"),
])
def test_bad_draw_logs_fail(old, new, names, message):
    log = (CASES / "draws/draws.log").read_text().replace(old, new) if old else (CASES / "draws/draws.log").read_text()
    with pytest.raises(MismatchError, match=message):
        mismatch.read_draws(log, names, 2)


def test_many_draws_fail_without_simulator(tmp_path):
    with pytest.raises(MismatchError, match="not on PATH"):
        mismatch.run_many_draws("title\n.end\n", tmp_path, ngspice="nokit-ngspice")


def test_many_draws_of_a_small_deck(tmp_path):
    deck = mismatch.many_draws_deck([("pair_a", "lv_nmos", NETLIST_A)], 3, 1001, ("tt", "tt", 27, 0.9), 100e-9)
    draws = mismatch.read_draws(mismatch.run_many_draws(deck, tmp_path), ["pair_a"], 3)["pair_a"]
    # one unit of 1 x 0.5 um a side: the hand sigma is about 7.8 mV, so three draws land within +-40 mV
    assert len(set(draws)) == 3 and all(abs(value) < 40 for value in draws)
    assert (tmp_path / "deck.log").is_file()


def test_many_draws_fail_on_a_broken_deck_or_a_time_out(tmp_path):
    with pytest.raises(MismatchError, match="ngspice failed"):
        mismatch.run_many_draws("broken deck\nr1 a 0\n.end\n", tmp_path / "broken")
    slow = "slow deck\nv1 a 0 sin(0 1 1e6)\nr1 a 0 1k\n.control\ntran 1n 10m\n.endc\n.end\n"
    with pytest.raises(MismatchError, match="longer than"):
        mismatch.run_many_draws(slow, tmp_path / "slow", timeout=0.5)
