import pathlib
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PAIRS = [
    ("signoff/sram16x16.toml", "crossings/sram16x16_crossings.toml"),
    ("signoff/sram_array.toml", "crossings/sram_array_crossings.toml"),
]
BOUND_KEYS = ["min", "max", "stretch", "unit", "statistic"]


def load(name):
    with open(ROOT / name, "rb") as handle:
        return tomllib.load(handle)


def specification_rows(main):
    """Rows of the locked limits and the project rows of the main configuration, by name."""
    rows = {}
    for config in (load(main["include"]), main):
        for row in config.get("spec", []):
            assert row["name"] not in rows
            rows[row["name"]] = row
    return rows


def bounds(row):
    found = {key: row.get(key) for key in BOUND_KEYS}
    found["stretch"] = bool(found["stretch"])
    return found


@pytest.mark.parametrize("main, crossing", PAIRS)
def test_crossings_run_the_signed_off_circuit(main, crossing):
    main, crossing = load(main), load(crossing)
    assert "include" not in crossing
    assert crossing["library"] == main["library"]
    assert crossing.get("cell") == main.get("cell")
    assert crossing["spice"] == main["spice"]
    benches = {bench["name"]: bench for bench in main["bench"]}
    assert crossing["bench"]
    for bench in crossing["bench"]:
        assert bench == benches[bench["name"]]


@pytest.mark.parametrize("main, crossing", PAIRS)
def test_crossing_rows_carry_the_specification_bounds(main, crossing):
    rows = specification_rows(load(main))
    crossing = load(crossing)
    assert crossing["spec"]
    for row in crossing["spec"]:
        assert row["name"] in rows, row["name"]
        reference = rows[row["name"]]
        assert row["figure"] == reference["figure"]
        assert "min" in row or "max" in row, row["name"]
        assert bounds(row) == bounds(reference), row["name"]
        # A crossing is defined by its own supplies and temperature.
        assert "at" not in row, row["name"]
        assert ("samples" in row) == ("samples" in reference), row["name"]


@pytest.mark.parametrize("main, crossing", PAIRS)
def test_crossing_rows_run_at_crossings_only(main, crossing):
    crossing = load(crossing)
    corners = [corner["name"] for corner in crossing["corner"]]
    crossings = [name for name in corners if name != "tt"]
    assert len(crossings) == 4
    for row in crossing["spec"]:
        # A sampled row without corners runs at the typical corner alone.
        default = None if row.get("samples") else corners
        assert row.get("corners", default) == crossings, row["name"]


def test_bounds_differ_when_one_key_differs():
    row = {"name": "split_default", "min": 120, "unit": "mV", "stretch": True}
    assert bounds(row) == bounds(dict(row))
    assert bounds(row) != bounds({**row, "min": 60})
    assert bounds(row) != bounds({**row, "statistic": "sigma"})
    assert bounds(row) != bounds({key: value for key, value in row.items() if key != "stretch"})
    assert bounds(row) != bounds({**row, "max": 120})
