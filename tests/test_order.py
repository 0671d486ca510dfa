import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sram_meas import order
from sram_meas.pattern import read_pattern
from sram_meas.wave import read_wave

ROOT = Path(__file__).resolve().parent.parent
VDDH = 1.32
VDDL = 0.72
RAMP = 0.2e-9

ROWS = [
    (1, 0, 0, 0xAAAA),   # 0 idle
    (0, 0, 0, 0x5555),   # 1 write 0
    (0, 1, 0, 0xAAAA),   # 2 read 0
    (0, 0, 1, 0xAAAA),   # 3 write 1
    (0, 1, 1, 0x5555),   # 4 read 1
    (1, 1, 2, 0x5555),   # 5 idle
]


def write_pattern(path, rows=ROWS):
    lines = ["cycle,edge_ns,cen,wen,addr,data"]
    for k, (cen, wen, addr, data) in enumerate(rows):
        lines.append(f"{k},{20 + 10 * k:.3f},{cen},{wen},{addr},0x{data:04X}")
    path.write_text("\n".join(lines) + "\n")
    return path


class Bench:
    """Ideal control lines: each access raises its wordline and, in a write, WE, then PRE_N
    falls back after both."""

    def __init__(self, cycles):
        self.edges = [c.edge_ns * 1e-9 for c in cycles]
        self.stop = self.edges[-1] + 10e-9
        self.points = {name: [(0.0, level)] for name, level in
                       [("clk", 0.0), ("rwl", 0.0), ("rwlr", 0.0), ("wwl", 0.0), ("we", 0.0),
                        ("pre_n", 0.0), ("en", VDDL)]}
        self.cycles = cycles

    def pulse(self, name, rise, fall, high=VDDL, low=0.0):
        points = self.points[name]
        points += [(rise - RAMP / 2, low), (rise + RAMP / 2, high), (fall - RAMP / 2, high), (fall + RAMP / 2, low)]

    def build(self, replica_lead=0.0, precharge_after=0.3e-9, reopen=5.0e-9):
        for cycle, edge in zip(self.cycles, self.edges):
            self.pulse("clk", edge, edge + 3e-9, VDDH)
            self.pulse("en", edge + 0.3e-9, edge + reopen, 0.0, VDDL)
            if cycle.is_read:
                self.pulse("rwl", edge + 1.5e-9, edge + 4e-9)
                self.pulse("rwlr", edge + 1.5e-9 - replica_lead, edge + 4e-9)
                last = edge + 4e-9
            elif cycle.is_write:
                self.pulse("rwlr", edge + 1.5e-9, edge + 4e-9)
                self.pulse("wwl", edge + 1.5e-9, edge + 4e-9)
                self.pulse("we", edge + 1.2e-9, edge + 4.2e-9)
                last = edge + 4.2e-9
            else:
                continue
            self.pulse("pre_n", edge + 0.5e-9, last + RAMP + precharge_after)
        return self

    def write(self, path, names=order.COLUMNS):
        return save_wave(path, self.points, names, self.stop)


def save_wave(path, points, names, stop):
    """Write piecewise-linear waveforms on a 50 ps grid plus their own corners."""
    grid = [np.arange(0.0, stop, 0.05e-9)] + [[p[0] for p in points[n]] for n in names]
    time = np.unique(np.round(np.concatenate(grid), 16))
    time = time[time <= stop]
    values = [np.interp(time, *zip(*sorted(points[n]))) for n in names]
    np.savetxt(path, np.column_stack([time] + values), fmt="%.12e", header=" ".join(["time"] + names), comments="")
    return path


@pytest.fixture
def cycles(tmp_path):
    return read_pattern(write_pattern(tmp_path / "p.csv"))


def measure(tmp_path, cycles, function, **settings):
    wave = read_wave(Bench(cycles).build(**settings).write(tmp_path / "order.dat"), order.COLUMNS)
    return function(wave, cycles, VDDH, VDDL)


