import json
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
HEADING = "Using the library"
FENCE = re.compile(r"^```python[ \t]*\n(.*?)^```[ \t]*$", re.M | re.S)


class ExampleError(AssertionError):
    pass


# EXAMPLE FROM THE README
def example_code(text):
    """The one python block of the README, which must sit in the section under HEADING."""
    blocks = list(FENCE.finditer(text))
    if len(blocks) != 1:
        raise ExampleError(f"the README holds {len(blocks)} python blocks, not one")
    headings = [match for match in re.finditer(r"^(#{1,6})[ \t]+(.+?)[ \t]*$", text, re.M)
                if match.start() < blocks[0].start()]
    if not headings or headings[-1][2] != HEADING:
        found = headings[-1][2] if headings else "no heading"
        raise ExampleError(f"the README's python block is under {found!r}, not {HEADING!r}")
    return blocks[0][1]


def run_example(code, folder, out="out"):
    """Runs the example in `folder` with `out` on its command line, on this checkout's mouldkit."""
    folder = Path(folder)
    (folder / "example.py").write_text(code)
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    try:
        done = subprocess.run([sys.executable, "example.py", out], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, PYTHONPATH=path), timeout=900)
    except subprocess.TimeoutExpired:
        raise ExampleError("the example did not finish within 900 s") from None
    if done.returncode:
        raise ExampleError(f"the example exited with {done.returncode}: {(done.stdout + done.stderr)[-1500:]}")
    return folder / out


def written_cell(folder):
    """The cell whose GDS, SPICE subcircuit and matched groups the example wrote under `folder`."""
    folder = Path(folder)
    groups = sorted(folder.glob("groups/*.json"))
    if len(groups) != 1:
        raise ExampleError(f"{folder}/groups holds {len(groups)} JSON files, not one")
    try:
        cell = json.loads(groups[0].read_text())["cell"]
    except (ValueError, KeyError, TypeError) as error:
        raise ExampleError(f"{groups[0]} names no cell: {error!r}") from None
    if cell != groups[0].stem:
        raise ExampleError(f"{groups[0]} names the cell {cell!r}")

    gds = folder / "gds" / f"{cell}.gds"
    try:
        library = gdstk.read_gds(str(gds))
    except (OSError, RuntimeError) as error:
        raise ExampleError(f"gdstk can't read {gds}: {error}") from None
    if cell not in [top.name for top in library.top_level()]:
        raise ExampleError(f"{gds} has no top cell {cell}")
    if library[cell].bounding_box() is None:
        raise ExampleError(f"{gds} holds an empty {cell}")

    spice = folder / "spice" / f"{cell}.spice"
    if not spice.is_file() or not re.search(rf"(?m)^\.subckt {re.escape(cell)}( |$)", spice.read_text()):
        raise ExampleError(f"{spice} has no .subckt {cell} line")
    return cell


# THE README'S OWN EXAMPLE
@pytest.fixture(scope="module")
def written(tmp_path_factory):
    code = example_code((ROOT / "README.md").read_text())
    return run_example(code, tmp_path_factory.mktemp("readme"))


def test_readme_example_writes_gds_spice_and_groups(written):
    assert written_cell(written) == "input_pair"


def test_readme_example_passes_the_layout_rules(written):
    done = subprocess.run([sys.executable, "-m", "mouldkit.rules", str(written / "gds"), str(written / "groups")],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.strip().splitlines()[-1].startswith("rules PASS")


# FINDING THE BLOCK
BLOCK = "```python\nprint('x')\n```\n"


def test_block_under_the_heading_is_found():
    assert example_code(f"# mouldkit\n\n## {HEADING}\n\nText.\n\n{BLOCK}\n## Sign-off\n") == "print('x')\n"


@pytest.mark.parametrize("text", [
    f"# mouldkit\n\n## {HEADING}\n\nNo code.\n",
    f"# mouldkit\n\n## {HEADING}\n\n```\nprint('x')\n```\n",
    f"# mouldkit\n\n## {HEADING}\n\n{BLOCK}\n{BLOCK}",
    f"# mouldkit\n\n## {HEADING}\n\n{BLOCK}\n## Sign-off\n\n{BLOCK}",
    f"# mouldkit\n\n## Sign-off\n\n{BLOCK}",
    BLOCK,
], ids=["no block", "untagged block", "two blocks", "second block elsewhere", "other heading", "no heading"])
def test_missing_or_extra_block_is_refused(text):
    with pytest.raises(ExampleError):
        example_code(text)


# RUNNING AND JUDGING
def test_failing_example_is_refused(tmp_path):
    with pytest.raises(ExampleError, match="exited with 1"):
        run_example("from mouldkit import pairs\npairs.common_centroid('lv_pmos', 1.25, 0.5, rows=('AB',))\n",
                    tmp_path)


def test_example_that_writes_nothing_is_refused(tmp_path):
    with pytest.raises(ExampleError, match="0 JSON files"):
        written_cell(run_example("print('nothing')\n", tmp_path))


def fake_outputs(folder, gds=None, spice=".subckt cell d1 d2\n.ends\n", groups='{"cell": "cell"}'):
    for name, text in (("gds/cell.gds", gds), ("spice/cell.spice", spice), ("groups/cell.json", groups)):
        if text is None:
            continue
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        if isinstance(text, bytes):
            path.write_bytes(text)
        else:
            path.write_text(text)


def good_gds(folder):
    library = gdstk.Library()
    library.new_cell("cell").add(gdstk.rectangle((0, 0), (1, 1)))
    library.write_gds(str(folder / "good.gds"))
    return (folder / "good.gds").read_bytes()


def test_fake_outputs_pass(tmp_path):
    fake_outputs(tmp_path, gds=good_gds(tmp_path))
    assert written_cell(tmp_path) == "cell"


@pytest.mark.parametrize("change, says", [
    (dict(gds=None), "can't read"),
    (dict(gds=b"not a gds file"), "can't read"),
    (dict(spice=None), "no .subckt"),
    (dict(spice="* cell\n.subckt cellar d1\n.ends\n"), "no .subckt"),
    (dict(groups='{"cell": "cell"'), "names no cell"),
    (dict(groups='{"groups": []}'), "names no cell"),
    (dict(groups='{"cell": "other"}'), "names the cell"),
], ids=["gds missing", "gds garbled", "spice missing", "subckt of another cell", "json garbled", "json without cell",
        "json of another cell"])
def test_missing_or_garbled_output_is_refused(tmp_path, change, says):
    fake_outputs(tmp_path, **{"gds": good_gds(tmp_path), **change})
    with pytest.raises(ExampleError, match=says):
        written_cell(tmp_path)


def test_gds_without_the_cell_is_refused(tmp_path):
    library = gdstk.Library()
    library.new_cell("other").add(gdstk.rectangle((0, 0), (1, 1)))
    library.write_gds(str(tmp_path / "other.gds"))
    fake_outputs(tmp_path, gds=(tmp_path / "other.gds").read_bytes())
    with pytest.raises(ExampleError, match="no top cell"):
        written_cell(tmp_path)
