from pathlib import Path

import pytest

from arc_effort import pins

ROOT = Path(__file__).resolve().parents[1]


def test_installed_versions_equal_the_pins():
    problems = pins.differences(pins.read(ROOT / "constraints.txt"), pins.installed())
    assert problems == []


def test_numpy_and_scipy_are_pinned():
    pinned = pins.read(ROOT / "constraints.txt")
    assert {"numpy", "scipy", "inspice", "jinja2", "matplotlib"} <= set(pinned)


def test_a_version_off_its_pin_a_missing_package_and_an_unpinned_one_are_named():
    pinned = {"numpy": ("numpy", "2.4.6"), "scipy": ("scipy", "1.17.1")}
    found = {"numpy": ("numpy", "2.4.7"), "pyyaml": ("PyYAML", "6.0.5")}
    assert pins.differences(pinned, found) == ["numpy is 2.4.7, pinned at 2.4.6",
                                               "scipy is pinned at 1.17.1 but not installed",
                                               "PyYAML 6.0.5 is installed but not pinned"]
    assert pins.differences(pinned, {"numpy": ("numpy", "2.4.6"), "scipy": ("SciPy", "1.17.1")}) == []


def test_written_pins_read_back(tmp_path):
    path = tmp_path / "constraints.txt"
    path.write_text(pins.text({"jinja2": ("Jinja2", "3.1.6"), "numpy": ("numpy", "2.4.6")}))
    assert pins.read(path) == {"jinja2": ("Jinja2", "3.1.6"), "numpy": ("numpy", "2.4.6")}


@pytest.mark.parametrize("content, message", [
    ("numpy>=2.0\n", "not NAME==VERSION"),
    ("numpy==2.4.6\nNumPy==2.4.6\n", "pinned twice"),
    ("# nothing\n", "pins nothing"),
])
def test_garbled_pins_fail(tmp_path, content, message):
    path = tmp_path / "constraints.txt"
    path.write_text(content)
    with pytest.raises(pins.PinError, match=message):
        pins.read(path)


def test_missing_pins_fail(tmp_path):
    with pytest.raises(pins.PinError, match="missing"):
        pins.read(tmp_path / "constraints.txt")
