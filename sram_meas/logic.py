import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "rtl" / "sram16x16_model.sv"
ENGINE = ROOT / "rtl" / "sram_march.sv"
MARCH_TB = ROOT / "tb" / "march_tb.sv"
RESET_TB = ROOT / "tb" / "reset_tb.sv"
MARCH_BENCH = [MODEL, ENGINE, MARCH_TB]
MODEL_BENCH = [MODEL, ROOT / "tb" / "model_tb.sv"]
CASES = ROOT / "tests" / "cases" / "model"

CODES = range(8)
ROWS = 16
COLS = 16
WORST_ROW = 15
PASS_MAP_HEADER = ["process", "vddl_v", "temp_c", "code", "clk_to_q_ns"]
MARCH_SUMMARY = ["cycles", "checks", "failures", "trim_moves"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
COUNT = r"\d+"


class LogicError(Exception):
    pass


# SIMULATION
def compile_bench(sources, build_dir, name):
    """Compile with Icarus into build_dir and return the vvp file."""
    output = Path(build_dir) / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(output)] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise LogicError(f"iverilog failed on {name}:\n{result.stderr.strip()}")
    return output


def run_bench(vvp_file, plusargs=()):
    result = subprocess.run(["vvp", "-n", str(vvp_file)] + list(plusargs), capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise LogicError(f"{Path(vvp_file).name} failed (exit {result.returncode}):\n{text.strip()}")
    return result.stdout


def parse_summary(text, prefix, names, pattern=COUNT, repeated=()):
    """Values of `prefix name value` lines: each of names exactly once, each of repeated any number of times.

    Any other line that starts with the prefix and a space is garbled.
    """
    values = {name: [] for name in list(names) + list(repeated)}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(prefix + " "):
            continue
        fields = line[len(prefix) + 1:].split(" ", 1)
        if len(fields) != 2 or fields[0] not in values:
            raise LogicError(f"garbled summary line {number}: {line!r}")
        name, value = fields
        if name in names and not re.fullmatch(pattern, value):
            raise LogicError(f"garbled summary line {number}: {line!r}")
        values[name].append(value)
    for name in names:
        if len(values[name]) != 1:
            raise LogicError(f"summary has {len(values[name])} lines '{prefix} {name}', expected one")
    return {name: values[name] if name in repeated else values[name][0] for name in values}


# PASS MAPS
def check_pass_map(path, code):
    """Reject a pass map that does not follow the format, naming the file and line."""
    lines = Path(path).read_text().splitlines()

    def fail(number, reason):
        raise LogicError(f"{path}:{number}: {reason}")

    if not lines or lines[0] != "# sram16x16 pass map":
        fail(1, "no title line")
    for number, key in enumerate(PASS_MAP_HEADER, 2):
        fields = lines[number - 1].split(" ") if len(lines) >= number else []
        if len(fields) != 2 or fields[0] != key:
            fail(number, f"expected '{key} VALUE'")
        if key == "process" and fields[1] not in ("tt", "ss", "ff", "sf", "fs"):
            fail(number, f"unknown process {fields[1]}")
        if key != "process" and not re.fullmatch(NUMBER, fields[1]):
            fail(number, f"{key} is not a number")
        if key == "code" and int(fields[1]) != code:
            fail(number, f"code {fields[1]}, expected {code}")
    column_line = len(PASS_MAP_HEADER) + 2
    if len(lines) < column_line or lines[column_line - 1] != "row col pass split_mv":
        fail(column_line, "no column line")

    cells = set()
    end = column_line + ROWS * COLS + 1
    for number in range(column_line + 1, end):
        fields = lines[number - 1].split(" ") if len(lines) >= number else []
        if (len(fields) != 4 or not all(re.fullmatch(COUNT, field) for field in fields[:2])
                or fields[2] not in ("0", "1") or not re.fullmatch(NUMBER, fields[3])):
            fail(number, "expected 'row col pass split_mv'")
        cell = (int(fields[0]), int(fields[1]))
        if cell[0] >= ROWS or cell[1] >= COLS or cell in cells:
            fail(number, f"cell {cell} out of range or repeated")
        cells.add(cell)
    if len(lines) != end or lines[end - 1] != "end":
        fail(end, "the file does not end with the line 'end' after 256 cells")


def read_pass_map(path):
    """Pass and split of every cell, keyed by (row, col)."""
    cells = {}
    for line in Path(path).read_text().splitlines()[len(PASS_MAP_HEADER) + 2:-1]:
        row, col, passed, split = line.split(" ")
        cells[int(row), int(col)] = (passed == "1", float(split))
    return cells


# RUNNERS
def march_once(vvp_file, params_file, outdir):
    """Run a compiled march bench on one parameter file: pass map paths by code, failures, checks
    and the reads during which TRIM moved."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    text = run_bench(vvp_file, [f"+params={Path(params_file).resolve()}", f"+outdir={outdir.resolve()}"])
    summary = parse_summary(text, "march", MARCH_SUMMARY, repeated=["passmap"])
    paths = [Path(path) for path in summary["passmap"]]
    if len(paths) != len(CODES):
        raise LogicError(f"the march bench wrote {len(paths)} pass maps, expected {len(CODES)}")
    for code, path in zip(CODES, paths):
        if not path.is_file():
            raise LogicError(f"pass map {path} was not written")
        check_pass_map(path, code)
    return paths, int(summary["failures"]), int(summary["checks"]), int(summary["trim_moves"])


def run_passmaps(params_file, outdir):
    """Pass maps of codes 0 to 7 for one parameter file, and the march bench's failed checks."""
    with tempfile.TemporaryDirectory(prefix="sram_logic_") as build_dir:
        vvp_file = compile_bench(MARCH_BENCH, build_dir, "march")
        paths, failures, _, _ = march_once(vvp_file, params_file, outdir)
    return paths, failures


def run_model_access(params_file, code, row=WORST_ROW):
    """Clock to Q and split of one read in the model, of the worst cell unless told."""
    with tempfile.TemporaryDirectory(prefix="sram_logic_") as build_dir:
        vvp_file = compile_bench(MODEL_BENCH, build_dir, "model")
        text = run_bench(vvp_file, [f"+params={Path(params_file).resolve()}", f"+code={code}", f"+row={row}"])
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"(clk_to_q_ns|split_mv) = ({NUMBER})", line)
        if match:
            if match[1] in values:
                raise LogicError(f"model bench printed {match[1]} twice")
            values[match[1]] = float(match[2])
    if set(values) != {"clk_to_q_ns", "split_mv"}:
        raise LogicError(f"model bench printed {sorted(values)}, expected clk_to_q_ns and split_mv")
    return values["clk_to_q_ns"], values["split_mv"]


