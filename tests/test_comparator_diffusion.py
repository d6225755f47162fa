import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "comparator"))
import diffusion  # noqa: E402
import standalone  # noqa: E402

CASES = ROOT / "tests" / "cases" / "comparator_diffusion"
NOISE_BENCH = ROOT / "benches" / "comparator" / "comparator_noise.sp"
NOISE_LIMIT = 0.3      # LSB rms, the specification's comparator_noise row


def built():
    for path in (diffusion.GDS, diffusion.NETLIST):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make (the build and signoff run signoff/sar_adc.toml) first")


# READING THE EXTRACTED NETLIST
def test_terminal_areas_are_summed_by_net():
    figures = diffusion.extracted(CASES / "two_devices.spice", ("x1", "cs"))
    assert figures["x1"] == pytest.approx((0.425 + 2.0, 3.18 + 10.0))
    assert figures["cs"] == pytest.approx((0.425, 3.18))


@pytest.mark.parametrize("case, message", [
    ("garbled.spice", "can't read the device line"),
    ("no_ad.spice", "gives no ad"),
    ("bad_unit.spice", "can't read"),
    ("empty.spice", "holds no device"),
])
def test_garbled_or_empty_netlist_fails(case, message):
    with pytest.raises(diffusion.DiffusionError, match=message):
        diffusion.extracted(CASES / case, ("x1",))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(diffusion.DiffusionError, match="can't read"):
        diffusion.extracted(tmp_path / "none.spice", ("x1",))


def test_the_largest_terminal_takes_off_the_excess(tmp_path):
    text = diffusion.as_drawn(CASES / "two_devices.spice", {"x1": (1.425, 8.18)})
    (tmp_path / "fixed.spice").write_text(text)
    assert diffusion.extracted(tmp_path / "fixed.spice", ("x1",))["x1"] == pytest.approx((1.425, 8.18))
    assert "as=1p ps=5u" in text.splitlines()[1]


def test_an_excess_no_terminal_can_take_fails():
    with pytest.raises(diffusion.DiffusionError, match="can't take off"):
        diffusion.as_drawn(CASES / "two_devices.spice", {"x1": (0.1, 1.0)})


# THE COMPARATOR
def test_drawn_diffusion_of_a_missing_net_fails():
    built()
    with pytest.raises(diffusion.DiffusionError, match="labels no net"):
        diffusion.drawn(diffusion.GDS, ("nowhere",))


def test_common_source_is_extracted_as_drawn():
    built()
    drawn = diffusion.drawn(diffusion.GDS, ("cs",))["cs"]
    assert diffusion.extracted(diffusion.NETLIST, ("cs",))["cs"] == pytest.approx(drawn, rel=0.01)


@pytest.mark.xfail(strict=True, reason="listed miss: tool: signoff's pex gives one neutralisation unit on each "
                                       "drain a source of 26.5 um2 and 340 um, so x1 and x2 carry 2.64 times the "
                                       "drawn diffusion area and 3.95 times its perimeter (37.1 against 14.0 um2)")
@pytest.mark.parametrize("net", ["x1", "x2"])
def test_drains_are_extracted_as_drawn(net):
    built()
    drawn = diffusion.drawn(diffusion.GDS, (net,))[net]
    assert diffusion.extracted(diffusion.NETLIST, (net,))[net] == pytest.approx(drawn, rel=0.1)


def test_noise_row_holds_with_the_drains_as_drawn(tmp_path):
    """The stand-in for the tool row: the extra junction on the drains lowers the noise, so the noise row is
    held again at its worst corner on a copy with the drains' diffusion as drawn."""
    built()
    figures = diffusion.drawn(diffusion.GDS, ("x1", "x2"))
    netlist = tmp_path / "comparator.spice"
    netlist.write_text(diffusion.as_drawn(diffusion.NETLIST, figures))
    folder = tmp_path / "noise"
    standalone.run(NOISE_BENCH, "ff_hot", folder, netlist=netlist)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP="85", SIGNOFF_VDD="0.9",
                       SIGNOFF_CORNER="ff_hot")
    done = subprocess.run(["python3", str(ROOT / "benches" / "comparator" / "noise_post.py")], cwd=folder,
                          env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    noise = standalone.printed(done.stdout, "noise_lsb")
    assert 0 < noise < NOISE_LIMIT
