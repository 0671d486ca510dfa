import pathlib
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PAIRS = [
    ("signoff/sram16x16.toml", "signoff/sram16x16_crossings.toml"),
    ("signoff/sram_array.toml", "signoff/sram_array_crossings.toml"),
]


def load(name):
    with open(ROOT / name, "rb") as handle:
        return tomllib.load(handle)


@pytest.mark.parametrize("main, crossing", PAIRS)
def test_crossings_run_the_signed_off_circuit(main, crossing):
    main, crossing = load(main), load(crossing)
    assert crossing["library"] == main["library"]
    assert crossing["spice"] == main["spice"]
    benches = {bench["name"]: bench for bench in main["bench"]}
    for bench in crossing["bench"]:
        assert bench == benches[bench["name"]]


@pytest.mark.parametrize("main, crossing", PAIRS)
def test_crossing_rows_are_specification_rows(main, crossing):
    names = {row["name"] for row in load(main).get("spec", [])}
    names |= {row["name"] for row in load(main.replace(".toml", ".limits.toml"))["spec"]}
    for row in load(crossing)["spec"]:
        assert row["name"] in names
        assert "min" not in row and "max" not in row


def test_values_of_sampled_rows_keep_their_crossing(tmp_path):
    import importlib.util
    spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
    crossings = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(crossings)
    values = tmp_path / "values.csv"
    values.write_text(
        "row,where,value,unit,netlist\n"
        "hold_snm_mean,slow_cold,327.48,,schematic\n"
        'sa_offset_sigma,"fast_wcs, sigma of 5 samples",7.06,,schematic\n'
        "readback_0v72_default,slow_bcs vdd=0.72,0,,schematic\n"
    )
    read = crossings.read_values(values)
    assert read[("hold_snm_mean", "slow_cold")] == "327.48"
    assert read[("sa_offset_sigma", "fast_wcs")] == "7.06"
    assert read[("readback_0v72_default", "slow_bcs")] == "0"