def run_reset(build_dir, engine=ENGINE):
    vvp_file = compile_bench([engine, RESET_TB], build_dir, "reset")
    summary = parse_summary(run_bench(vvp_file), "reset", ["samples", "unknowns"])
    if int(summary["samples"]) == 0:
        raise LogicError("the reset test sampled no clock edge")
    return int(summary["unknowns"]), int(summary["samples"])


def most_trim_moves(moves_by_case):
    """The most reads of one march run during which TRIM moved, over the cases."""
    if not moves_by_case:
        raise LogicError("no march run to take the TRIM moves from")
    return max(moves_by_case.values())


def march(cases_dir, outdir, engine=ENGINE):
    """Failed checks of the march bench over every parameter file of cases_dir, the most reads of
    one run during which TRIM moved, and the reset test's unknown bits."""
    cases = sorted(Path(cases_dir).glob("*.txt"))
    if not cases:
        raise LogicError(f"no parameter files in {cases_dir}")
    failures = 0
    moves_by_case = {}
    with tempfile.TemporaryDirectory(prefix="sram_logic_") as build_dir:
        vvp_file = compile_bench([MODEL, engine, MARCH_TB], build_dir, "march")
        for case in cases:
            paths, case_failures, checks, moves = march_once(vvp_file, case, Path(outdir) / case.stem)
            print(f"{case.stem}: {case_failures} of {checks} checks failed, TRIM moved during {moves} reads,"
                  f" pass maps in {paths[0].parent}")
            failures += case_failures
            moves_by_case[case.stem] = moves
        unknowns, samples = run_reset(build_dir, engine)
        print(f"reset test: {unknowns} unknown output bits over {samples} cycles")
    return failures, most_trim_moves(moves_by_case), unknowns


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sram_meas.logic")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("march", help="march bench on every model case, and the reset test")
    command.add_argument("--cases", default=str(CASES))
    command.add_argument("--out", help="folder for the pass maps (default: $SIGNOFF_DIR, else a temporary one)")
    args = parser.parse_args(argv)

    try:
        if args.out or os.environ.get("SIGNOFF_DIR"):
            out = Path(args.out or os.environ["SIGNOFF_DIR"]) / "passmaps"
            failures, trim_moves, unknowns = march(args.cases, out)
        else:
            with tempfile.TemporaryDirectory(prefix="sram_passmaps_") as out:
                failures, trim_moves, unknowns = march(args.cases, out)
    except (LogicError, OSError) as error:
        print(f"sram_meas.logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"trim_moves = {trim_moves}")
    print(f"unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
