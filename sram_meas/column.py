import argparse
import sys

import numpy as np

from sram_meas.macro import clk_to_q_ns, cycle_windows, errors, q_name, supply
from sram_meas.pattern import read_pattern
from sram_meas.wave import read_wave, rising_crossings


def split_mv(wave, cycles, vddh, vddl):
    """Smallest |BL - BLB| at the rising crossing of SAE through VDDL/2 over every read.

    The bitlines are taken at the crossing itself, never later, because the latch starts to
    regenerate as soon as SAE has passed and the split then grows fast.
    """
    starts, ends = cycle_windows(wave, cycles, vddh)
    fires = rising_crossings(wave["time"], wave["sae"], vddl / 2)
    splits = []
    for cycle, start, end in zip(cycles, starts, ends):
        if not cycle.is_read:
            continue
        inside = fires[(fires >= start) & (fires < end)]
        if not len(inside):
            raise ValueError(f"cycle {cycle.index} reads but SAE never rises through VDDL/2")
        at = inside[0]
        bl = np.interp(at, wave["time"], wave["bl"])
        blb = np.interp(at, wave["time"], wave["blb"])
        splits.append(abs(bl - blb))
    if not splits:
        raise ValueError("the pattern has no read")
    return min(splits) * 1e3


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="sram_meas.column", description="Errors, clock to Q and split of the column bench.")
    parser.add_argument("--wave", required=True, help="wrdata file: time clk qN bl blb sae")
    parser.add_argument("--pattern", required=True, help="pattern.csv")
    parser.add_argument("--vddh", required=True, type=supply, help="VDD in volts")
    parser.add_argument("--vddl", required=True, type=supply, help="VDDL in volts")
    parser.add_argument("--bit", required=True, type=int, choices=range(16), metavar="0..15", help="column on the bench")
    parser.add_argument("--code", choices=["picked", "default"], default="default",
                        help="which trim code ran: the figures of the default code carry _default")
    args = parser.parse_args(argv)
    suffix = "_default" if args.code == "default" else ""

    bits = [args.bit]
    failed = False
    try:
        cycles = read_pattern(args.pattern)
        wave = read_wave(args.wave, ["clk", q_name(args.bit), "bl", "blb", "sae"])
        print(f"errors{suffix} = {errors(wave, cycles, args.vddh, bits)}")
    except ValueError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    # Each remaining figure stands alone, so one that cannot be taken leaves the others printed.
    try:
        print(f"clk_to_q{suffix}_ns = {clk_to_q_ns(wave, cycles, args.vddh, bits):.4f}")
    except ValueError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        failed = True
    try:
        print(f"split{suffix}_mv = {split_mv(wave, cycles, args.vddh, args.vddl):.2f}")
    except ValueError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
