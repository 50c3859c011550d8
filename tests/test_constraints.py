import re
from importlib.metadata import distributions, version
from pathlib import Path

import pytest

CONSTRAINTS = Path(__file__).resolve().parents[1] / "constraints.txt"
PIN = re.compile(r"([A-Za-z0-9][A-Za-z0-9._-]*)==([A-Za-z0-9.!+_-]+)")
UNPINNED = {"bondbreak", "pip", "setuptools"}


def canonical(name):
    return re.sub(r"[-_.]+", "-", name).lower()


def read_pins(path):
    pins = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line or line.startswith("#"):
            continue
        match = PIN.fullmatch(line)
        if match is None:
            raise ValueError(f"{path.name}:{number}: not name==version: {line!r}")
        pins[canonical(match[1])] = match[2]
    if not pins:
        raise ValueError(f"{path.name}: no pins")
    return pins


def test_numpy_scipy_and_lmfit_are_the_pinned_versions():
    pins = read_pins(CONSTRAINTS)
    names = ["numpy", "scipy", "lmfit"]
    assert [version(name) for name in names] == [pins[name] for name in names]


def test_every_installed_distribution_is_pinned_at_its_version():
    pins = read_pins(CONSTRAINTS)
    installed = {(canonical(d.metadata["Name"]), d.version) for d in distributions()}
    off = sorted((name, have, pins.get(name)) for name, have in installed
                 if name not in UNPINNED and pins.get(name) != have)
    assert off == [], "(name, installed, pinned)"


def test_reader_takes_names_in_any_spelling(tmp_path):
    path = tmp_path / "constraints.txt"
    path.write_text("# generated\npsf_utils==1.11\nPygments==2.21.0\n")
    assert read_pins(path) == {"psf-utils": "1.11", "pygments": "2.21.0"}


@pytest.mark.parametrize("line", ["numpy>=2.4", "numpy==", "numpy 2.4.6", "bondbreak @ file:///work/main"])
def test_garbled_line_fails(tmp_path, line):
    path = tmp_path / "constraints.txt"
    path.write_text(f"# generated\nscipy==1.17.1\n{line}\n")
    with pytest.raises(ValueError, match="constraints.txt:3: not name==version"):
        read_pins(path)


def test_file_without_pins_fails(tmp_path):
    path = tmp_path / "constraints.txt"
    path.write_text("# generated\n")
    with pytest.raises(ValueError, match="no pins"):
        read_pins(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_pins(tmp_path / "constraints.txt")
