import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sram_trim.procedure import NoCodeError, PassMapError, pick_code, read_pass_map, read_pass_maps

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "passmaps"


def files(*sets):
    paths = []
    for name in sets:
        found = sorted((CASES / name).glob("passmap_*.txt"))
        assert found, name
        paths += found
    return paths


def pick(paths, sigma_mv=10):
    return pick_code(read_pass_maps(paths), sigma_mv)


def run(*args):
    return subprocess.run([sys.executable, "-m", "sram_trim.procedure", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def orders(paths):
    middle = len(paths) // 2
    return [paths, paths[::-1], paths[middle:] + paths[:middle]]


def test_generator_matches_committed_maps():
    result = subprocess.run([sys.executable, str(CASES / "generate.py"), "--check"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


# READING

def test_reads_a_map_in_any_cell_order():
    for code, clk_to_q in [(0, 3.0), (1, 3.2)]:
        item = read_pass_map(CASES / "known" / f"passmap_ss_720mv_m20c_code{code}.txt")
        assert (item.process, item.vddl_v, item.temp_c, item.code) == ("ss", 0.72, -20, code)
        assert item.clk_to_q_ns == pytest.approx(clk_to_q)
        assert item.passed.all()
        assert item.split_mv[15, 15] == item.split_mv.min()
        assert item.split_mv[0, 15] - item.split_mv[15, 15] == pytest.approx(30.0)
        assert item.split_mv[15, 0] - item.split_mv[15, 15] == pytest.approx(7.5)


def test_reads_a_failing_cell_where_it_is():
    item = read_pass_map(CASES / "failing" / "passmap_ff_880mv_85c_code0.txt")
    assert not item.passed[3, 9]
    assert item.passed.sum() == 255


# PICKING

@pytest.mark.parametrize("paths", orders(files("known")))
def test_known_answer_in_any_order(paths):
    result = pick(paths)["ss"]
    assert result.code == 2
    assert result.access_ns == pytest.approx(3.4)
    assert result.smallest_split_mv == pytest.approx(120.0)
    assert (result.vddl_v, result.temp_c) == (0.72, 85)


@pytest.mark.parametrize("sigma_mv, code", [(5, 0), (9.99, 0), (10.01, 3), (17.5, 7)])
def test_threshold_is_twelve_sigma(sigma_mv, code):
    assert pick(files("known"), sigma_mv)["ss"].code == code


def test_threshold_of_twice_the_largest_split_fails():
    with pytest.raises(NoCodeError, match="ss"):
        pick(files("known"), 20)


@pytest.mark.parametrize("paths", orders(files("ties")))
def test_tie_goes_to_lower_code(paths):
    result = pick(paths)["tt"]
    assert result.code == 3
    assert result.access_ns == pytest.approx(2.0004)


@pytest.mark.parametrize("reverse", [False, True])
def test_faster_code_wins_beyond_half_a_picosecond(tmp_path, reverse):
    for path in files("ties"):
        shutil.copy(path, tmp_path)
    slower = tmp_path / "passmap_tt_720mv_m20c_code3.txt"
    slower.write_text(slower.read_text().replace("clk_to_q_ns 2.0004", "clk_to_q_ns 2.0006"))
    paths = sorted(tmp_path.glob("*.txt"), reverse=reverse)
    result = pick(paths)["tt"]
    assert result.code == 5
    assert result.access_ns == pytest.approx(2.0)


@pytest.mark.parametrize("name, point", [("worst_a", (0.88, 85)), ("worst_b", (0.72, -20))])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_over_points(name, point, reverse):
    result = pick(sorted(files(name), reverse=reverse))["sf"]
    assert result.code == 1
    assert result.access_ns == pytest.approx(2.7)
    assert result.smallest_split_mv == pytest.approx(125.5)
    assert (result.vddl_v, result.temp_c) == point


def test_failing_cell_disqualifies_a_code(tmp_path):
    assert pick(files("failing"))["ff"].code == 1

    for path in files("failing"):
        shutil.copy(path, tmp_path)
    mended = tmp_path / "passmap_ff_880mv_85c_code0.txt"
    mended.write_text(mended.read_text().replace("\n3 9 0 ", "\n3 9 1 "))
    result = pick(sorted(tmp_path.glob("*.txt")))["ff"]
    assert result.code == 0
    assert result.smallest_split_mv == pytest.approx(300.0)


def test_no_qualifying_code():
    with pytest.raises(NoCodeError, match="process fs"):
        pick(files("no_code"))


def test_processes_are_picked_apart():
    result = pick(files("failing", "known"))
    assert list(result) == ["ss", "ff"]
    assert (result["ss"].code, result["ff"].code) == (2, 1)


# GARBLED MAPS

GARBLED = [
    ("truncated", 207, "without an end line"),
    ("repeated_cell", 108, "repeats line 18"),
    ("missing_cell", 263, "1 of 256 cells missing"),
    ("non_numeric_split", 100, "'1O2.500' is not a number"),
    ("pass_2", 150, "pass '2' is not 0 or 1"),
    ("negative_split", 10, "negative"),
    ("row_out_of_range", 20, "row '16' is not 0 to 15"),
    ("missing_header_key", 6, "missing header key temp_c"),
    ("repeated_header_key", 6, "code repeats line 5"),
    ("text_after_end", 265, "text after the end line"),
    ("wrong_name", 5, "code disagrees with the file name"),
]


@pytest.mark.parametrize("case, line, reason", GARBLED)
def test_garbled_map_names_file_and_line(case, line, reason):
    (path,) = files(f"garbled/{case}")
    with pytest.raises(PassMapError) as error:
        read_pass_map(path)
    assert str(error.value).startswith(f"{path}:{line}: ")
    assert reason in str(error.value)


def test_missing_code_for_a_point():
    paths = [path for path in files("known") if path.name != "passmap_ss_720mv_85c_code4.txt"]
    with pytest.raises(PassMapError, match="at 0.72 V, 85 C has no pass map for code 4$"):
        pick(paths)


@pytest.mark.parametrize("reverse", [False, True])
def test_two_maps_of_the_same_code(reverse):
    paths = sorted(files("known", "garbled/duplicate"), reverse=reverse)
    with pytest.raises(PassMapError, match="code 0 is also in"):
        pick(paths)


def test_unreadable_map():
    with pytest.raises(PassMapError, match="cannot be read"):
        read_pass_map(CASES / "passmap_ss_720mv_m20c_code0.txt")


# COMMAND LINE

def test_command_prints_one_process():
    result = run("--sigma-mv", 10, *files("known"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "code = 2",
        "access_ns = 3.4000",
        "smallest_split_mv = 120.000",
        "smallest_split_vddl_v = 0.720",
        "smallest_split_temp_c = 85",
    ]


def test_command_prefixes_each_process():
    result = run("--sigma-mv", 10, *files("failing", "known"))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:2] == ["ss.code = 2", "ss.access_ns = 3.4000"]
    assert lines[5:] == [
        "ff.code = 1",
        "ff.access_ns = 1.1000",
        "ff.smallest_split_mv = 200.000",
        "ff.smallest_split_vddl_v = 0.720",
        "ff.smallest_split_temp_c = -20",
    ]


@pytest.mark.parametrize("case", ["truncated", "pass_2"])
def test_command_fails_on_a_garbled_map(case):
    garbled = files(f"garbled/{case}")[0]
    paths = [path for path in files("known") if path.name != garbled.name] + [garbled]
    result = run("--sigma-mv", 10, *paths)
    assert result.returncode != 0
    assert result.stdout == ""
    assert str(garbled) in result.stderr


def test_command_fails_without_a_code():
    result = run("--sigma-mv", 10, *files("no_code"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no code qualifies" in result.stderr


@pytest.mark.parametrize("sigma", ["0", "-10", "ten"])
def test_command_refuses_a_bad_sigma(sigma):
    assert run("--sigma-mv", sigma, *files("known")).returncode != 0