def cli(tmp_path, wave):
    args = ["--wave", wave, "--pattern", tmp_path / "p.csv", "--vddh", VDDH, "--vddl", VDDL]
    return subprocess.run([sys.executable, "-m", "sram_meas.order", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


# REPLICA WORDLINE

@pytest.mark.parametrize("lead", [0.0, 0.25e-9, -0.15e-9])
def test_replica_skew_either_side(tmp_path, cycles, lead):
    assert measure(tmp_path, cycles, order.replica_skew_ns, replica_lead=lead) == pytest.approx(abs(lead) * 1e9, abs=1e-6)


def test_replica_skew_ignores_writes(tmp_path, cycles):
    bench = Bench(cycles).build()
    write = bench.edges[1]
    bench.points["rwlr"] = [p for p in bench.points["rwlr"] if not write <= p[0] < write + 10e-9]
    bench.pulse("rwlr", write + 0.5e-9, write + 4e-9)
    wave = read_wave(bench.write(tmp_path / "order.dat"), order.COLUMNS)
    assert order.replica_skew_ns(wave, cycles, VDDH, VDDL) == pytest.approx(0.0, abs=1e-6)


def test_read_without_wordline_fails(tmp_path, cycles):
    bench = Bench(cycles).build()
    read = bench.edges[2]
    bench.points["rwl"] = [p for p in bench.points["rwl"] if not read <= p[0] < read + 10e-9]
    wave = read_wave(bench.write(tmp_path / "order.dat"), order.COLUMNS)
    with pytest.raises(ValueError, match="cycle 2"):
        order.replica_skew_ns(wave, cycles, VDDH, VDDL)


# PRECHARGE AFTER THE WORDLINES

@pytest.mark.parametrize("after", [0.4e-9, -0.3e-9])
def test_precharge_wait(tmp_path, cycles, after):
    # PRE_N's midpoint is RAMP + after past WE's, and each threshold sits 0.4 RAMP from its midpoint
    expected = after + 0.2 * RAMP
    assert measure(tmp_path, cycles, order.precharge_wait_ns, precharge_after=after) == pytest.approx(expected * 1e9, abs=1e-3)


def test_precharge_never_back_fails(tmp_path, cycles):
    bench = Bench(cycles).build()
    write = bench.edges[3]
    bench.points["pre_n"] = [p for p in bench.points["pre_n"] if not write <= p[0] < write + 10e-9]
    bench.points["pre_n"] += [(write + 0.4e-9, 0.0), (write + 0.6e-9, VDDL), (write + 10e-9, VDDL)]
    wave = read_wave(bench.write(tmp_path / "order.dat"), order.COLUMNS)
    with pytest.raises(ValueError, match="cycle 3"):
        order.precharge_wait_ns(wave, cycles, VDDH, VDDL)


# LATCH REOPENING

@pytest.mark.parametrize("reopen", [4.0e-9, 7.5e-9])
def test_latch_reopen(tmp_path, cycles, reopen):
    assert measure(tmp_path, cycles, order.latch_reopen_ns, reopen=reopen) == pytest.approx(reopen * 1e9, abs=1e-3)


def test_latch_never_reopens_fails(tmp_path, cycles):
    bench = Bench(cycles).build()
    read = bench.edges[4]
    bench.points["en"] = [p for p in bench.points["en"] if not read <= p[0] < read + 10e-9]
    bench.points["en"] += [(read + 0.2e-9, VDDL), (read + 0.4e-9, 0.0), (read + 10e-9, 0.0)]
    bench.points["en"].sort()
    wave = read_wave(bench.write(tmp_path / "order.dat"), order.COLUMNS)
    with pytest.raises(ValueError, match="cycle 4"):
        order.latch_reopen_ns(wave, cycles, VDDH, VDDL)


# COMMAND LINE

def test_cli_prints_figures(tmp_path, cycles):
    wave = Bench(cycles).build(replica_lead=0.05e-9, reopen=5.5e-9).write(tmp_path / "order.dat")
    result = cli(tmp_path, wave)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["replica_skew_ns", "precharge_wait_ns", "latch_reopen_ns"]
    assert "replica_skew_ns = 0.0500" in result.stdout
    assert "latch_reopen_ns = 5.5000" in result.stdout


@pytest.mark.parametrize("missing", order.COLUMNS)
def test_cli_fails_on_missing_column(tmp_path, cycles, missing):
    names = [n for n in order.COLUMNS if n != missing]
    wave = Bench(cycles).build().write(tmp_path / "order.dat", names)
    result = cli(tmp_path, wave)
    assert result.returncode != 0
    assert result.stdout == ""
    assert missing in result.stderr


def test_cli_fails_on_garbled_row(tmp_path, cycles):
    wave = Bench(cycles).build().write(tmp_path / "order.dat")
    lines = wave.read_text().splitlines()
    lines[40] = lines[40][: len(lines[40]) // 2]
    wave.write_text("\n".join(lines) + "\n")
    result = cli(tmp_path, wave)
    assert result.returncode != 0
    assert result.stdout == ""


def test_cli_fails_on_missing_wave(tmp_path, cycles):
    result = cli(tmp_path, tmp_path / "none.dat")
    assert result.returncode != 0 and result.stdout == ""


# WRITE WINDOW

def write_wave(path, cycles, flip_at=1.0e-9, foot_at=3.5e-9, start=None, stuck=()):
    """FOOT off from 1 ns to foot_at in every write; each written cell crosses zero flip_at
    after the edge unless its row is in stuck. start gives the rows' levels before the first write."""
    edges = [c.edge_ns * 1e-9 for c in cycles]
    stop = edges[-1] + 10e-9
    level = dict(start or {0: VDDL, 1: -VDDL})
    points = {"clk": [(0.0, 0.0)], "foot": [(0.0, VDDL)]}
    points.update({f"cell{row}": [(0.0, level.get(row, VDDL))] for row in range(16)})
    for cycle, edge in zip(cycles, edges):
        points["clk"] += [(edge - RAMP / 2, 0.0), (edge + RAMP / 2, VDDH), (edge + 3e-9 - RAMP / 2, VDDH), (edge + 3e-9 + RAMP / 2, 0.0)]
        if not cycle.is_write:
            continue
        points["foot"] += [(edge + 1e-9 - RAMP / 2, VDDL), (edge + 1e-9 + RAMP / 2, 0.0),
                           (foot_at + edge - RAMP / 2, 0.0), (foot_at + edge + RAMP / 2, VDDL)]
        target = VDDL if (cycle.data >> order.BIT) & 1 else -VDDL
        name = f"cell{cycle.addr}"
        if cycle.addr in stuck or level.get(cycle.addr, VDDL) == target:
            continue
        points[name] += [(edge + flip_at - RAMP / 2, -target), (edge + flip_at + RAMP / 2, target)]
        level[cycle.addr] = target
    return save_wave(path, points, order.WRITE_COLUMNS, stop)


def margin(path, cycles):
    return order.write_margin_ns(read_wave(path, order.WRITE_COLUMNS), cycles, VDDH, VDDL)


@pytest.mark.parametrize("flip_at, foot_at", [(1.0e-9, 3.5e-9), (2.2e-9, 2.0e-9)])
def test_write_margin(tmp_path, cycles, flip_at, foot_at):
    path = write_wave(tmp_path / "write.dat", cycles, flip_at, foot_at)
    assert margin(path, cycles) == pytest.approx((foot_at - flip_at) * 1e9, abs=1e-3)


def test_write_margin_skips_a_cell_that_holds_its_data(tmp_path, cycles):
    # row 1 already holds a one, so only the write of row 0 flips a cell
    path = write_wave(tmp_path / "write.dat", cycles, start={0: VDDL, 1: VDDL})
    assert margin(path, cycles) == pytest.approx(2.5, abs=1e-3)


def test_write_margin_fails_where_the_cell_does_not_flip(tmp_path, cycles):
    path = write_wave(tmp_path / "write.dat", cycles, stuck=(1,))
    with pytest.raises(ValueError, match="cycle 3"):
        margin(path, cycles)


def test_write_margin_fails_without_a_flip(tmp_path, cycles):
    path = write_wave(tmp_path / "write.dat", cycles, start={0: -VDDL, 1: VDDL})
    with pytest.raises(ValueError, match="no write"):
        margin(path, cycles)


def test_cli_prints_write_margin(tmp_path, cycles):
    wave = Bench(cycles).build().write(tmp_path / "order.dat")
    write = write_wave(tmp_path / "write.dat", cycles)
    result = subprocess.run([sys.executable, "-m", "sram_meas.order", "--wave", str(wave), "--pattern", str(tmp_path / "p.csv"),
                             "--vddh", str(VDDH), "--vddl", str(VDDL), "--write-wave", str(write)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "write_margin_ns = 2.5000" in result.stdout


def test_cli_fails_on_write_wave_without_a_cell(tmp_path, cycles):
    wave = Bench(cycles).build().write(tmp_path / "order.dat")
    write = write_wave(tmp_path / "write.dat", cycles)
    lines = write.read_text().splitlines()
    header = lines[0].split()
    keep = [i for i, n in enumerate(header) if n != "cell7"]
    write.write_text("\n".join(" ".join(line.split()[i] for i in keep) for line in lines) + "\n")
    result = subprocess.run([sys.executable, "-m", "sram_meas.order", "--wave", str(wave), "--pattern", str(tmp_path / "p.csv"),
                             "--vddh", str(VDDH), "--vddl", str(VDDL), "--write-wave", str(write)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "cell7" in result.stderr
    assert "write_margin_ns" not in result.stdout
