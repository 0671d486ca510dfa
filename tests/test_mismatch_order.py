import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
MAIN = "signoff/sram16x16.toml"
LIMITS = "signoff/sram16x16.limits.toml"
MISMATCH = "mismatch/sram16x16_order.toml"
BENCHES = {"ctrl": "ctrl", "column_short": "trim"}
ORDER_ROWS = ["ctrl_powerup", "sae_every_read", "replica_wordline", "precharge_after_wordline",
              "latch_reopen", "write_window"]
SAMPLES = 20


def load(name):
    with open(ROOT / name, "rb") as handle:
        return tomllib.load(handle)


def test_runs_the_signed_off_circuit():
    main, mismatch = load(MAIN), load(MISMATCH)
    assert mismatch["library"] == main["library"]
    assert mismatch["cell"] == main["cell"]
    assert mismatch["spice"] == main["spice"]


def test_corners_are_the_specification_corners():
    corners = {corner["name"]: corner for corner in load(LIMITS)["corner"]}
    mismatch = load(MISMATCH)["corner"]
    assert [corner["name"] for corner in mismatch] == ["ss_cold", "ff_hot"]
    for corner in mismatch:
        assert corner == corners[corner["name"]]


def test_benches_follow_the_project_benches():
    benches = {bench["name"]: bench for bench in load(MAIN)["bench"]}
    mismatch = {bench["name"]: bench for bench in load(MISMATCH)["bench"]}
    assert set(mismatch) == set(BENCHES)
    assert mismatch["ctrl"] == benches["ctrl"]

    # The trim bench is a command that picks a code first, so the short run takes the column
    # deck itself at the default code, with the trim bench's own measurements.
    short = mismatch["column_short"]
    assert benches["trim"]["command"] == "python3 -m sram_meas.trim_bench"
    assert short["deck"] == "build/mismatch/trim.sp"
    assert short["post"] == (
        "python3 -m sram_meas.column --wave \"$SIGNOFF_DIR/column.dat\" --pattern build/mismatch/pattern.csv"
        " --vddh \"$SIGNOFF_VDDH\" --vddl \"$SIGNOFF_VDD\" --bit 15 && python3 -m sram_meas.order --wave"
        " \"$SIGNOFF_DIR/order.dat\" --pattern build/mismatch/pattern.csv --vddh \"$SIGNOFF_VDDH\""
        " --vddl \"$SIGNOFF_VDD\" --write-wave \"$SIGNOFF_DIR/write.dat\"")


def test_rows_carry_the_project_bounds():
    project = {row["name"]: row for row in load(MAIN)["spec"] + load(LIMITS)["spec"]}
    rows = load(MISMATCH)["spec"]
    assert [row["name"] for row in rows][:len(ORDER_ROWS)] == ORDER_ROWS
    for row in rows:
        own = project[row["name"]]
        bench, figure = row["figure"].split(".")
        assert f"{BENCHES[bench]}.{figure}" == own["figure"]
        for key in ("min", "max", "at", "unit", "stretch"):
            assert row.get(key) == own.get(key), (row["name"], key)
        assert "corners" not in own
        assert row["corners"] == ["ss_cold", "ff_hot"]
        assert row["samples"] == SAMPLES
        assert "statistic" not in row
