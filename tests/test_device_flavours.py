import math
import re
import shutil
import sys
from pathlib import Path
from string import Template

import numpy
import pytest

from mouldkit import build

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/device_flavours"))
import flavours  # noqa: E402
import note  # noqa: E402
import study  # noqa: E402
import mismatch  # noqa: E402
from flavours import Margin, StudyError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "device_flavours"
TEMPS = {"tt": 27, "ss_cold": -40, "ff_hot": 85}

# PLAN FIGURES
# From the plan's device table and the plan's switch probe (architecture note, section Device flavours), as
# (study table, column, row, plan figure). A column per um of W is multiplied by the row's W first.
PLAN = [
    # the plan's device table, off current at ff_hot in nA
    ("off_current", "drain_na_per_um", dict(flavour="lv_nmos", corner="ff_hot", l_um=0.13), 0.44),
    ("off_current", "drain_na_per_um", dict(flavour="lv_nmos", corner="ff_hot", l_um=1.0), 5.6),
    ("off_current", "drain_na_per_um", dict(flavour="lv_pmos", corner="ff_hot", l_um=0.13), 0.52),
    ("off_current", "drain_na_per_um", dict(flavour="lv_pmos", corner="ff_hot", l_um=1.0), 0.055),
    ("off_current", "drain_na_per_um", dict(flavour="hv_nmos", corner="ff_hot", l_um=0.45), 0.006),
    ("off_current", "drain_na_per_um", dict(flavour="hv_pmos", corner="ff_hot", l_um=0.4), 0.019),
    # the plan's device table, on current in uA
    ("threshold", "on_ua_per_um", dict(flavour="hv_nmos", corner="tt", l_um=0.45), 4.3),
    ("threshold", "on_ua_per_um", dict(flavour="hv_nmos", corner="ss_cold", l_um=0.45), 2.1),
    ("threshold", "on_ua_per_um", dict(flavour="hv_pmos", corner="tt", l_um=0.4), 1.6),
    ("threshold", "on_ua_per_um", dict(flavour="hv_pmos", corner="ss_cold", l_um=0.4), 0.6),
    # the plan's switch probe at ss_cold with the input at 0.7 V, Ron in kOhm
    ("switch_ron", "ron_kohm", dict(flavour="hv_nmos", corner="ss_cold", vin_v=0.7, boost_v=0.9), 19),
    ("switch_ron", "ron_kohm", dict(flavour="hv_nmos", corner="ss_cold", vin_v=0.7, boost_v=0.8), 271),
    ("switch_ron", "ron_kohm", dict(flavour="hv_nmos", corner="ss_cold", vin_v=0.7, boost_v=0.7), 12000),
    ("switch_ron", "ron_kohm", dict(flavour="lv_nmos", corner="ss_cold", vin_v=0.7, boost_v=0.9), 0.9),
    ("switch_ron", "ron_kohm", dict(flavour="lv_nmos", corner="ss_cold", vin_v=0.7, boost_v=0.8), 1.6),
]

# SYNTHETIC CURVE
VT = 0.4123       # V
SLOPE = 1.3
UT = 0.02585      # V
I0 = 1e-7         # A
STEP = 0.005      # V
LAMBDA = 0.2      # 1/V
DRAIN_STEP = 0.01  # V

# TRANSIENT DECKS
HOLD_CAPACITANCE = 1e-12   # F
RUN_TIME = 1e-3            # s


def exponential(gate):
    return I0 * numpy.exp((gate - VT) / (SLOPE * UT))


@pytest.fixture
def curve():
    gate = numpy.arange(181) * STEP
    return gate, exponential(gate)


def table(name):
    return flavours.read_table(flavours.TABLES / f"{name}.csv")[1]


def simulate(deck, folder, **fields):
    """The log of one deck of the case folder, run in folder with the kit's models."""
    models = mismatch.models_folder()
    text = Template((CASES / deck).read_text()).substitute(models=models, **fields)
    returncode, log = mismatch.run_deck(shutil.which("ngspice"), text, models, folder, 60)
    assert returncode == 0 and not re.search(r"(?im)^\s*(error|fatal)\b", log), log[-600:]
    return log


# READING NGSPICE OUTPUT
def test_wrdata_reads():
    found = flavours.read_wrdata(CASES / "wrdata.txt", ["i(vd_a)", "I(VD_B)"])
    assert found["sweep"].tolist() == [0.0, 0.005, 0.01]
    assert found["i(vd_a)"].tolist() == [-1.2e-12, -1.5e-12, -1.9e-12]
    assert found["I(VD_B)"][-1] == -3.9e-12


