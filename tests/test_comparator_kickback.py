import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/comparator/comparator_kickback.sp"
CONFIG = ROOT / "signoff/sar_adc.toml"
COPIES = ("031_pos", "031_neg", "045_pos", "045_neg")
ROWS = {"comparator_kickback_sides": "step_diff_sides_lsb", "comparator_kickback_common_modes": "step_diff_cm_lsb"}


def circuit():
    """Element lines of the deck ahead of its control section, by element name."""
    lines = DECK.read_text().split(".control")[0].splitlines()[1:]
    return {line.split()[0].lower(): line for line in lines if line.strip() and not line.startswith(("*", "."))}


def parameters():
    found = {}
    for line in DECK.read_text().splitlines():
        if line.startswith(".param "):
            found.update(item.split("=") for item in line.split()[1:])
    return found


def control():
    return DECK.read_text().split(".control")[1].split(".endc")[0]


def configuration():
    return tomllib.loads(CONFIG.read_text())


def element(tag, kind):
    return circuit()[kind + tag.replace("_", "")]


# COPIES
def test_four_copies_each_with_its_own_inputs_outputs_and_reset():
    copies = {name: line.split() for name, line in circuit().items() if line.split()[-1] == "comparator"}
    assert sorted(copies) == sorted("x" + tag.replace("_", "") for tag in COPIES)
    ports = {cell["name"]: cell["ports"].split() for cell in configuration()["cell"]}["comparator"]
    for tag in COPIES:
        nets = dict(zip(ports, copies["x" + tag.replace("_", "")][1:-1]))
        assert nets == {"inp": f"inp_{tag}", "inn": f"inn_{tag}", "reset": f"reset_{tag}", "idle": "idle",
                        "outp": f"outp_{tag}", "outn": f"outn_{tag}", "vdd": "vdd", "vss": "vss"}


def test_each_copy_decides_one_millivolt_either_way_at_its_common_mode():
    parts = circuit()
    assert parameters()["dv"] == "1m"
    for level in ("031", "045"):
        volts = f"0.{level[1:]}"
        assert parts[f"vhigh{level}"].split(maxsplit=3)[1:] == [f"high_{level}", "0", f"{{{volts} + dv / 2}}"]
        assert parts[f"vlow{level}"].split(maxsplit=3)[1:] == [f"low_{level}", "0", f"{{{volts} - dv / 2}}"]
        assert parts[f"sp{level}pos"].split()[1:3] == [f"high_{level}", f"inp_{level}_pos"]
        assert parts[f"sn{level}pos"].split()[1:3] == [f"low_{level}", f"inn_{level}_pos"]
        assert parts[f"sp{level}neg"].split()[1:3] == [f"low_{level}", f"inp_{level}_neg"]
        assert parts[f"sn{level}neg"].split()[1:3] == [f"high_{level}", f"inn_{level}_neg"]


# PLATES
def test_every_input_is_a_floating_plate_of_5p8_pf():
    assert parameters()["plate"] == "5.8p"
    plates = {line.split()[1]: line.split()[2:] for name, line in circuit().items() if name.startswith("c")
              and not name.startswith("ctimer")}
    assert plates == {f"{side}_{tag}": ["vss", "{plate}"] for side in ("inp", "inn") for tag in COPIES}
    assert ".csparam plate_ff={plate * 1e15}" in DECK.read_text()


# RESET
def test_reset_delay_is_0p3_us():
    assert parameters()["reset_delay"] == "0.3u"


@pytest.mark.parametrize("tag", COPIES)
def test_each_reset_rises_reset_delay_after_its_own_decision(tag):
    timer = element(tag, "btimer")
    assert timer.split()[1:3] == ["vss", f"timer_{tag}"]
    assert f"min(v(outp_{tag}), v(outn_{tag})) < {{vdd / 2}}" in timer
    assert set(re.findall(r"v\((\w+)\)", timer)) == {"release", f"outp_{tag}", f"outn_{tag}", f"timer_{tag}"}

    # 1 V on 1 pF at reset_delay, where the reset crosses half the supply
    assert element(tag, "ctimer").split()[1:] == [f"timer_{tag}", "vss", "1p"]
    assert "{1p / reset_delay}" in timer
    reset = element(tag, "breset")
    assert reset.split()[1:3] == [f"reset_{tag}", "vss"]
    assert f"(v(timer_{tag}) - 1) * {{reset_delay / 20n}} + 0.5" in reset
    assert set(re.findall(r"v\((\w+)\)", reset)) == {"release", f"timer_{tag}"}


def test_a_copy_is_measured_only_once_back_in_reset():
    text = control()
    assert "meas tran held_{$cm}_{$sign} when v(reset_{$cm}_{$sign})=0.45 rise=1 from=13.02u" in text
    assert "set held = held_{$cm}_{$sign}" in text
    guard = text.index("if $held < 22.9u")
    assert guard < text.index("meas tran q{$side}_start_{$cm}_{$sign}") < text.index("print kick_fc_p_{$cm}_{$sign}")


# FIGURES
def test_rows_read_the_printed_figures_against_0p05_lsb():
    settings = configuration()
    benches = {bench["name"]: bench for bench in settings["bench"]}
    assert benches["comparator_kickback"]["deck"] == str(DECK.relative_to(ROOT))
    rows = {row["name"]: row for row in settings["spec"]}
    for name, figure in ROWS.items():
        row = rows[name]
        assert row["figure"] == f"comparator_kickback.{figure}"
        assert (row["max"], row["unit"], "min" in row) == (0.05, "LSB", False)
        assert "5.8 pF" in row["about"] and "0.3 us" in row["about"]
    printed = [line.split()[1:] for line in control().splitlines() if line.startswith("print ")]
    assert printed == [list(ROWS.values())]


def test_figures_are_absolute_differences():
    lets = dict(re.findall(r"^let (\w+) = (.+)$", control(), re.MULTILINE))
    sides = lets["step_diff_sides_lsb"]
    assert sorted(re.findall(r"abs\(step_dm_lsb_(\w+)\)", sides)) == sorted(COPIES)
    assert len(re.findall(r"step_dm_lsb_", sides)) == 4
    pairs = [re.findall(r"abs\(step_lsb_([pn])_031_(\w+) - step_lsb_\1_045_\2\)", lets[f"cm_diff_{sign}"])
             for sign in ("pos", "neg")]
    assert pairs == [[("p", "pos"), ("n", "pos")], [("p", "neg"), ("n", "neg")]]
    assert lets["step_diff_cm_lsb"] == "max(cm_diff_pos, cm_diff_neg)"
