import importlib.util
from pathlib import Path

import numpy as np
import pytest

SOURCE = Path(__file__).resolve().parents[1] / "blocks" / "comparator" / "offset_common_mode.py"
spec = importlib.util.spec_from_file_location("offset_common_mode", SOURCE)
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

LSB = 1.0 / 1024


# COMMON MODE PATH
def test_decision_common_modes_follow_switchback():
    common_modes = model.decision_common_modes()
    assert common_modes[0] == pytest.approx(0.45)
    assert common_modes[1] == pytest.approx(0.325)
    assert common_modes[2] == pytest.approx(0.3875)
    assert common_modes[-1] == pytest.approx(0.45 - LSB / 2)
    assert np.all(np.diff(common_modes[1:]) > 0)


# TRIP POINTS AT 0.31, 0.38 AND 0.45 V
@pytest.mark.parametrize("full_scale, second", [(1.00, 0.325), (1.03, 0.32125), (1.06, 0.3175), (1.10, 0.3125)])
def test_decision_2_is_interpolated_at_every_trimmed_full_scale(full_scale, second):
    common_modes = model.decision_common_modes(full_scale)
    assert common_modes[1] == pytest.approx(second)
    offsets = model.trip_points([0.0099, 0.010, 0.010])(common_modes)
    assert offsets[1] == pytest.approx(0.010 - 0.0001 * (0.38 - second) / 0.07)
    assert offsets[2:] == pytest.approx(0.010)


@pytest.mark.parametrize("low", [0.0099, 0.0101])
def test_lowest_trip_point_reaches_codes_255_and_256_through_decision_2(low):
    figures = model.code_figures(model.trip_points([low, 0.010, 0.010]))
    expected = (low - 0.010) * (0.38 - 0.325) / 0.07 / LSB
    assert figures["dnl"][255] == pytest.approx(expected, abs=1e-6)
    assert figures["dnl"][256] == pytest.approx(-expected, abs=1e-6)
    assert figures["worst_dnl"] == pytest.approx(abs(expected), abs=1e-6)


@pytest.mark.parametrize("full_scale", [1.119, 1.12])
def test_decision_2_down_to_the_lowest_trip_point_passes(full_scale):
    result = model.linearity(model.trip_points([0.010, 0.010, 0.010]), full_scale=full_scale)
    assert np.nanmax(np.abs(result["dnl"])) < 1e-9


def test_decision_2_below_the_lowest_trip_point_fails():
    with pytest.raises(ValueError, match="outside 0.3100 to 0.4500"):
        model.linearity(model.trip_points([0.010, 0.010, 0.010]), full_scale=1.121)


def test_decision_1_above_the_highest_trip_point_fails():
    with pytest.raises(ValueError, match="outside 0.3100 to 0.4500"):
        model.linearity(model.trip_points([0.010, 0.010, 0.010]), vcm=0.4501)


@pytest.mark.parametrize("offsets", [[], [0.01, 0.01], [0.01] * 4, [0.01, np.nan, 0.01], [[0.01] * 3]])
def test_garbled_trip_points_fail(offsets):
    with pytest.raises(ValueError):
        model.trip_points(offsets)


# IDEAL AND CONSTANT OFFSET
def test_zero_offset_gives_ideal_transfer():
    result = model.linearity(model.flat(0.0))
    assert np.nanmax(np.abs(result["dnl"])) < 1e-9
    assert np.nanmax(np.abs(result["inl"])) < 1e-9
    assert result["transitions"][512] == pytest.approx(0.0, abs=1e-12)
    assert result["transitions"][1] == pytest.approx(-511 * LSB)


def test_zero_step_gives_no_dnl():
    figures = model.major_codes(0.0)
    assert figures["worst_dnl"] < 1e-9
    assert all(width == pytest.approx(1.0, abs=1e-9) for width in figures["width"].values())


@pytest.mark.parametrize("offset", [0.010, -0.007])
def test_constant_offset_shifts_without_dnl(offset):
    result = model.linearity(model.flat(offset))
    assert np.nanmax(np.abs(result["dnl"])) < 1e-9
    assert result["transitions"][512] == pytest.approx(offset, abs=1e-12)


# OFFSET STEP AT DECISION 2
def test_decision_2_lower_loses_code_255():
    figures = model.major_codes(-0.001)
    step = 0.001 / LSB
    for low, high in ((255, 256), (767, 768)):
        assert figures["width"][low] == pytest.approx(0.0, abs=1e-9)
        assert figures["width"][high] == pytest.approx(1 + step, abs=1e-6)
        assert figures["dnl"][low] == pytest.approx(-1.0, abs=1e-9)
    assert figures["worst_inl"] == pytest.approx(step, abs=1e-6)


def test_decision_2_higher_loses_code_256():
    figures = model.major_codes(0.001)
    step = 0.001 / LSB
    for low, high in ((255, 256), (767, 768)):
        assert figures["width"][low] == pytest.approx(1 + step, abs=1e-6)
        assert figures["width"][high] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_half_lsb_step_meets_dnl_limit_just_below(sign):
    below = model.major_codes(sign * 0.499 * LSB)
    above = model.major_codes(sign * 0.501 * LSB)
    assert below["worst_dnl"] < 0.5 < above["worst_dnl"]


def test_measured_offsets_per_decision():
    offsets = np.full(10, 0.010)
    offsets[1] = 0.009
    result = model.linearity(model.per_decision(offsets))
    assert result["width"][255] == pytest.approx(0.0, abs=1e-9)
    assert result["width"][256] == pytest.approx(1 + 0.001 / LSB, abs=1e-6)


# GARBLED INPUT
@pytest.mark.parametrize("offsets", [np.full(9, 0.01), np.full(11, 0.01), np.full((2, 10), 0.01)])
def test_wrong_number_of_offsets_fails(offsets):
    with pytest.raises(ValueError):
        model.per_decision(offsets)


@pytest.mark.parametrize("common_mode, offset", [
    ([0.3, 0.4, 0.5], [0.01, 0.01]),
    ([0.3], [0.01]),
    ([0.3, np.nan], [0.01, 0.01]),
    ([0.3, 0.5], [0.01, np.inf]),
    ([0.5, 0.3], [0.01, 0.01]),
    ([0.3, 0.3], [0.01, 0.01]),
])
def test_garbled_table_fails(common_mode, offset):
    with pytest.raises(ValueError):
        model.OffsetCurve(common_mode, offset)


def test_common_mode_outside_table_fails():
    narrow = model.OffsetCurve([0.35, 0.47], [0.01, 0.01])
    with pytest.raises(ValueError):
        model.linearity(narrow)


def test_offset_beyond_range_fails():
    with pytest.raises(ValueError):
        model.linearity(model.flat(2.0))


@pytest.mark.parametrize("full_scale", [0.0, -1.0, np.nan])
def test_bad_full_scale_fails(full_scale):
    with pytest.raises(ValueError):
        model.linearity(model.flat(0.0), full_scale=full_scale)


def test_main_prints_common_modes_and_major_codes(capsys):
    model.main()
    printed = capsys.readouterr().out
    rows = [line.split() for line in printed.splitlines() if " Vpp  0.4500 " in line]
    assert [row[0] for row in rows] == ["1.00", "1.03", "1.05", "1.06", "1.10"]
    assert rows[-1][3] == "0.3125"
    assert [row[-1] for row in rows] == ["0.080", "0.083", "0.085", "0.086", "0.090"]
    assert "255: 0.000 (-1.000)  256: 2.024 (+1.024)" in printed
    assert "255: 2.024 (+1.024)  256: 0.000 (-1.000)" in printed
