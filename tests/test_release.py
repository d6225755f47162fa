import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


class ReleaseError(AssertionError):
    pass


# VERSION AGAINST THE PENDING LIST
def pending_rows(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReleaseError(f"can't read {path}: {error.strerror}") from None
    return [line for line in text.splitlines() if line.strip()]


def check_version(version, rows):
    """Raises unless the version is 0.x while the pending list holds a row."""
    match = re.fullmatch(r"(\d+)\.(\d+)\.(\d+)", version)
    if not match:
        raise ReleaseError(f"version {version!r} is not MAJOR.MINOR.PATCH")
    if rows and int(match[1]) != 0:
        raise ReleaseError(f"version {version} would be a release, but signoff/pending holds {len(rows)} rows")


def test_checkout_version_is_0_x_while_rows_are_pending():
    version = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]["version"]
    check_version(version, pending_rows(ROOT / "signoff/pending"))


def test_release_version_with_a_pending_row_fails():
    check_version("0.1.0", ["row"])
    check_version("0.10.0", ["row"])
    check_version("1.0.0", [])
    for version in ("1.0.0", "10.0.0"):
        with pytest.raises(ReleaseError, match="would be a release"):
            check_version(version, ["row"])


def test_garbled_version_or_missing_pending_list_fails(tmp_path):
    for version in ("1.0", "v0.1.0", "0.1.0rc1", ""):
        with pytest.raises(ReleaseError, match="not MAJOR.MINOR.PATCH"):
            check_version(version, [])
    with pytest.raises(ReleaseError, match="can't read"):
        pending_rows(tmp_path / "pending")
    (tmp_path / "blank").write_text("\n  \n")
    assert pending_rows(tmp_path / "blank") == []


# LISTED MISSES IN THE README
COLLECT = """
import json, sys
import pytest

class Misses:
    found = []

    def pytest_collection_modifyitems(self, items):
        for item in items:
            for mark in item.iter_markers("xfail"):
                self.found.append([item.nodeid, mark.kwargs.get("reason"), mark.kwargs.get("strict")])

misses = Misses()
status = pytest.main(["-q", "--collect-only", "-p", "no:cacheprovider", "tests"], plugins=[misses])
print("MISSES " + json.dumps(misses.found))
sys.exit(status)
"""


def collected_misses(root=ROOT):
    """{test id: reason} of every xfail case that pytest collects under tests/, each strict and a listed miss."""
    done = subprocess.run([sys.executable, "-c", COLLECT], cwd=root, capture_output=True, text=True, timeout=300)
    lines = [line for line in done.stdout.splitlines() if line.startswith("MISSES ")]
    if done.returncode or len(lines) != 1:
        raise ReleaseError(f"collecting the tests exited with {done.returncode}: {(done.stdout + done.stderr)[-1500:]}")
    found = {}
    for nodeid, reason, strict in json.loads(lines[0][len("MISSES "):]):
        if strict is not True or not str(reason).startswith("listed miss: "):
            raise ReleaseError(f"{nodeid} is xfail without strict=True and a reason that starts 'listed miss: '")
        found[nodeid] = reason
    return found


def readme_misses(text):
    """{test id: reason} of the table under the README's "Listed misses" heading."""
    section = re.search(r"(?ms)^## Listed misses\n(.*?)(?=^## |\Z)", text)
    if not section:
        raise ReleaseError("the README has no section 'Listed misses'")
    rows = [line for line in section[1].splitlines() if line.startswith("|")]
    if rows[:2] != ["| Test | Reason |", "|---|---|"]:
        raise ReleaseError("the section 'Listed misses' has no table with the header | Test | Reason |")
    found = {}
    for line in rows[2:]:
        match = re.fullmatch(r"\| `([^`|]+)` \| ([^|]+?) \|", line)
        if not match or match[1] in found:
            raise ReleaseError(f"README row {line!r} is not | `test id` | reason |, or repeats a test")
        found[match[1]] = match[2]
    return found


@pytest.fixture(scope="module")
def misses():
    return collected_misses()


def test_readme_lists_every_listed_miss_with_its_reason(misses):
    assert misses, "no listed miss was collected"
    assert readme_misses((ROOT / "README.md").read_text()) == misses


def test_readme_with_a_row_dropped_or_garbled_fails(misses):
    text = (ROOT / "README.md").read_text()
    first = next(iter(misses))
    row = f"| `{first}` | {misses[first]} |\n"
    assert row in text
    assert readme_misses(text.replace(row, "")) != misses
    with pytest.raises(ReleaseError, match="is not"):
        readme_misses(text.replace(row, row + row))
    with pytest.raises(ReleaseError, match="is not"):
        readme_misses(text.replace(row, row.replace("`", "")))
    with pytest.raises(ReleaseError, match="no section"):
        readme_misses(text.replace("## Listed misses", "## Misses"))
    with pytest.raises(ReleaseError, match="no table"):
        readme_misses(text.replace("| Test | Reason |", "| Case | Reason |"))


def test_loose_xfail_is_refused(tmp_path):
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests/test_case.py").write_text(
        "import pytest\n\n\n@pytest.mark.xfail(reason='listed miss: loose')\ndef test_case():\n    assert False\n")
    with pytest.raises(ReleaseError, match="without strict=True"):
        collected_misses(tmp_path)
    (tmp_path / "tests/test_case.py").write_text("import nokit_module\n")
    with pytest.raises(ReleaseError, match="exited with"):
        collected_misses(tmp_path)
