import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sram_meas import macro
from sram_meas.pattern import read_pattern
from sram_meas.wave import read_wave

ROOT = Path(__file__).resolve().parent.parent
PATTERN = ROOT / "benches" / "pattern.csv"
VDDH = 1.2
SLEW = 0.1e-9
CLK_DELAY = 0.08e-9
BITS = list(range(16))


def write_pattern(path, rows, period_ns=10.0):
    lines = ["# synthetic", "cycle,edge_ns,cen,wen,addr,data"]
    for k, (cen, wen, addr, data) in enumerate(rows):
        lines.append(f"{k},{20 + k * period_ns:.3f},{cen},{wen},{addr},0x{data:04X}")
    path.write_text("\n".join(lines) + "\n")
    return path


class Run:
    """Ideal macro answering a pattern: Q of every read crosses VDD/2 a fixed delay after CLK."""

    def __init__(self, cycles, q_delay=1.7e-9, vddh=VDDH):
        self.vddh = vddh
        self.edges = [c.edge_ns * 1e-9 + CLK_DELAY for c in cycles]
        self.stop = self.edges[-1] + (self.edges[-1] - self.edges[-2])
        self.start = {"clk": 0.0}
        self.events = {"clk": []}
        for edge in self.edges:
            self.events["clk"] += [(edge, vddh), (edge + 3e-9, 0.0)]

        word = 0
        for bit in BITS:
            self.start[macro.q_name(bit)] = 0.0
            self.events[macro.q_name(bit)] = []
        for cycle, edge in zip(cycles, self.edges):
            if not cycle.is_read or cycle.expected is None:
                continue
            for bit in BITS:
                new = cycle.expected >> bit & 1
                if new != word >> bit & 1:
                    self.q_step(bit, edge + q_delay, new)
            word = cycle.expected

    def q_step(self, bit, t50, new):
        self.events[macro.q_name(bit)].append((t50, new * self.vddh))

    def q_pulse(self, bit, t50, width, level):
        self.events[macro.q_name(bit)] += [(t50, level * self.vddh), (t50 + width, (1 - level) * self.vddh)]

    def drop_steps(self, bit, start, end):
        name = macro.q_name(bit)
        self.events[name] = [e for e in self.events[name] if not start <= e[0] < end]

    def columns(self, names):
        rng = np.random.default_rng(7)
        steps = rng.uniform(0.02e-9, 0.3e-9, size=int(self.stop / 0.1e-9))
        grid = [np.cumsum(steps)]
        signals = {}
        for name in names:
            points = [(0.0, self.start[name])]
            for t50, new in sorted(self.events[name]):
                points += [(t50 - SLEW / 2, points[-1][1]), (t50 + SLEW / 2, new)]
            points.append((self.stop, points[-1][1]))
            signals[name] = points
            grid.append([p[0] for p in points])
        # Rounded, so that no two samples print as the same time
        time = np.unique(np.round(np.concatenate(grid), 16))
        time = time[time <= self.stop]
        return time, {n: np.interp(time, *zip(*p)) for n, p in signals.items()}

    def write(self, path, header_style=str):
        names = ["clk"] + [macro.q_name(b) for b in BITS]
        time, signals = self.columns(names)
        data = np.column_stack([time] + [signals[n] for n in names])
        header = " ".join(["time"] + [header_style(n) for n in names])
        np.savetxt(path, data, fmt="%.12e", header=header, comments="")
        return path


def measure(run, tmp_path, cycles):
    wave = read_wave(run.write(tmp_path / "macro.dat"), ["clk"] + [macro.q_name(b) for b in BITS])
    return macro.errors(wave, cycles, VDDH, BITS), macro.clk_to_q_ns(wave, cycles, VDDH, BITS)


