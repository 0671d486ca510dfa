import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEAVES = sorted((ROOT / "build" / "xschem").glob("*.spice"))
LEVELS = sorted((ROOT / "spice").glob("*.spice"))
ALLOWED_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "cparasitic"}


def elements(path):
    text = path.read_text().replace("\n+", " ")
    for line in text.split("\n"):
        line = line.strip()
        if line and line[0] not in "*." and not line.lower().startswith("x"):
            yield line, None
        elif line.lower().startswith("x"):
            words = [word for word in line.split() if "=" not in word]
            yield line, words[-1]


def subcircuit_names():
    names = set()
    for path in LEAVES + LEVELS:
        names |= set(re.findall(r"(?im)^\.subckt\s+(\S+)", path.read_text()))
    return {name.lower() for name in names}


def test_leaf_netlists_are_built():
    assert len(LEAVES) >= 10, "run make netlists first"


@pytest.mark.parametrize("path", LEAVES + LEVELS, ids=lambda path: path.name)
def test_only_kit_devices_and_own_cells(path):
    own = subcircuit_names()
    for line, model in elements(path):
        assert model is not None, f"{path.name}: element that is not a kit device or cell: {line}"
        assert model.lower() in ALLOWED_MODELS or model.lower() in own, f"{path.name}: {line}"


@pytest.mark.parametrize("path", LEAVES + LEVELS, ids=lambda path: path.name)
def test_junction_areas_left_to_the_kit_and_no_multiplier(path):
    for line, model in elements(path):
        values = dict(word.lower().split("=", 1) for word in line.split() if "=" in word)
        if model and model.lower().startswith("sg13_lv"):
            assert not {"as", "ad", "ps", "pd"} & values.keys(), f"{path.name}: {line}"
        assert values.get("m", "1") == "1", f"{path.name}: {line}"


def test_checks_catch_an_ideal_element(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt bad A B\nr1 A B 1k\nxm1 A B B B sg13_lv_nmos w=1u l=0.13u m=2\n.ends\n")
    found = list(elements(bad))
    assert found[0][1] is None
    assert "m=2" in found[1][0]
