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


def test_main_prints_major_codes(capsys):
    model.main()
    printed = capsys.readouterr().out
    assert "255: 0.000 (-1.000)  256: 2.024 (+1.024)" in printed
    assert "255: 2.024 (+1.024)  256: 0.000 (-1.000)" in printed
