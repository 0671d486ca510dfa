import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sram_meas import logic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
TYPICAL = CASES / "typical_pass.txt"
WEAK = CASES / "weak_column.txt"
EARLY = CASES / "early_sense.txt"
STAGES = ["t_ctrl_ns", "t_wl_ns", "t_sense_ns", "t_lc_ns", "t_q_ns"]
TIME_STEP_NS = 0.001       # the model's time precision


def read_params(path):
    params = {}
    for line in path.read_text().splitlines():
        if line and not line.startswith("#"):
            name, value = line.split()
            params[name] = value if name == "process" else float(value)
    return params


def clk_to_q(params, code):
    return sum(params[name] for name in STAGES) + params[f"t_timer{code}_ns"]


def split(params, row, code):
    slew = params["slew_bottom_mv_per_ns"] + (params["slew_top_mv_per_ns"] - params["slew_bottom_mv_per_ns"]) * row / 15
    start = params["start_bottom_ns"] + (params["start_top_ns"] - params["start_bottom_ns"]) * row / 15
    return max(0.0, slew * (params[f"t_timer{code}_ns"] - start))


def cell_fails(params, row, col, code):
    if clk_to_q(params, code) > params["period_ns"]:
        return True
    seen_one = split(params, row, code) + params[f"offset{col}_mv"]
    seen_zero = -split(params, row, code) + params[f"offset{col}_mv"]
    return not (seen_one > 0 and seen_zero < 0)


# MODEL
@pytest.mark.parametrize("code, expected", [(0, 1.986), (4, 2.065), (7, 2.512)])
def test_clock_to_q_is_the_sum_of_the_six_stages(code, expected):
    clk_to_q_ns, _ = logic.run_model_access(TYPICAL, code)
    assert clk_to_q(read_params(TYPICAL), code) == pytest.approx(expected, abs=1e-9)
    assert clk_to_q_ns == pytest.approx(expected, abs=TIME_STEP_NS)


def test_clock_to_q_past_the_period_is_still_timed():
    clk_to_q_ns, _ = logic.run_model_access(WEAK, 7)
    assert clk_to_q_ns == pytest.approx(10.783, abs=TIME_STEP_NS)


# Rows 0 and 15 hold the file's own slopes and starts, and row 5 lies a third of the way up.
@pytest.mark.parametrize("row, code, expected", [
    (15, 0, 20.0 * (1.300 - 1.000)),
    (0, 0, 30.0 * (1.300 - 0.850)),
    (5, 0, (30.0 - 10.0 / 3) * (1.300 - 0.900)),
    (15, 6, 20.0 * (1.857 - 1.000)),
    (0, 6, 30.0 * (1.857 - 0.850)),
])
def test_split_follows_the_equation(row, code, expected):
    _, split_mv = logic.run_model_access(WEAK, code, row=row)
    assert split_mv == pytest.approx(expected, abs=0.001)


def test_split_never_below_zero():
    _, split_mv = logic.run_model_access(EARLY, 0)
    assert split_mv == 0.0


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("t_q_ns 0.246\n", ""),
    lambda text: text.replace("offset15_mv -9.2\n", ""),
    lambda text: text + "t_wl_ns 0.318\n",
    lambda text: text + "t_timer8_ns 1.2\n",
    lambda text: text.replace("t_lc_ns 0.212", "t_lc_ns 0.2x"),
    lambda text: text.replace("t_lc_ns 0.212", "t_lc_ns"),
    lambda text: text.replace("t_lc_ns 0.212", "t_lc_ns 0.212 0.3"),
    lambda text: text.replace("vddl_v 0.80", "vddl_v .e3"),
    lambda text: text.replace("process tt", "process typical"),
], ids=["missing", "missing_offset", "repeated", "unknown", "unparsable", "no_value", "two_values",
        "bare_exponent", "process"])
def test_garbled_parameter_file_fails(tmp_path, edit):
    params = tmp_path / "params.txt"
    params.write_text(edit(TYPICAL.read_text()))
    with pytest.raises(logic.LogicError):
        logic.run_model_access(params, 4)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.run_model_access(tmp_path / "absent.txt", 4)


# PASS MAPS
@pytest.fixture(scope="module")
def weak_maps(tmp_path_factory):
    return logic.run_passmaps(WEAK, tmp_path_factory.mktemp("weak"))


def test_pass_maps_are_named_by_point_and_code(weak_maps):
    paths, failures = weak_maps
    assert failures == 0
    assert [path.name for path in paths] == [f"passmap_ss_720mv_m20c_code{code}.txt" for code in range(8)]


def test_pass_maps_follow_the_model(weak_maps):
    params = read_params(WEAK)
    paths, _ = weak_maps
    failing = []
    for code, path in enumerate(paths):
        cells = logic.read_pass_map(path)
        for (row, col), (passed, split_mv) in cells.items():
            assert split_mv == pytest.approx(split(params, row, code), abs=0.001)
            assert passed != cell_fails(params, row, col, code), (code, row, col)
        failing.append(sum(not passed for passed, _ in cells.values()))
    assert failing == [20, 20, 18, 16, 14, 0, 0, 256]


