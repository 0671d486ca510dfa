import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# scipy is not imported: the rule needs only a fixed threshold of twice 6 sigma, a minimum and
# a maximum over the maps, which numpy covers, and a normal quantile would add nothing.

WORDS = 16
BITS = 16
CODES = range(8)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TITLE = "# sram16x16 pass map"
HEADER_KEYS = ("process", "vddl_v", "temp_c", "code", "clk_to_q_ns")
COLUMNS = "row col pass split_mv"
SIGMAS = 6
CODE_LINE = 2 + HEADER_KEYS.index("code")
TIE_NS = 0.5e-3             # access times this close count as equal

NUMBER = re.compile(r"[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?")
CELL_INDEX = re.compile(r"\d{1,2}")
FILE_NAME = re.compile(r"passmap_(tt|ss|ff|sf|fs)_(\d+)mv_(m?\d+)c_code(\d)\.txt")


class PassMapError(ValueError):
    pass


class NoCodeError(ValueError):
    pass


@dataclass
class PassMap:
    path: Path
    process: str
    vddl_v: float
    temp_c: float
    code: int
    clk_to_q_ns: float
    passed: np.ndarray      # bool, [row, col]
    split_mv: np.ndarray    # float, [row, col]

    @property
    def point(self):
        return (self.vddl_v, self.temp_c)


@dataclass
class Pick:
    process: str
    code: int
    access_ns: float
    smallest_split_mv: float
    vddl_v: float
    temp_c: float


# READING

def _number(path, number, text, what):
    if not NUMBER.fullmatch(text) or not np.isfinite(float(text)):
        raise PassMapError(f"{path}:{number}: {what} '{text}' is not a number")
    return float(text)


def _header_value(path, number, key, text):
    if key == "process":
        if text not in PROCESSES:
            raise PassMapError(f"{path}:{number}: process '{text}' is not one of {', '.join(PROCESSES)}")
        return text
    if key == "code":
        if text not in {str(code) for code in CODES}:
            raise PassMapError(f"{path}:{number}: code '{text}' is not 0 to 7")
        return int(text)
    value = _number(path, number, text, key)
    if key in ("vddl_v", "clk_to_q_ns") and value <= 0:
        raise PassMapError(f"{path}:{number}: {key} {text} is not positive")
    return value


def _fields(path, number, line, count):
    fields = line.split(" ")
    if len(fields) != count or "" in fields:
        raise PassMapError(f"{path}:{number}: expected {count} fields separated by single spaces, got '{line}'")
    return fields


def _index(path, number, text, what):
    if not CELL_INDEX.fullmatch(text) or int(text) >= WORDS:
        raise PassMapError(f"{path}:{number}: {what} '{text}' is not 0 to 15")
    return int(text)


def _check_name(path, header, numbers):
    """The file name repeats the header, so a map copied under the wrong name is caught."""
    match = FILE_NAME.fullmatch(path.name)
    if not match:
        raise PassMapError(f"{path}:1: the name is not passmap_<process>_<vddl>mv_<temp>c_code<code>.txt")
    process, millivolts, temp, code = match.groups()
    named = {
        "process": process,
        "vddl_v": int(millivolts),
        "temp_c": -int(temp[1:]) if temp.startswith("m") else int(temp),
        "code": int(code),
    }
    written = {
        "process": header["process"],
        "vddl_v": round(header["vddl_v"] * 1000),
        "temp_c": header["temp_c"],
        "code": header["code"],
    }
    for key in named:
        if named[key] != written[key]:
            raise PassMapError(f"{path}:{numbers[key]}: {key} disagrees with the file name")


