import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import primitives_datasheet as datasheet  # noqa: E402
from primitives_datasheet import DatasheetError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "datasheet"
CONFIG = {"library": {"cells": ["cell_a"]},
          "spec": [{"name": "offset_a", "about": "offset", "max": 3.0, "unit": "mV", "samples": 30, "statistic": "sigma"},
                   {"name": "systematic_b", "about": "error", "max": 0.05, "unit": "unit"}]}
LIMITS = {"corner": [{"name": "tt"}, {"name": "ss_cold"}]}


def built(config=CONFIG, limits=LIMITS):
    return datasheet.datasheet(config, limits, datasheet.read_values(CASES / "values.csv"),
                               datasheet.read_figures(CASES / "report.json"))


def test_every_row_and_cell_is_written_with_its_corners():
    text = built()
    assert text.startswith(".. Written by benches/primitives_datasheet.py")
    for words in ("   * - offset_a\n     - offset\n     - at most 3.0 mV\n     - sigma of 30 samples\n     - 1.5\n     - 2.5",
                  "   * - systematic_b\n     - error\n     - at most 0.05 unit\n     - nominal\n     - 0.01\n     - 0.02",
                  "   * - cell_a\n     - 10.5\n     - 2.25"):
        assert words in text


def test_a_row_missing_at_a_corner_fails():
    with pytest.raises(DatasheetError, match="no offset_a at ff_hot"):
        built(limits={"corner": [{"name": "tt"}, {"name": "ff_hot"}]})


def test_a_cell_without_figures_fails():
    with pytest.raises(DatasheetError, match="cell_b"):
        built(config=dict(CONFIG, library={"cells": ["cell_a", "cell_b"]}))


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit,netlist\noffset_a,tt,1.5 mV,mV,layout\n", "not a number"),
    ("row,where,value\noffset_a,tt,1.5\n", "header"),
    ("row,where,value,unit,netlist\noffset_a,tt,1.5,mV\n", "4 fields"),
    ("row,where,value,unit,netlist\noffset_a,tt,1.5,mV,layout\noffset_a,tt,1.6,mV,layout\n", "twice"),
])
def test_garbled_values_fail(tmp_path, text, message):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(tmp_path / "values.csv")


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(DatasheetError, match="can't read"):
        datasheet.read_values(tmp_path / "none.csv")
    (tmp_path / "report.json").write_text("{")
    with pytest.raises(DatasheetError, match="can't read"):
        datasheet.read_figures(tmp_path / "report.json")
    (tmp_path / "report.json").write_text('{"checks": []}')
    with pytest.raises(DatasheetError, match="no figures"):
        datasheet.read_figures(tmp_path / "report.json")
    assert datasheet.main(["--report", str(tmp_path), "--out", str(tmp_path / "out.inc")]) == 1
    assert not (tmp_path / "out.inc").exists()


def test_committed_datasheet_holds_every_row_of_the_configuration():
    text = (Path(__file__).resolve().parents[1] / "doc/primitives_datasheet.inc").read_text()
    config = datasheet.read_toml(datasheet.CONFIG)
    for spec in config["spec"]:
        assert f"   * - {spec['name']}\n" in text, spec["name"]
    for cell in config["library"]["cells"]:
        assert f"   * - {cell}\n" in text, cell
