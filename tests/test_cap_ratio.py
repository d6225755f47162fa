import sys
from pathlib import Path

import pytest

from mouldkit import build, caps, wiring

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import mismatch  # noqa: E402

CASES = Path(__file__).parent / "cases" / "pair_wiring"
EXTRACTED = Path("build/signoff/primitives/netlists")
SIGNOFF_VALUES = Path("build/signoff/primitives/spec/values.csv")

# The kit's cap_cmim at tt: 1.5 fF/um2 over 2 x 2 um and 40 aF/um over its 8 um of edge.
UNIT_FF = 1.5 * 4 + 0.040 * 8


def test_coupling_is_the_same_in_both_orders():
    assert wiring.coupling(CASES / "halves.spice", "b", "d2") == pytest.approx(1.2)
    assert wiring.coupling(CASES / "halves.spice", "d2", "b") == pytest.approx(1.2)
    assert wiring.coupling(CASES / "halves.spice", "d1", "d2") == 0


def test_coupling_of_a_garbled_or_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="garbled.spice:4"):
        wiring.coupling(CASES / "garbled.spice", "d1", "b")
    with pytest.raises(FileNotFoundError):
        wiring.coupling(tmp_path / "none.spice", "d1", "b")


def systematic_by_hand(netlist, sizes):
    """Largest |C(group) / C(mean unit) - units| from the kit's unit and the extracted wiring to the top plate."""
    total = {net: size * UNIT_FF + wiring.coupling(netlist, net, caps.TOP) for net, size in sizes.items()}
    mean = sum(total.values()) / sum(sizes.values())
    return max(abs(total[net] / mean - size) for net, size in sizes.items())


@pytest.mark.parametrize("name", ["cap_array_small", "cap_array_7bit"])
def test_systematic_row_matches_a_hand_sum_of_the_extracted_wiring(name):
    sizes = next(parameters["sizes"] for cell, _, parameters in build.CELLS if cell == name)
    hand = systematic_by_hand(EXTRACTED / f"{name}.spice", sizes)
    found = mismatch.read_values(SIGNOFF_VALUES)[f"systematic_{name}", "tt"]
    assert found == pytest.approx(hand, abs=0.002)
