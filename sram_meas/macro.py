import argparse
import re
import sys

import numpy as np

from sram_meas.pattern import read_pattern
from sram_meas.wave import crossings, read_wave, rising_crossings, within

SAMPLE_BEFORE_EDGE = 0.2e-9
EDGE_SPREAD_LIMIT = 1e-9    # clock edges in the run against the pattern, after the common delay


def q_name(bit):
    return f"q{bit}"


def cycle_windows(wave, cycles, vddh):
    """Start and end time of every cycle, from one rising CLK edge to the next."""
    edges = rising_crossings(wave["time"], wave["clk"], vddh / 2)
    if len(edges) != len(cycles):
        raise ValueError(f"{len(edges)} rising CLK edges in the run, the pattern has {len(cycles)} cycles")

    planned = np.array([c.edge_ns for c in cycles]) * 1e-9
    offset = edges - planned
    if np.ptp(offset) > EDGE_SPREAD_LIMIT:
        raise ValueError("CLK edges in the run do not follow the pattern's edge times")

    if len(cycles) > 1:
        last_end = edges[-1] + planned[-1] - planned[-2]
    else:
        last_end = wave["time"][-1]
    ends = np.append(edges[1:], last_end)
    if cycles[-1].is_read and wave["time"][-1] < last_end - SAMPLE_BEFORE_EDGE:
        raise ValueError("the run ends before the last read is sampled")
    return edges, ends


def _q_crossings(wave, vddh, bits):
    return {bit: crossings(wave["time"], wave[q_name(bit)], vddh / 2)[0] for bit in bits}


def errors(wave, cycles, vddh, bits):
    """Bit errors: a wrong read sample, or a crossing of VDD/2 that the cycle does not allow.

    A bit counts once per cycle at most. Nothing is checked before the first read, since Q is
    unknown until then.
    """
    starts, ends = cycle_windows(wave, cycles, vddh)
    q_crossings = _q_crossings(wave, vddh, bits)
    count = 0
    started = False
    for cycle, start, end in zip(cycles, starts, ends):
        started = started or cycle.is_read
        if not started:
            continue
        for bit in bits:
            passes = len(within(q_crossings[bit], start, end))
            if not cycle.is_read:
                count += passes > 0
            elif cycle.expected is not None:
                sample = np.interp(end - SAMPLE_BEFORE_EDGE, wave["time"], wave[q_name(bit)]) > vddh / 2
                wrong = bool(sample) != bool(cycle.expected >> bit & 1)
                count += wrong or passes > 1
    return count


def clk_to_q_ns(wave, cycles, vddh, bits):
    """Largest delay from the CLK edge to a Q crossing of VDD/2 over every read cycle."""
    starts, ends = cycle_windows(wave, cycles, vddh)
    q_crossings = _q_crossings(wave, vddh, bits)
    delays = []
    for cycle, start, end in zip(cycles, starts, ends):
        if not cycle.is_read:
            continue
        for bit in bits:
            passes = within(q_crossings[bit], start, end)
            if len(passes):
                delays.append(passes[-1] - start)
    if not delays:
        raise ValueError("no read changes a checked Q bit, so clock to Q is not measured")
    return max(delays) * 1e9


# COMMAND LINE

def parse_bits(text):
    bits = set()
    for part in text.split(","):
        match = re.fullmatch(r"(\d+)(?:-(\d+))?", part.strip())
        if not match:
            raise argparse.ArgumentTypeError(f"bad bit list {text!r}")
        low = int(match[1])
        high = int(match[2] or low)
        if not 0 <= low <= high <= 15:
            raise argparse.ArgumentTypeError(f"bad bit list {text!r}")
        bits.update(range(low, high + 1))
    return sorted(bits)


def supply(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"bad supply {text!r}") from None
    if not 0 < value < 10:
        raise argparse.ArgumentTypeError(f"bad supply {text!r}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sram_meas.macro", description="Errors and clock to Q of the macro bench.")
    parser.add_argument("--wave", required=True, help="wrdata file: time clk q0 .. q15")
    parser.add_argument("--pattern", required=True, help="pattern.csv")
    parser.add_argument("--vddh", required=True, type=supply, help="VDD in volts")
    parser.add_argument("--bits", default="0-15", type=parse_bits, help="checked Q bits, e.g. 0-15")
    args = parser.parse_args(argv)

    try:
        cycles = read_pattern(args.pattern)
        wave = read_wave(args.wave, ["clk"] + [q_name(b) for b in args.bits])
        print(f"errors = {errors(wave, cycles, args.vddh, args.bits)}")
        print(f"clk_to_q_ns = {clk_to_q_ns(wave, cycles, args.vddh, args.bits):.4f}")
    except ValueError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
