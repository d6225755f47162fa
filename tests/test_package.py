import shutil
import subprocess
import sys
import tomllib
import zipfile
from email.parser import Parser
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


class PackageError(AssertionError):
    pass


def modules(root):
    """Every source file of the mouldkit package under `root`, as a path inside the wheel."""
    found = sorted(path.relative_to(root).as_posix() for path in (root / "mouldkit").rglob("*.py")
                   if "__pycache__" not in path.parts)
    if not found:
        raise PackageError(f"{root} holds no mouldkit sources")
    return found


def build_wheel(source, folder):
    """The wheel of `source` built into `folder` from a copy of what pip reads, with no index and no network."""
    copy = Path(folder, "source")
    copy.mkdir(parents=True)
    for name in ("pyproject.toml", "README.md"):
        shutil.copy(source / name, copy / name)
    shutil.copytree(source / "mouldkit", copy / "mouldkit", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run([sys.executable, "-m", "pip", "wheel", "--quiet", "--no-deps", "--no-index",
                           "--no-build-isolation", "--wheel-dir", str(Path(folder, "wheel")), str(copy)],
                          capture_output=True, text=True, timeout=600)
    wheels = sorted(Path(folder, "wheel").glob("*.whl"))
    if done.returncode or len(wheels) != 1:
        raise PackageError(f"pip wheel exited with {done.returncode} and left {len(wheels)} wheels: "
                           f"{(done.stdout + done.stderr)[-1500:]}")
    return wheels[0]


def check_wheel(wheel, project, sources):
    """Raises unless the wheel holds exactly `sources` as mouldkit's files and the project's name, version and pins."""
    with zipfile.ZipFile(wheel) as archive:
        names = archive.namelist()
        metadata = [name for name in names if name.endswith(".dist-info/METADATA")]
        if len(metadata) != 1:
            raise PackageError(f"{wheel.name} has {len(metadata)} METADATA files")
        fields = Parser().parsestr(archive.read(metadata[0]).decode())
    packaged = sorted(name for name in names if not name.split("/")[0].endswith(".dist-info"))
    if missing := sorted(set(sources) - set(packaged)):
        raise PackageError(f"{wheel.name} lacks {', '.join(missing)}")
    if extra := sorted(set(packaged) - set(sources)):
        raise PackageError(f"{wheel.name} also holds {', '.join(extra[:10])}")

    wanted = {"Name": project["name"], "Version": project["version"], "Requires-Python": project["requires-python"]}
    for key, value in wanted.items():
        if fields[key] != value:
            raise PackageError(f"{wheel.name} gives {key} {fields[key]!r}, not {value!r}")
    pins = list(project["dependencies"])
    for name, packages in project["optional-dependencies"].items():
        pins += [f'{package}; extra == "{name}"' for package in packages]
    if sorted(fields.get_all("Requires-Dist") or []) != sorted(pins):
        raise PackageError(f"{wheel.name} requires {fields.get_all('Requires-Dist')}, not {pins}")


# THE CHECKOUT'S WHEEL
@pytest.fixture(scope="module")
def project():
    return tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]


@pytest.fixture(scope="module")
def wheel(tmp_path_factory):
    return build_wheel(ROOT, tmp_path_factory.mktemp("package"))


def test_wheel_holds_every_module_and_the_pins(wheel, project):
    sources = modules(ROOT)
    assert "mouldkit/klayout_pcells.py" in sources
    check_wheel(wheel, project, sources)


def test_pins_are_exact(project):
    for package in project["dependencies"] + project["optional-dependencies"]["test"]:
        assert package.count("==") == 1, package


# A WHEEL THAT IS WRONG
def repack(wheel, folder, drop=(), add=None, metadata=None):
    target = Path(folder, wheel.name)
    with zipfile.ZipFile(wheel) as source, zipfile.ZipFile(target, "w") as archive:
        for name in source.namelist():
            if name in drop:
                continue
            data = source.read(name)
            if metadata and name.endswith(".dist-info/METADATA"):
                data = metadata(data.decode()).encode()
            archive.writestr(name, data)
        if add:
            archive.writestr(add, "")
    return target


@pytest.mark.parametrize("change, says", [
    (dict(drop=("mouldkit/klayout_pcells.py",)), "lacks mouldkit/klayout_pcells.py"),
    (dict(drop=("mouldkit/rules/__init__.py",)), "lacks mouldkit/rules/__init__.py"),
    (dict(add="tests/test_pairs.py"), "also holds tests/test_pairs.py"),
    (dict(metadata=lambda text: text.replace("Version: 0.1.0", "Version: 1.0.0")), "Version"),
    (dict(metadata=lambda text: text.replace("numpy==2.4.6", "numpy>=2")), "requires"),
    (dict(metadata=lambda text: text.replace('Requires-Dist: pytest==9.2.0; extra == "test"\n', "")), "requires"),
], ids=["klayout script missing", "subpackage missing", "tests packaged", "other version", "loose pin",
        "test extra missing"])
def test_wrong_wheel_is_refused(wheel, project, tmp_path, change, says):
    with pytest.raises(PackageError, match=says):
        check_wheel(repack(wheel, tmp_path, **change), project, modules(ROOT))


def test_garbled_wheel_is_refused(project, tmp_path):
    garbled = tmp_path / "mouldkit-1.0.0-py3-none-any.whl"
    garbled.write_text("not a zip archive")
    with pytest.raises(zipfile.BadZipFile):
        check_wheel(garbled, project, modules(ROOT))


def test_source_without_mouldkit_is_refused(tmp_path):
    (tmp_path / "mouldkit").mkdir()
    with pytest.raises(PackageError, match="no mouldkit sources"):
        modules(tmp_path)