def cli(*args):
    return subprocess.run([sys.executable, "-m", "sram_meas.macro", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.fixture
def short(tmp_path):
    rows = [
        (1, 0, 0, 0xAAAA),   # 0 idle
        (0, 0, 0, 0x5555),   # 1 write 0
        (0, 0, 1, 0xAAAA),   # 2 write 1
        (0, 1, 0, 0xAAAA),   # 3 read 0
        (0, 1, 1, 0x5555),   # 4 read 1
        (0, 0, 0, 0x0F0F),   # 5 write 0
        (1, 1, 0, 0x5555),   # 6 idle
        (0, 1, 0, 0xF0F0),   # 7 read 0, half the bits change
        (1, 1, 1, 0x5555),   # 8 idle
    ]
    return read_pattern(write_pattern(tmp_path / "short.csv", rows))


def window(run, cycle):
    return run.edges[cycle], run.edges[cycle + 1]


# IDEAL MACRO

def test_full_pattern_ideal_macro(tmp_path):
    cycles = read_pattern(PATTERN)
    assert measure(Run(cycles, q_delay=1.7e-9), tmp_path, cycles) == (0, pytest.approx(1.7, abs=1e-6))


def test_short_pattern_ideal_macro(tmp_path, short):
    assert measure(Run(short, q_delay=2.35e-9), tmp_path, short) == (0, pytest.approx(2.35, abs=1e-6))


def test_vector_names_in_v_form(tmp_path, short):
    path = Run(short).write(tmp_path / "macro.dat", header_style=lambda n: f"v({n})")
    wave = read_wave(path, ["clk", "q0"])
    assert macro.clk_to_q_ns(wave, short, VDDH, [0]) == pytest.approx(1.7, abs=1e-6)


# CLOCK TO Q

@pytest.mark.parametrize("slow_first", [True, False])
def test_clk_to_q_takes_the_slowest_read(tmp_path, short, slow_first):
    run = Run(short, q_delay=1.2e-9)
    slow, fast = (3, 4) if slow_first else (4, 3)
    start, end = window(run, slow)
    run.drop_steps(2, start, end)
    run.q_step(2, start + 3.1e-9, short[slow].expected >> 2 & 1)
    start, end = window(run, fast)
    run.drop_steps(4, start, end)
    run.q_step(4, start + 2.2e-9, short[fast].expected >> 4 & 1)
    assert measure(run, tmp_path, short) == (0, pytest.approx(3.1, abs=1e-6))


def test_clk_to_q_from_rising_edge_not_falling(tmp_path, short):
    run = Run(short, q_delay=3.6e-9)
    assert measure(run, tmp_path, short) == (0, pytest.approx(3.6, abs=1e-6))  # 0.6 from the falling edge


def test_clk_to_q_counts_the_settling_crossing(tmp_path, short):
    run = Run(short, q_delay=1.5e-9)
    start, _ = window(run, 7)
    run.q_pulse(0, start + 4e-9, 0.3e-9, 0)     # rises at 1.5 ns, dips, settles at 4.3 ns
    assert measure(run, tmp_path, short) == (1, pytest.approx(4.3, abs=1e-6))


def test_clk_to_q_without_any_change_fails(tmp_path):
    cycles = read_pattern(write_pattern(tmp_path / "p.csv", [
        (0, 0, 0, 0x0000), (0, 1, 0, 0xFFFF), (1, 1, 0, 0xFFFF)]))
    wave = read_wave(Run(cycles).write(tmp_path / "macro.dat"), ["clk", "q0"])
    assert macro.errors(wave, cycles, VDDH, [0]) == 0
    with pytest.raises(ValueError, match="no read"):
        macro.clk_to_q_ns(wave, cycles, VDDH, [0])


# ERRORS

def test_q_change_in_write_cycle_counts(tmp_path, short):
    run = Run(short)
    start, _ = window(run, 5)
    run.q_step(0, start + 2e-9, 1)      # early, to the value that the next read brings
    run.q_step(2, start + 2e-9, 1)
    errors, _ = measure(run, tmp_path, short)
    assert errors == 2


def test_q_change_in_idle_cycle_counts(tmp_path, short):
    run = Run(short)
    start, _ = window(run, 6)
    run.q_pulse(0, start + 1e-9, 0.5e-9, 1)     # glitch, back to the right level
    errors, _ = measure(run, tmp_path, short)
    assert errors == 1


def test_glitch_in_read_cycle_counts(tmp_path, short):
    run = Run(short)
    start, _ = window(run, 7)
    run.q_pulse(1, start + 0.5e-9, 0.4e-9, 0)   # stays high in this read, dips once
    run.q_pulse(0, start + 4e-9, 0.3e-9, 0)     # rises at 1.7 ns, then dips once
    errors, _ = measure(run, tmp_path, short)
    assert errors == 2


def test_wrong_read_counts_once_per_bit(tmp_path, short):
    run = Run(short)
    start, end = window(run, 7)
    for bit in (0, 2):
        run.drop_steps(bit, start, end)
    run.q_pulse(2, start + 1e-9, 0.3e-9, 1)     # stuck and glitching is still one error
    errors, _ = measure(run, tmp_path, short)
    assert errors == 2


def test_weak_read_below_half_supply_is_wrong(tmp_path, short):
    run = Run(short)
    start, end = window(run, 7)
    run.drop_steps(0, start, end)
    run.q_step(0, start + 1.7e-9, 0.4)      # stalls below VDD/2
    errors, _ = measure(run, tmp_path, short)
    assert errors == 1


def test_sample_point_is_before_next_edge(tmp_path, short):
    run = Run(short)
    start, end = window(run, 7)
    run.drop_steps(0, start, end)
    run.drop_steps(2, start, end)
    run.q_step(0, end - 0.3e-9, 1)      # settles in time
    run.q_step(2, end - 0.1e-9, 1)      # settles after the sample
    errors, delay = measure(run, tmp_path, short)
    assert errors == 1
    assert delay == pytest.approx(10 - 0.1, abs=1e-6)


def test_nothing_checked_before_first_read(tmp_path, short):
    run = Run(short)
    start, _ = window(run, 1)
    run.q_step(3, start + 1e-9, 1)
    run.q_step(3, start + 12e-9, 0)
    errors, _ = measure(run, tmp_path, short)
    assert errors == 0


def test_late_read_lands_in_next_cycle(tmp_path, short):
    run = Run(short)
    start, end = window(run, 4)
    for bit in BITS:
        run.drop_steps(bit, start, end)
        run.q_step(bit, end + 0.5e-9, short[4].expected >> bit & 1)
    errors, _ = measure(run, tmp_path, short)
    assert errors == 32     # a wrong sample in the read, a forbidden change in the write after it


def test_edge_count_must_match(tmp_path, short):
    run = Run(short)
    run.events["clk"] = run.events["clk"][:-2]
    wave = read_wave(run.write(tmp_path / "macro.dat"), ["clk", "q0"])
    with pytest.raises(ValueError, match="rising CLK edges"):
        macro.errors(wave, short, VDDH, [0])


def test_clock_edges_follow_pattern(tmp_path, short):
    run = Run(short)
    run.events["clk"][4] = (run.events["clk"][4][0] + 2e-9, VDDH)
    wave = read_wave(run.write(tmp_path / "macro.dat"), ["clk", "q0"])
    with pytest.raises(ValueError, match="do not follow"):
        macro.errors(wave, short, VDDH, [0])


# COMMAND LINE

def test_cli_prints_figures(tmp_path, short):
    pattern = write_pattern(tmp_path / "p.csv", [(c.cen, c.wen, c.addr, c.data) for c in short])
    wave = Run(short, q_delay=2.05e-9).write(tmp_path / "macro.dat")
    result = cli("--wave", wave, "--pattern", pattern, "--vddh", VDDH, "--bits", "0-15")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["errors = 0", "clk_to_q_ns = 2.0500"]


def test_cli_checks_only_named_bits(tmp_path, short):
    pattern = write_pattern(tmp_path / "p.csv", [(c.cen, c.wen, c.addr, c.data) for c in short])
    run = Run(short)
    start, _ = window(run, 6)
    run.q_pulse(4, start + 2e-9, 0.5e-9, 1)
    wave = run.write(tmp_path / "macro.dat")
    assert "errors = 1" in cli("--wave", wave, "--pattern", pattern, "--vddh", VDDH, "--bits", "0-15").stdout
    assert "errors = 0" in cli("--wave", wave, "--pattern", pattern, "--vddh", VDDH, "--bits", "0-3,5").stdout


def test_parse_bits():
    assert macro.parse_bits("0-15") == BITS
    assert macro.parse_bits("15") == [15]
    assert macro.parse_bits("0-2,7") == [0, 1, 2, 7]
    for text in ("16", "a", "3-", "-1", "5-2", ""):
        with pytest.raises(Exception):
            macro.parse_bits(text)


def garble(text, how):
    lines = text.splitlines()
    if how == "missing column":
        return "\n".join(" ".join(l.split()[:-1]) for l in lines)
    if how == "non-numeric":
        lines[50] = lines[50].replace("e", "x", 1)
    elif how == "short row":
        lines[50] = " ".join(lines[50].split()[:-2])
    elif how == "long row":
        lines[50] += " 0.0"
    elif how == "time back":
        lines[50], lines[51] = lines[51], lines[50]
    elif how == "repeated time":
        lines[51] = lines[50]
    elif how == "no samples":
        lines = lines[:1]
    return "\n".join(lines)


@pytest.mark.parametrize("how", ["missing file", "missing column", "non-numeric", "short row", "long row",
                                 "time back", "repeated time", "no samples", "empty"])
def test_cli_rejects_bad_wave(tmp_path, short, how):
    pattern = write_pattern(tmp_path / "p.csv", [(c.cen, c.wen, c.addr, c.data) for c in short])
    wave = Run(short).write(tmp_path / "macro.dat")
    if how == "missing file":
        wave.unlink()
    elif how == "empty":
        wave.write_text("")
    else:
        wave.write_text(garble(wave.read_text(), how))
    result = cli("--wave", wave, "--pattern", pattern, "--vddh", VDDH, "--bits", "0-15")
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


@pytest.mark.parametrize("args", [
    ["--pattern", "missing.csv"],
    ["--vddh", "-1"],
    ["--vddh", "abc"],
    ["--bits", "0-16"],
])
def test_cli_rejects_bad_arguments(tmp_path, short, args):
    pattern = write_pattern(tmp_path / "p.csv", [(c.cen, c.wen, c.addr, c.data) for c in short])
    wave = Run(short).write(tmp_path / "macro.dat")
    options = {"--wave": str(wave), "--pattern": str(pattern), "--vddh": str(VDDH), "--bits": "0-15"}
    options[args[0]] = args[1]
    result = cli(*[x for pair in options.items() for x in pair])
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert result.stderr.strip()


def test_cli_fails_without_clk_to_q_but_reports_errors(tmp_path):
    rows = [(0, 0, 0, 0x0000), (0, 1, 0, 0xFFFF), (1, 1, 0, 0xFFFF)]
    pattern = write_pattern(tmp_path / "p.csv", rows)
    wave = Run(read_pattern(pattern)).write(tmp_path / "macro.dat")
    result = cli("--wave", wave, "--pattern", pattern, "--vddh", VDDH, "--bits", "0-15")
    assert result.returncode != 0
    assert result.stdout.splitlines() == ["errors = 0"]
    assert "clock to Q" in result.stderr