def read_pass_map(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PassMapError(f"{path}: cannot be read ({error})") from None
    lines = text.split("\n")
    if lines[-1] == "":
        lines.pop()
    if not lines:
        raise PassMapError(f"{path}:1: the file is empty")
    if lines[0] != TITLE:
        raise PassMapError(f"{path}:1: expected '{TITLE}'")

    # HEADER
    header = {}
    numbers = {}
    number = 1
    while True:
        number += 1
        if number > len(lines):
            raise PassMapError(f"{path}:{number - 1}: the file ends inside the header")
        line = lines[number - 1]
        if line == COLUMNS:
            break
        key, value = _fields(path, number, line, 2)
        if key not in HEADER_KEYS:
            raise PassMapError(f"{path}:{number}: unknown header key '{key}'")
        if key in header:
            raise PassMapError(f"{path}:{number}: header key {key} repeats line {numbers[key]}")
        header[key] = _header_value(path, number, key, value)
        numbers[key] = number
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise PassMapError(f"{path}:{number}: missing header key {', '.join(missing)}")
    if list(header) != list(HEADER_KEYS):
        raise PassMapError(f"{path}:{number}: header keys are not in the order {' '.join(HEADER_KEYS)}")
    _check_name(path, header, numbers)

    # CELLS
    passed = np.zeros((WORDS, BITS), dtype=bool)
    split = np.zeros((WORDS, BITS))
    seen = np.zeros((WORDS, BITS), dtype=int)
    while True:
        number += 1
        if number > len(lines):
            raise PassMapError(f"{path}:{number - 1}: the file ends without an end line")
        line = lines[number - 1]
        if line == "end":
            break
        row, col, passes, value = _fields(path, number, line, 4)
        row = _index(path, number, row, "row")
        col = _index(path, number, col, "col")
        if seen[row, col]:
            raise PassMapError(f"{path}:{number}: cell row {row} col {col} repeats line {seen[row, col]}")
        seen[row, col] = number
        if passes not in ("0", "1"):
            raise PassMapError(f"{path}:{number}: pass '{passes}' is not 0 or 1")
        passed[row, col] = passes == "1"
        split[row, col] = _number(path, number, value, "split_mv")
        if split[row, col] < 0:
            raise PassMapError(f"{path}:{number}: split_mv {value} is negative")
    if number < len(lines):
        raise PassMapError(f"{path}:{number + 1}: text after the end line")
    if not seen.all():
        rows, cols = np.nonzero(seen == 0)
        raise PassMapError(
            f"{path}:{number}: {len(rows)} of {WORDS * BITS} cells missing, the first row {rows[0]} col {cols[0]}")

    return PassMap(path, header["process"], header["vddl_v"], header["temp_c"], header["code"],
                   header["clk_to_q_ns"], passed, split)


def read_pass_maps(paths):
    return [read_pass_map(path) for path in paths]


# GROUPING

def _group(maps):
    """Return {process: {point: {code: map}}}, checking that every point holds every code once."""
    groups = {}
    for item in sorted(maps, key=lambda item: str(item.path)):
        codes = groups.setdefault(item.process, {}).setdefault(item.point, {})
        if item.code in codes:
            raise PassMapError(
                f"{item.path}:{CODE_LINE}: process {item.process}, {item.vddl_v} V, {item.temp_c:g} C, "
                f"code {item.code} is also in {codes[item.code].path}")
        codes[item.code] = item
    for process, points in groups.items():
        for point, codes in points.items():
            missing = [str(code) for code in CODES if code not in codes]
            if missing:
                first = codes[min(codes)]
                raise PassMapError(
                    f"{first.path}:{CODE_LINE}: process {process} at {point[0]} V, {point[1]:g} C "
                    f"has no pass map for code {', '.join(missing)}")
    return groups


# PICKING

def _pick_process(process, points, sigma_mv):
    points = sorted(points.items())
    locations = [point for point, _ in points]
    passed = np.array([[codes[code].passed for _, codes in points] for code in CODES])
    split = np.array([[codes[code].split_mv for _, codes in points] for code in CODES])
    access = np.array([[codes[code].clk_to_q_ns for _, codes in points] for code in CODES])

    # worst over points and cells, per code
    failures = (~passed).reshape(len(CODES), -1).sum(axis=1)
    smallest = split.reshape(len(CODES), -1).min(axis=1)
    where = split.reshape(len(CODES), -1).argmin(axis=1) // (WORDS * BITS)
    slowest = access.max(axis=1)

    threshold = 2 * SIGMAS * sigma_mv
    qualifies = (failures == 0) & (smallest >= threshold)
    if not qualifies.any():
        reasons = []
        for code in CODES:
            vddl, temp = locations[where[code]]
            reasons.append(f"code {code}: {failures[code]} failing cells, smallest split "
                           f"{smallest[code]:.3f} mV at {vddl} V, {temp:g} C")
        raise NoCodeError(f"no code qualifies for process {process} against {threshold:g} mV; "
                          + "; ".join(reasons))

    fastest = slowest[qualifies].min()
    code = int(np.flatnonzero(qualifies & (slowest <= fastest + TIE_NS))[0])
    vddl, temp = locations[where[code]]
    return Pick(process, code, float(slowest[code]), float(smallest[code]), vddl, temp)


def pick_code(maps, sigma_mv):
    """Return {process: Pick}, the fastest qualifying code of each process in the maps."""
    if not sigma_mv > 0:
        raise ValueError(f"sigma_mv must be positive, got {sigma_mv}")
    groups = _group(maps)
    if not groups:
        raise PassMapError("no pass map given")
    return {process: _pick_process(process, groups[process], sigma_mv)
            for process in PROCESSES if process in groups}


# COMMAND LINE

def report(picks):
    lines = []
    for process, pick in picks.items():
        prefix = f"{process}." if len(picks) > 1 else ""
        lines += [
            f"{prefix}code = {pick.code}",
            f"{prefix}access_ns = {pick.access_ns:.4f}",
            f"{prefix}smallest_split_mv = {pick.smallest_split_mv:.3f}",
            f"{prefix}smallest_split_vddl_v = {pick.vddl_v:.3f}",
            f"{prefix}smallest_split_temp_c = {pick.temp_c:g}",
        ]
    return lines


def _sigma(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive offset sigma")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sram_trim.procedure", description="Pick one trim code per process from pass maps.")
    parser.add_argument("--sigma-mv", required=True, type=_sigma, help="sense amplifier offset sigma in mV")
    parser.add_argument("files", nargs="+", metavar="FILE", help="pass maps, every code 0 to 7 of every point")
    args = parser.parse_args(argv)
    try:
        picks = pick_code(read_pass_maps(args.files), args.sigma_mv)
    except (PassMapError, NoCodeError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(picks)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