@pytest.mark.parametrize("name, columns, message", [
    ("absent.txt", ["i(vd_a)"], "can't read"),
    ("wrdata_one_row.txt", ["i(vd_a)"], "holds 1 data rows"),
    ("wrdata_garbled.txt", ["i(vd_a)"], "line 3: '-1.50000x0e-12' is not a number"),
    ("wrdata_short_row.txt", ["i(vd_a)"], "line 3 has 2 fields, not 3"),
    ("wrdata.txt", ["i(vd_a)", "i(vd_c)"], r"has no column i\(vd_c\)"),
])
def test_bad_wrdata_fails(name, columns, message):
    with pytest.raises(StudyError, match=message):
        flavours.read_wrdata(CASES / name, columns)


def test_empty_wrdata_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(StudyError, match="holds 0 data rows"):
        flavours.read_wrdata(tmp_path / "empty.txt", ["i(vd_a)"])


def test_prints_read():
    found = flavours.read_prints((CASES / "prints.txt").read_text(), ["ig_thesis_reset_0", "v(s_our_reset_0)"])
    assert found == {"ig_thesis_reset_0": 1.366e-11, "v(s_our_reset_0)": 0.5735}


@pytest.mark.parametrize("old, new, message", [
    ("ig_thesis_reset_0 = 1.366000e-11\n", "", "ig_thesis_reset_0 0 times"),
    ("ig_thesis_reset_0 = 1.366000e-11\n", "ig_thesis_reset_0 = 1.366000e-11\n" * 2, "ig_thesis_reset_0 2 times"),
    ("= 1.366000e-11", "= nan", "nan is not finite"),
    ("= 1.366000e-11", "= 1.2.3", "'1.2.3' is not a number"),
])
def test_bad_prints_fail(old, new, message):
    log = (CASES / "prints.txt").read_text()
    assert old in log
    with pytest.raises(StudyError, match=message):
        flavours.read_prints(log.replace(old, new), ["ig_thesis_reset_0"])


# TABLES
@pytest.mark.parametrize("name", study.COLUMNS)
def test_committed_table_reads(name):
    run, rows = flavours.read_table(flavours.TABLES / f"{name}.csv")
    assert run.startswith(flavours.GENERATED)
    assert rows and list(rows[0]) == study.COLUMNS[name]


def test_case_table_reads_and_looks_up():
    _, rows = flavours.read_table(CASES / "table.csv")
    assert len(rows) == 3
    assert flavours.lookup(rows, flavour="lv_nmos", corner="ss_cold", l_um=0.13)["vth_saturated_v"] == 0.5199
    with pytest.raises(StudyError, match="holds 0 rows"):
        flavours.lookup(rows, flavour="hv_nmos")
    with pytest.raises(StudyError, match="holds 2 rows"):
        flavours.lookup(rows, flavour="lv_nmos")


@pytest.mark.parametrize("old, new, message", [
    (None, "", "does not start with the line"),
    ("# generated by benches/device_flavours/study.py (make device-study), ngspice-45 with the kit's corner "
     "libraries cornerMOSlv and cornerMOShv; rerun it rather than edit\n", "", "does not start with the line"),
    ("w_um,l_um", "w um,l_um", "garbled column names"),
    ("lv_pmos,tt,0.15,0.13,0.4413,0.4008,127.5", "lv_pmos,tt,0.15,0.13,0.4413,0.4008", "line 4 has 6 fields, not 7"),
    ("lv_pmos,tt,0.15", "lv_pmos,tt,wide", "line 4 w_um: 'wide' is not a number"),
    ("lv_pmos,tt,0.15", ",tt,0.15", "line 4: flavour is empty"),
])
def test_bad_table_fails(tmp_path, old, new, message):
    text = (CASES / "table.csv").read_text()
    if old is None:
        text = new
    else:
        assert old in text
        text = text.replace(old, new)
    (tmp_path / "table.csv").write_text(text)
    with pytest.raises(StudyError, match=message):
        flavours.read_table(tmp_path / "table.csv")


def test_missing_table_fails(tmp_path):
    with pytest.raises(StudyError, match="can't read"):
        flavours.read_table(tmp_path / "absent.csv")


# EXTRACTORS
def test_threshold_of_exponential_curve(curve):
    assert flavours.threshold(*curve, I0) == pytest.approx(VT, abs=1e-4)


