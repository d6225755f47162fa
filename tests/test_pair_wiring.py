from pathlib import Path

import pytest

from mouldkit import build, pairs, wiring

CASES = Path(__file__).parent / "cases" / "pair_wiring"
EXTRACTED = Path("build/signoff/primitives/netlists")


def test_totals_follow_each_unit_suffix():
    totals = wiring.net_capacitance(CASES / "halves.spice")
    assert totals["d1"] == pytest.approx(1.0)
    assert totals["d2"] == pytest.approx(1.2)
    assert totals["g2"] == pytest.approx(2.0)
    assert totals["s"] == pytest.approx(4.0)


def test_imbalance_is_the_same_in_both_orders():
    totals = wiring.net_capacitance(CASES / "halves.spice")
    assert wiring.imbalance(totals, "d1", "d2") == pytest.approx(0.2 / 1.1)
    assert wiring.imbalance(totals, "d2", "d1") == pytest.approx(0.2 / 1.1)
    assert wiring.imbalance(totals, "g1", "g2") == 0.0


def test_garbled_missing_and_unknown_inputs_fail(tmp_path):
    with pytest.raises(ValueError, match="garbled.spice:4"):
        wiring.net_capacitance(CASES / "garbled.spice")
    with pytest.raises(FileNotFoundError):
        wiring.net_capacitance(tmp_path / "none.spice")
    (tmp_path / "empty.spice").write_text(".subckt pair d1 d2\n.ends\n")
    with pytest.raises(ValueError, match="no wiring capacitor"):
        wiring.net_capacitance(tmp_path / "empty.spice")
    with pytest.raises(KeyError):
        wiring.imbalance(wiring.net_capacitance(CASES / "halves.spice"), "d1", "nokit")


# ABBA with one dummy puts both B drains face to face and each A drain beside a B source, so the A drain
# couples more to s.
MISSES = {("pair_id_nmos_lv", "d1"): "listed miss: d1 carries about 20 % more wiring than d2 in ABBA"}


def cases():
    for name, generator, _ in build.CELLS:
        if generator not in (pairs.interdigitated, pairs.common_centroid):
            continue
        for nets in (("d1", "d2"), ("g1", "g2")):
            reason = MISSES.get((name, nets[0]))
            marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
            yield pytest.param(name, nets, marks=marks, id=f"{name}-{nets[0]}{nets[1]}")


@pytest.mark.parametrize("cell, nets", list(cases()))
def test_halves_carry_equal_wiring(cell, nets):
    totals = wiring.net_capacitance(EXTRACTED / f"{cell}.spice")
    assert wiring.imbalance(totals, *nets) <= 0.10