def test_weak_columns_fail_on_their_offsets_side(weak_maps):
    paths, _ = weak_maps
    cells = logic.read_pass_map(paths[0])
    failing_columns = {col for (row, col), (passed, _) in cells.items() if not passed}
    assert failing_columns == {3, 9}
    assert not cells[15, 3][0] and not cells[15, 9][0]
    assert cells[0, 3][0] and cells[0, 9][0]


def test_every_cell_fails_where_the_split_is_zero(tmp_path):
    paths, failures = logic.run_passmaps(EARLY, tmp_path)
    assert failures == 0
    for code, path in enumerate(paths):
        passes = [passed for passed, _ in logic.read_pass_map(path).values()]
        assert sum(passes) == (0 if code < 2 else 256)


def copy_with(path, tmp_path, edit):
    lines = path.read_text().splitlines()
    garbled = tmp_path / path.name
    garbled.write_text("\n".join(edit(lines)) + "\n")
    return garbled


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:-1],
    lambda lines: lines + ["0 0 1 1.0"],
    lambda lines: lines[:8] + lines[9:],
    lambda lines: lines[:8] + [lines[9]] + lines[9:],
    lambda lines: lines[:8] + ["0 0 2 13.500"] + lines[9:],
    lambda lines: lines[:8] + ["0 16 1 13.500"] + lines[9:],
    lambda lines: lines[:8] + ["0 0 1 x"] + lines[9:],
    lambda lines: lines[:1] + lines[2:],
    lambda lines: lines[:4] + ["code 3"] + lines[5:],
], ids=["no_end", "after_end", "missing_cell", "repeated_cell", "pass_2", "column_16", "split_text",
        "no_process", "wrong_code"])
def test_garbled_pass_map_fails(weak_maps, tmp_path, edit):
    paths, _ = weak_maps
    logic.check_pass_map(paths[0], 0)
    with pytest.raises(logic.LogicError):
        logic.check_pass_map(copy_with(paths[0], tmp_path, edit), 0)


# SUMMARY
SUMMARY = "march passmap /tmp/a.txt\nmarch cycles 2564\nmarch checks 2050\nmarch failures 3\nmarch trim_moves 2\n"


def test_summary_read():
    values = logic.parse_summary(SUMMARY, "march", logic.MARCH_SUMMARY, repeated=["passmap"])
    assert values["failures"] == "3"
    assert values["trim_moves"] == "2"
    assert values["passmap"] == ["/tmp/a.txt"]


@pytest.mark.parametrize("text", [
    SUMMARY.replace("march failures 3\n", ""),
    SUMMARY + "march failures 0\n",
    SUMMARY.replace("failures 3", "failures 3.0"),
    SUMMARY.replace("failures 3", "failures -1"),
    SUMMARY.replace("failures 3", "failures three"),
    SUMMARY.replace("failures 3", "failures  3"),
    SUMMARY.replace("failures 3", "failure 3"),
    SUMMARY + "march \n",
    SUMMARY.replace("march trim_moves 2\n", ""),
    SUMMARY.replace("trim_moves 2", "trim_moves x"),
])
def test_garbled_summary_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse_summary(text, "march", logic.MARCH_SUMMARY, repeated=["passmap"])


# TRIM DURING READS
def engine_with_fault(tmp_path, fault):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    result = subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / fault)],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return tmp_path / "rtl" / "sram_march.sv"


# Codes 0 to 6 each end on a read whose capturing edge launches the next code's first write.
def test_trim_moving_with_the_next_write_is_counted_once_per_code_change(tmp_path):
    engine = engine_with_fault(tmp_path, "march_trim_launch.patch")
    assert logic.march(CASES, tmp_path / "out", engine=engine) == (0, 7, 0)


def test_trim_is_static_during_every_read(tmp_path):
    assert logic.march(CASES, tmp_path) == (0, 0, 0)


@pytest.mark.parametrize("moves_by_case", [{"first": 2, "second": 7}, {"first": 7, "second": 2}])
def test_most_trim_moves_over_the_cases(moves_by_case):
    assert logic.most_trim_moves(moves_by_case) == 7


def test_no_case_gives_no_trim_moves():
    with pytest.raises(logic.LogicError):
        logic.most_trim_moves({})


# COMMAND
def run_command(*args):
    return subprocess.run([sys.executable, "-m", "sram_meas.logic", "march", *args],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_every_figure(tmp_path):
    result = run_command("--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-3:] == ["failures = 0", "trim_moves = 0", "unknowns = 0"]
    assert len(list((tmp_path / "passmaps").glob("*/passmap_*.txt"))) == 24


def test_command_fails_on_a_garbled_case(tmp_path):
    cases = tmp_path / "cases"
    cases.mkdir()
    (cases / "garbled.txt").write_text(TYPICAL.read_text().replace("t_q_ns 0.246", "t_q_ns 0.246 ns"))
    result = run_command("--cases", str(cases), "--out", str(tmp_path / "out"))
    assert result.returncode != 0
    assert "failures =" not in result.stdout and "unknowns =" not in result.stdout


# SYNTHESIS
def test_engine_synthesises_without_latches(tmp_path):
    script = "read_slang rtl/sram_march.sv; synth -top sram_march; select -assert-none t:$*latch*; stat"
    result = subprocess.run(["yosys", "-q", "-l", str(tmp_path / "yosys.log"), "-p", script],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    log = (tmp_path / "yosys.log").read_text()
    assert "$_SDFF" in log