def test_threshold_outside_sweep_fails():
    offset = numpy.arange(50) * STEP
    below = VT + SLOPE * UT * math.log(1.01) + offset
    with pytest.raises(StudyError, match="below the sweep"):
        flavours.threshold(below, exponential(below), I0)
    above = VT + SLOPE * UT * math.log(0.99) - offset[::-1]
    with pytest.raises(StudyError, match="above the sweep"):
        flavours.threshold(above, exponential(above), I0)


def spoiled(gate, current, fault):
    gate, current = gate.copy(), current.copy()
    if fault == "unequal":
        return gate[:-1], current
    if fault == "two points":
        return gate[:2], current[:2]
    if fault == "nan":
        current[40] = math.nan
    elif fault == "zero":
        current[40] = 0.0
    elif fault == "negative":
        current[40] = -current[40]
    elif fault == "flat gate":
        gate[41] = gate[40]
    return gate, current


@pytest.mark.parametrize("fault, message", [
    ("unequal", "equal in number"),
    ("two points", "three points or more"),
    ("nan", "not finite"),
    ("zero", "not positive at 0.2 V"),
    ("negative", "not positive at 0.2 V"),
    ("flat gate", "does not rise"),
])
def test_spoiled_curve_fails(curve, fault, message):
    with pytest.raises(StudyError, match=message):
        flavours.threshold(*spoiled(*curve, fault), I0)


def test_gm_over_id_of_exponential_curve(curve):
    ratio, voltage = flavours.gm_over_id(*curve, I0)
    assert ratio == pytest.approx(1 / (SLOPE * UT), rel=0.005)
    assert voltage == pytest.approx(VT, abs=1e-4)
    with pytest.raises(StudyError, match="outside the curve"):
        flavours.gm_over_id(*curve, 1.0)


def test_intrinsic_gain_of_exponential_curve(curve):
    gate, current = curve
    shifted = current * (1 + DRAIN_STEP * LAMBDA)
    gain = flavours.intrinsic_gain(gate, current, shifted, DRAIN_STEP, I0)
    assert gain == pytest.approx(1 / (SLOPE * UT) / LAMBDA, rel=0.01)
    with pytest.raises(StudyError, match="drain step of 0"):
        flavours.intrinsic_gain(gate, current, shifted, 0.0, I0)
    with pytest.raises(StudyError, match="output conductance comes out as -"):
        flavours.intrinsic_gain(gate, current, current * (1 - DRAIN_STEP * LAMBDA), DRAIN_STEP, I0)


def test_body_factor():
    assert flavours.body_factor((0.40, 0.43), (0.05, 0.15)) == pytest.approx(1.3)
    with pytest.raises(StudyError, match="no body slope"):
        flavours.body_factor((0.40, 0.43), (0.1, 0.1))


# WINDOW
def test_window_edge_of_tail_and_pair():
    limit = Margin("tt", 27, 0, 0).limit()
    assert limit == pytest.approx(4 * flavours.BOLTZMANN_OVER_Q * 300.15)
    roomy = limit + 0.1
    assert flavours.window([Margin("tt", 27, limit + 1e-4, roomy)])[0]
    assert not flavours.window([Margin("tt", 27, limit - 1e-4, roomy)])[0]
    assert flavours.window([Margin("tt", 27, roomy, limit + 1e-4)])[0]
    assert not flavours.window([Margin("tt", 27, roomy, limit - 1e-4)])[0]


def test_window_picks_worst_corner_in_either_order():
    warm = Margin("tt", 27, 0.20, 0.20)
    cold = Margin("ss_cold", -40, 0.15, 0.25)
    for margins in ([warm, cold], [cold, warm]):
        inside, tail, pair = flavours.window(margins)
        assert inside
        assert tail == ("ss_cold", pytest.approx(0.15 - cold.limit()))
        assert pair == ("tt", pytest.approx(0.20 - warm.limit()))


def test_window_without_corners_or_with_nan_fails():
    with pytest.raises(StudyError, match="no corner"):
        flavours.window([])
    with pytest.raises(StudyError, match="at ff_hot is not a number"):
        flavours.window([Margin("tt", 27, 0.2, 0.2), Margin("ff_hot", 85, math.nan, 0.2)])


