import argparse
import sys

import numpy as np

from sram_meas.macro import cycle_windows, supply
from sram_meas.pattern import read_pattern
from sram_meas.wave import crossings, read_wave, rising_crossings, within

COLUMNS = ["clk", "rwl", "rwlr", "wwl", "we", "pre_n", "en"]
WRITE_COLUMNS = ["clk", "foot"] + [f"cell{row}" for row in range(16)]
BIT = 15


def _rising(wave, name, threshold, start, end):
    return within(rising_crossings(wave["time"], wave[name], threshold), start, end)


def _falling(wave, name, threshold, start, end):
    at, direction = crossings(wave["time"], wave[name], threshold)
    return within(at[direction < 0], start, end)


def replica_skew_ns(wave, cycles, vddh, vddl):
    """Largest distance between the replica and the real read wordline at VDDL/2 over every read."""
    starts, ends = cycle_windows(wave, cycles, vddh)
    skews = []
    for cycle, start, end in zip(cycles, starts, ends):
        if not cycle.is_read:
            continue
        real = _rising(wave, "rwl", vddl / 2, start, end)
        replica = _rising(wave, "rwlr", vddl / 2, start, end)
        if not len(real) or not len(replica):
            raise ValueError(f"cycle {cycle.index} reads but a read wordline never rises through VDDL/2")
        skews.append(abs(real[0] - replica[0]))
    if not skews:
        raise ValueError("the pattern has no read")
    return max(skews) * 1e9


def precharge_wait_ns(wave, cycles, vddh, vddl):
    """Smallest time from the last of the wordlines and WE below 10% of VDDL to PRE_N below 90%.

    Every access counts. A line that does not rise in a cycle has no fall there and is left out.
    """
    starts, ends = cycle_windows(wave, cycles, vddh)
    waits = []
    for cycle, start, end in zip(cycles, starts, ends):
        if not (cycle.is_read or cycle.is_write):
            continue
        falls = [_falling(wave, name, 0.1 * vddl, start, end) for name in ("rwl", "wwl", "we")]
        falls = [f[-1] for f in falls if len(f)]
        if not falls:
            raise ValueError(f"cycle {cycle.index} is an access but no wordline falls in it")
        precharge = _falling(wave, "pre_n", 0.9 * vddl, start, end)
        if not len(precharge):
            raise ValueError(f"cycle {cycle.index}: PRE_N never falls back through 90% of VDDL")
        waits.append(precharge[-1] - max(falls))
    if not waits:
        raise ValueError("the pattern has no access")
    return min(waits) * 1e9


def latch_reopen_ns(wave, cycles, vddh, vddl):
    """Latest reopening of the input latches (EN rising through VDDL/2) after the CLK edge."""
    starts, ends = cycle_windows(wave, cycles, vddh)
    delays = []
    for cycle, start, end in zip(cycles, starts, ends):
        opens = _rising(wave, "en", vddl / 2, start, end)
        if not len(opens):
            raise ValueError(f"cycle {cycle.index}: the input latches never reopen")
        delays.append(opens[-1] - start)
    return max(delays) * 1e9


def write_margin_ns(wave, cycles, vddh, vddl):
    """Smallest time from the written cell's flip to FOOT back on, over every write that flips it.

    cellN is q - qb of row N of the bench's column. A write that finds the cell already
    holding its data does not count. A write that should flip the cell and does not within
    its cycle makes the figure fail.
    """
    starts, ends = cycle_windows(wave, cycles, vddh)
    margins = []
    for cycle, start, end in zip(cycles, starts, ends):
        if not cycle.is_write:
            continue
        cell = wave[f"cell{cycle.addr}"]
        target = 1 if (cycle.data >> BIT) & 1 else -1
        before = cell[np.searchsorted(wave["time"], start)]
        if np.sign(before) == target:
            continue
        at, direction = crossings(wave["time"], cell, 0.0)
        flips = within(at[direction == target], start, end)
        if not len(flips):
            raise ValueError(f"cycle {cycle.index} writes row {cycle.addr} and the cell does not flip")
        foot = _rising(wave, "foot", vddl / 2, start, end)
        if not len(foot):
            raise ValueError(f"cycle {cycle.index} writes and FOOT never comes back on")
        margins.append(foot[-1] - flips[0])
    if not margins:
        raise ValueError("no write in the pattern flips its cell")
    return min(margins) * 1e9


# COMMAND LINE

FIGURES = [
    ("replica_skew_ns", replica_skew_ns),
    ("precharge_wait_ns", precharge_wait_ns),
    ("latch_reopen_ns", latch_reopen_ns),
]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sram_meas.order", description="Timing order figures of the column bench.")
    parser.add_argument("--wave", required=True, help="wrdata file: time clk rwl rwlr wwl we pre_n en")
    parser.add_argument("--pattern", required=True, help="pattern.csv")
    parser.add_argument("--vddh", required=True, type=supply, help="VDD in volts")
    parser.add_argument("--vddl", required=True, type=supply, help="VDDL in volts")
    parser.add_argument("--write-wave", help="wrdata file: time clk foot cell0 .. cell15")
    args = parser.parse_args(argv)

    try:
        cycles = read_pattern(args.pattern)
        wave = read_wave(args.wave, COLUMNS)
    except ValueError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    failed = False
    for name, measure in FIGURES:
        try:
            print(f"{name} = {measure(wave, cycles, args.vddh, args.vddl):.4f}")
        except ValueError as error:
            print(f"{parser.prog}: {error}", file=sys.stderr)
            failed = True

    if args.write_wave:
        try:
            write_wave = read_wave(args.write_wave, WRITE_COLUMNS)
            print(f"write_margin_ns = {write_margin_ns(write_wave, cycles, args.vddh, args.vddl):.4f}")
        except ValueError as error:
            print(f"{parser.prog}: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
