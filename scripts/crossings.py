"""Runs the crossing configurations and writes their figures, judged by the specification's rows."""

import argparse
import csv
import re
import pathlib
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent

RUNS = [
    ("signoff/sram16x16_crossings.toml", ["trim", "hold", "sa_offset", "standby", "ctrl", "lc_hold"]),
    ("signoff/sram_array_crossings.toml", ["standby"]),
]
CROSSINGS = ["slow_cold", "fast_hot_low", "slow_bcs", "fast_wcs"]
SPECIFICATION = [
    "signoff/sram16x16.limits.toml",
    "signoff/sram16x16.toml",
    "signoff/sram_array.limits.toml",
]


def bounds():
    """Row name to (min, max, stretch) over the specification and the project's rows."""
    rows = {}
    for name in SPECIFICATION:
        with open(ROOT / name, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows[row["name"]] = (row.get("min"), row.get("max"), row.get("stretch", False))
    return rows


def read_values(path):
    """(row, crossing) to value, from a values.csv that signoff sim leaves."""
    values = {}
    if not path.exists():
        return values
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            crossing = re.split(r"[\s,/]", line["where"])[0]
            values[(line["row"], crossing)] = line["value"]
    return values


def verdict(text, low, high):
    try:
        value = float(text)
    except (TypeError, ValueError):
        return "no figure"
    if low is not None and value < low:
        return "missed"
    if high is not None and value > high:
        return "missed"
    return "met"


def limit_text(low, high, stretch):
    parts = []
    if low is not None:
        parts.append(f"at least {low:g}")
    if high is not None:
        parts.append(f"at most {high:g}")
    text = " and ".join(parts) or "none"
    return text + (" (stretch)" if stretch else "")


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--skip", nargs="*", default=[], help="benches to leave out, such as trim")
    parser.add_argument("--table-only", action="store_true", help="rewrite the table from the last runs")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    rows = bounds()

    # RUNS
    lines = []
    for config, benches in RUNS:
        benches = [bench for bench in benches if bench not in args.skip]
        if not benches:
            continue
        with open(ROOT / config, "rb") as handle:
            name = tomllib.load(handle)["name"]
        folder = args.out / name
        command = ["signoff", "sim", config, *benches, "--corner", ",".join(CROSSINGS),
                   "-j", str(args.jobs), "--out", str(folder.relative_to(ROOT))]
        log = args.out / f"{name}.log"
        if not args.table_only:
            tree = commit()
            start = time.time()
            with open(log, "w") as handle:
                finished = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
            minutes = (time.time() - start) / 60
            (args.out / f"{name}.run").write_text(f"{' '.join(command)}\n{tree}\n{minutes:.1f}\n{finished.returncode}\n")
        record = (args.out / f"{name}.run").read_text().splitlines() if (args.out / f"{name}.run").exists() else []
        values = read_values(folder / "spec" / "values.csv")

        with open(ROOT / config, "rb") as handle:
            names = [row["name"] for row in tomllib.load(handle)["spec"] if row["figure"].split(".")[0] in benches]
        lines.append(f"## {name}")
        lines.append("")
        if record:
            lines.append(f"Command `{record[0]}` on commit {record[1]}, {record[2]} min of wall time, exit status {record[3]}.")
            lines.append("")
        lines.append("| Row | Limit | " + " | ".join(CROSSINGS) + " |")
        lines.append("|---" * (len(CROSSINGS) + 2) + "|")
        for row in names:
            low, high, stretch = rows.get(row, (None, None, False))
            cells = []
            for crossing in CROSSINGS:
                text = values.get((row, crossing))
                cells.append(f"{text} {verdict(text, low, high)}" if text else "no figure")
            lines.append(f"| {row} | {limit_text(low, high, stretch)} | " + " | ".join(cells) + " |")
        lines.append("")

    table = args.out / "results.md"
    table.write_text("# Crossings\n\n" + "\n".join(lines))
    print(table.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