# KIT RATINGS
def test_kit_ratings():
    assert flavours.kit_ratings("lv")["VGB_MAX"] == 1.6
    assert flavours.kit_ratings("hv")["VGS_MAX"] == 3.0
    assert flavours.kit_ratings("lv", CASES) == dict.fromkeys(flavours.RATING_KEYS, 1.6)
    assert flavours.rated_drain_source("lv") == 1.5
    assert flavours.rated_drain_source("hv") == 3.3


@pytest.mark.parametrize("old, new, count, message", [
    ("VGB_MAX = 1.6", "VGB_MAX = 1.7", 1, r"VGB_MAX as \[1.6, 1.7\]"),
    (" VSB_MAX = 1.6", "", -1, "VSB_MAX as nothing"),
])
def test_changed_ratings_fail(tmp_path, old, new, count, message):
    text = (CASES / "sg13g2_moslv_parm.lib").read_text()
    assert old in text
    (tmp_path / "sg13g2_moslv_parm.lib").write_text(text.replace(old, new, count))
    with pytest.raises(StudyError, match=message):
        flavours.kit_ratings("lv", tmp_path)


# DECKS AND NOTE
def test_every_deck_fills():
    corners = mismatch.corners(ROOT / "signoff/sar_adc.limits.toml")
    jobs = study.jobs(corners)
    assert {job[3] for job in jobs} == set(corners) and len({job[0] for job in jobs}) == len(jobs)
    for name, _, _, _, deck, _ in jobs:
        assert "$" not in deck, name
        assert not deck.startswith(("*", ".")), name
    with pytest.raises(StudyError, match="needs a field that was not given: 'devices'"):
        flavours.fill("gate_leakage.sp", models="models", process="tt", temp=27, vdd=0.9, measures="")


def test_note_holds_committed_tables(tmp_path):
    note.write(flavours.TABLES, tmp_path / "device_flavours.inc")
    assert (tmp_path / "device_flavours.inc").read_text() == (ROOT / "doc/device_flavours.inc").read_text()


# SECOND SOURCES
@pytest.mark.parametrize("corner", TEMPS)
def test_weak_inversion_gm_id_follows_body_slope(corner):
    rows = table("gm_id")
    keys = dict(flavour="lv_pmos", corner=corner, l_um=0.5, density_na=1)
    high, low = (flavours.lookup(rows, source_v=source, **keys) for source in (0.85, 0.75))
    slope = flavours.body_factor((high["vgs_v"], low["vgs_v"]), (0.05, 0.15))
    ratio = (high["gm_id_per_v"] + low["gm_id_per_v"]) / 2
    assert ratio == pytest.approx(1 / (slope * flavours.thermal_voltage(TEMPS[corner])), rel=0.10)


def test_pmos_mismatch_coefficient_follows_pair_offset():
    lines = (ROOT / "doc/pair_offset_study.inc").read_text().splitlines()
    rows, row = [], None
    for line in lines:
        if line.startswith("   * - "):
            row = [line[7:].strip()]
            rows.append(row)
        elif line.startswith("     - ") and row is not None:
            row.append(line[7:].strip())
    header = rows[0]
    found = [row for row in rows[1:] if row[header.index("Cell")] == "pair_cc_pmos_lv"
             and row[header.index("Corner")] == "tt"]
    assert len(found) == 1
    sigma = float(found[0][header.index("300 samples")])   # mV

    cells = [cell for cell in build.pair_cells() if cell[0] == "pair_cc_pmos_lv"]
    assert len(cells) == 1
    _, _, width, length, units = cells[0]
    coefficient = sigma * math.sqrt(units) / math.sqrt(2) * math.sqrt(width * length)
    kit = flavours.lookup(table("mismatch"), flavour="lv_pmos")["avt_mv_um"]
    assert coefficient == pytest.approx(kit, rel=0.10)


def plan_id(entry):
    name, _, keys, _ = entry
    return "-".join([name] + [f"{value:g}" if isinstance(value, float) else value for value in keys.values()])


@pytest.mark.parametrize("name, column, keys, figure", [pytest.param(*entry, id=plan_id(entry)) for entry in PLAN])
def test_study_matches_plan(name, column, keys, figure):
    row = flavours.lookup(table(name), **keys)
    value = row[column] * (row["w_um"] if column.endswith("_per_um") else 1)
    assert value == pytest.approx(figure, rel=0.15)


