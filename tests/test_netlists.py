import functools
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEAVES = sorted((ROOT / "build" / "xschem").glob("*.spice"))
LEVELS = sorted((ROOT / "spice").glob("*.spice"))
ALLOWED_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "cparasitic"}


def elements(path):
    """Each element line of a netlist, with its model or cell name (None for a non-X element)."""
    text = path.read_text().replace("\n+", " ")
    for line in text.split("\n"):
        line = line.strip()
        if line and line[0] not in "*." and not line.lower().startswith("x"):
            yield line, None
        elif line.lower().startswith("x"):
            words = [word for word in line.split() if "=" not in word]
            yield line, words[-1]


@functools.lru_cache(maxsize=None)
def own_cells():
    names = set()
    for path in LEAVES + LEVELS:
        names |= set(re.findall(r"(?im)^\.subckt\s+(\S+)", path.read_text()))
    return frozenset(name.lower() for name in names)


def foreign_elements(path, own):
    """Lines that are neither a kit device of ALLOWED_MODELS nor one of the project's cells."""
    return [line for line, model in elements(path)
            if model is None or not (model.lower() in ALLOWED_MODELS or model.lower() in own)]


def sizing_faults(path):
    """Kit devices with junction areas given by hand, and any element with a multiplier."""
    faults = []
    for line, model in elements(path):
        values = dict(word.lower().split("=", 1) for word in line.split() if "=" in word)
        if model and model.lower().startswith("sg13_lv") and {"as", "ad", "ps", "pd"} & values.keys():
            faults.append(line)
        elif values.get("m", "1") != "1":
            faults.append(line)
    return faults


def test_leaf_netlists_are_built():
    assert len(LEAVES) >= 10, "run make netlists first"


@pytest.mark.parametrize("path", LEAVES + LEVELS, ids=lambda path: path.name)
def test_only_kit_devices_and_own_cells(path):
    assert foreign_elements(path, own_cells()) == [], path.name


@pytest.mark.parametrize("path", LEAVES + LEVELS, ids=lambda path: path.name)
def test_junction_areas_left_to_the_kit_and_no_multiplier(path):
    assert sizing_faults(path) == [], path.name


def test_checks_catch_an_ideal_element(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt bad A B\nr1 A B 1k\nxm1 A B B B sg13_lv_nmos w=1u l=0.13u m=2\n"
                   "xm2 A B B B sg13_lv_nmos w=1u l=0.13u as=1p\n.ends\n")
    assert foreign_elements(bad, frozenset()) == ["r1 A B 1k"]
    assert sizing_faults(bad) == ["xm1 A B B B sg13_lv_nmos w=1u l=0.13u m=2",
                                  "xm2 A B B B sg13_lv_nmos w=1u l=0.13u as=1p"]
