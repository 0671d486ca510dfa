"""Writes the synthetic pass maps in this folder, each set with a known answer, and the garbled maps."""

import argparse
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
CODES = range(8)
COLD = (0.72, -20)
HOT = (0.72, 85)
TYPICAL = (0.88, 25)
FAST_HOT = (0.88, 85)


def name(process, point, code):
    vddl, temp = point
    sign = "m" if temp < 0 else ""
    return f"passmap_{process}_{round(vddl * 1000)}mv_{sign}{abs(temp)}c_code{code}.txt"


def cells(smallest):
    """Split of every cell, smallest in the top row of column 15, as in the drawn column."""
    return {(row, col): smallest + 2.0 * (15 - row) + 0.5 * (15 - col) for row in range(16) for col in range(16)}


def text(process, point, code, clk_to_q, smallest, failing=()):
    vddl, temp = point
    split = cells(smallest)
    order = sorted(split) if code % 2 == 0 else sorted(split, reverse=True)
    lines = [
        "# sram16x16 pass map",
        f"process {process}",
        f"vddl_v {vddl}",
        f"temp_c {temp}",
        f"code {code}",
        f"clk_to_q_ns {clk_to_q:.4f}",
        "row col pass split_mv",
    ]
    lines += [f"{row} {col} {0 if (row, col) in failing else 1} {split[row, col]:.3f}" for row, col in order]
    lines.append("end")
    return "\n".join(lines) + "\n"


def write_set(files, folder, process, table, failing=None):
    """table: {point: ([clk_to_q of codes 0..7], [smallest split of codes 0..7])}."""
    failing = failing or {}
    for point, (access, smallest) in table.items():
        for code in CODES:
            files[f"{folder}/{name(process, point, code)}"] = text(
                process, point, code, access[code], smallest[code], failing.get((point, code), ()))


# SETS

def known(files):
    # Codes 0 and 1 reach only 119.9 mV, each at one point; code 2 meets 120 mV exactly at HOT.
    write_set(files, "known", "ss", {
        COLD: ([3.0 + 0.2 * code for code in CODES], [150.0, 119.9, 125.0, 130.0, 150.0, 170.0, 190.0, 210.0]),
        HOT: ([2.5 + 0.2 * code for code in CODES], [119.9, 140.0, 120.0, 135.0, 155.0, 175.0, 195.0, 215.0]),
        TYPICAL: ([1.5 + 0.2 * code for code in CODES], [200.0, 210.0, 220.0, 230.0, 240.0, 250.0, 260.0, 270.0]),
    })


def ties(files):
    # Codes 3 and 5 are 0.4 ps apart, each slowest at a different point.
    split = [100.0, 100.0, 100.0, 150.0, 150.0, 150.0, 150.0, 150.0]
    write_set(files, "ties", "tt", {
        COLD: ([1.5, 1.6, 1.7, 2.0004, 2.1, 1.8, 2.3, 2.4], split),
        FAST_HOT: ([1.0, 1.1, 1.2, 1.9, 2.0, 2.0000, 2.2, 2.3], split),
    })


def worst(files):
    # The same figures at the two points in both assignments.
    low = ([2.1, 2.5, 2.9, 3.0, 3.1, 3.2, 3.3, 3.4], [119.0, 125.5, 131.0, 140.0, 150.0, 160.0, 170.0, 180.0])
    high = ([2.3, 2.7, 3.1, 3.2, 3.3, 3.4, 3.5, 3.6], [130.0, 140.0, 145.0, 150.0, 160.0, 170.0, 180.0, 190.0])
    write_set(files, "worst_a", "sf", {COLD: (low[0], high[1]), FAST_HOT: (high[0], low[1])})
    write_set(files, "worst_b", "sf", {COLD: (high[0], low[1]), FAST_HOT: (low[0], high[1])})


def failing(files):
    # Code 0 has the largest split and one failing cell at one point.
    write_set(files, "failing", "ff", {
        COLD: ([1.0 + 0.1 * code for code in CODES], [300.0] + [200.0] * 7),
        FAST_HOT: ([0.8 + 0.1 * code for code in CODES], [300.0] + [200.0] * 7),
    }, failing={(FAST_HOT, 0): {(3, 9)}})


def no_code(files):
    # Codes 0 to 3 fall short of 120 mV, and codes 4 to 7 each have a failing cell.
    write_set(files, "no_code", "fs", {
        HOT: ([2.0 + 0.1 * code for code in CODES], [119.0, 119.5, 115.0, 110.0, 200.0, 210.0, 220.0, 230.0]),
    }, failing={(HOT, code): {(code, 15 - code)} for code in range(4, 8)})


# GARBLED MAPS
# Each is the first known map changed in one way, in a folder of its own so that its name stays
# valid. Data lines are lines 8 to 263 and the end line is line 264.

def garbled(files):
    good = files[f"known/{name('ss', COLD, 0)}"].split("\n")[:-1]

    def put(case, lines, file_name=name("ss", COLD, 0)):
        files[f"garbled/{case}/{file_name}"] = "\n".join(lines) + "\n"

    def field(index, position, value):
        fields = good[index].split(" ")
        fields[position] = value
        return good[:index] + [" ".join(fields)] + good[index + 1:]

    put("truncated", good[:207])
    put("repeated_cell", good[:107] + [good[17]] + good[108:])
    put("missing_cell", good[:57] + good[58:])
    put("non_numeric_split", field(99, 3, "1O2.500"))
    put("pass_2", field(149, 2, "2"))
    put("negative_split", field(9, 3, "-3.000"))
    put("row_out_of_range", field(19, 0, "16"))
    put("missing_header_key", good[:3] + good[4:])
    put("repeated_header_key", good[:5] + ["code 0"] + good[5:])
    put("text_after_end", good + [good[7]])
    put("wrong_name", good, name("ss", COLD, 5))
    failed = [" ".join(line.split(" ")[:2] + ["0"] + line.split(" ")[3:]) for line in good[7:-1]]
    put("duplicate", good[:7] + failed + ["end"])


def every_file():
    files = {}
    for write in (known, ties, worst, failing, no_code, garbled):
        write(files)
    return files


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="fail if the committed maps differ from what this writes")
    args = parser.parse_args(argv)
    files = every_file()
    if args.check:
        present = {str(path.relative_to(HERE)) for path in HERE.rglob("passmap_*.txt")}
        stale = sorted(present ^ set(files))
        stale += sorted(path for path in files if path in present and (HERE / path).read_text() != files[path])
        if stale:
            print(f"not what {pathlib.Path(__file__).name} writes: {', '.join(stale)}", file=sys.stderr)
            return 1
        return 0
    for path, content in files.items():
        (HERE / path).parent.mkdir(parents=True, exist_ok=True)
        (HERE / path).write_text(content)
    return 0


if __name__ == "__main__":
    sys.exit(main())