def kit_oxides():
    """{flavour: toxo in m} from the kit's model cards."""
    found = {}
    for family in ("lv", "hv"):
        text = (mismatch.models_folder() / f"sg13g2_mos{family}_parm.lib").read_text()
        for value, flavour in re.findall(r"\btoxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_(\w+?)_toxo'", text):
            found.setdefault(flavour, set()).add(float(value))
    assert all(len(values) == 1 for values in found.values()), found
    return {flavour: values.pop() for flavour, values in found.items()}


@pytest.mark.parametrize("flavour", [
    "lv_nmos",
    pytest.param("lv_pmos", marks=pytest.mark.xfail(strict=True, reason="listed miss: the lv PMOS gate capacitance "
                                                                         "at tt is 12.3 fF against 17.5 fF by hand "
                                                                         "from toxo, 30 % under")),
    "hv_nmos",
    "hv_pmos",
])
def test_gate_capacitance_follows_oxide(flavour):
    width, length = flavours.CAP_WIDTH, 1.0   # um
    hand = 3.9 * 8.854e-12 / kit_oxides()[flavour] * width * length * 1e3   # fF
    row = flavours.lookup(table("capacitance"), flavour=flavour, corner="tt", l_um=length)
    assert row["gate_on_ff_per_um"] * width == pytest.approx(hand, rel=0.25)


def test_operating_point_matches_gm_id_table(tmp_path):
    row = flavours.lookup(table("gm_id"), flavour="lv_nmos", corner="tt", l_um=0.5, source_v=0, density_na=10)
    log = simulate("operating_point.sp", tmp_path, gate=row["vgs_v"])
    names = [f"@n.x1.nsg13_lv_nmos[{name}]" for name in ("ids", "gm", "gds")]
    ids, gm, gds = flavours.read_prints(log, names).values()
    assert ids == pytest.approx(10e-9 * 2 / 0.5, rel=0.02)
    assert gm / ids == pytest.approx(row["gm_id_per_v"], rel=0.05)
    assert gm / gds == pytest.approx(row["intrinsic_gain"], rel=0.10)


def test_threshold_matches_threshold_table(tmp_path):
    row = flavours.lookup(table("threshold"), flavour="lv_nmos", corner="tt", l_um=0.13)
    log = simulate("threshold.sp", tmp_path, gate=row["vth_saturated_v"])
    drain = flavours.read_prints(log, ["drain"])["drain"]
    assert drain == pytest.approx(flavours.THRESHOLD_CURRENT * row["w_um"] / row["l_um"], rel=0.03)


def test_window_by_hand_from_gm_id_table():
    rows = table("gm_id")
    sources = flavours.PMOS_SOURCES
    keys = dict(flavour="lv_pmos", corner="ss_cold", l_um=0.5, density_na=5)
    headroom = [source - flavours.lookup(rows, source_v=source, **keys)["vgs_v"] for source in sources]
    assert headroom[0] < flavours.TAIL_COMMON_MODE < headroom[-1] and numpy.all(numpy.diff(headroom) > 0)
    source = numpy.interp(flavours.TAIL_COMMON_MODE, headroom, sources)
    window = flavours.lookup(table("pair_window"), corner="ss_cold", w_um=2, l_um=0.5, current_na=20)
    assert (0.9 - source) * 1e3 == pytest.approx(window["tail_margin_mv"], rel=0.05)


@pytest.mark.xfail(strict=True, reason="listed miss: the top plate rises 24.6 mV in 1 ms, 24.6 pA, against 27.5 pA "
                                       "in the table, 10.3 % under")
def test_gate_leakage_by_transient(tmp_path):
    log = simulate("gate_leakage.sp", tmp_path)
    rise = flavours.read_prints(log, ["vend"])["vend"] - 0.45
    current = HOLD_CAPACITANCE * rise / RUN_TIME * 1e12   # pA into the top plate
    row = flavours.lookup(table("gate_leakage"), state="thesis_reset", corner="ff_hot", vcm_v=0.45)
    assert current > 0 and row["gate_pa"] > 0
    assert current == pytest.approx(row["gate_pa"], rel=0.10)


def test_switch_off_current_by_transient(tmp_path):
    log = simulate("switch_off.sp", tmp_path)
    fall = 0.7 - flavours.read_prints(log, ["vend"])["vend"]
    current = HOLD_CAPACITANCE * fall / RUN_TIME * 1e12   # pA out of the held node
    row = flavours.lookup(table("switch_off"), flavour="lv_nmos", corner="ff_hot", held_v=0.7, other_v=0.2)
    assert current > 0 and row["leak_pa"] > 0
    assert current == pytest.approx(row["leak_pa"], rel=0.10)
