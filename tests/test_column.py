import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sram_meas import column
from sram_meas.pattern import read_pattern
from sram_meas.wave import read_wave

ROOT = Path(__file__).resolve().parent.parent
VDDH = 1.32
VDDL = 0.72
CLK_DELAY = 0.08e-9
SAE_RAMP = 0.4e-9       # slow on purpose: a wrong threshold moves the sample into the tail
DISCHARGE_START = 0.5e-9
COLUMNS = ["clk", "q15", "bl", "blb", "sae"]

ROWS = [
    (1, 0, 0, 0xAAAA),   # 0 idle
    (0, 0, 0, 0x5555),   # 1 write 0
    (0, 0, 1, 0xAAAA),   # 2 write 1
    (0, 1, 0, 0xAAAA),   # 3 read 0, bit 15 low
    (0, 1, 1, 0x5555),   # 4 read 1, bit 15 high
    (0, 0, 2, 0xFFFF),   # 5 write 2
    (0, 1, 0, 0xAAAA),   # 6 read 0, bit 15 low
    (1, 1, 2, 0x5555),   # 7 idle
]
READS = [3, 4, 6]


def write_pattern(path, rows=ROWS):
    lines = ["# synthetic", "cycle,edge_ns,cen,wen,addr,data"]
    for k, (cen, wen, addr, data) in enumerate(rows):
        lines.append(f"{k},{20 + 10 * k:.3f},{cen},{wen},{addr},0x{data:04X}")
    path.write_text("\n".join(lines) + "\n")
    return path


class Bench:
    """Ideal column: one bitline falls from the wordline on, and the latch pulls it down fast
    once SAE has crossed VDDL/2."""

    def __init__(self, cycles, splits, sae_at=2.0e-9, q_delay=1.9e-9):
        self.edges = [c.edge_ns * 1e-9 + CLK_DELAY for c in cycles]
        self.stop = self.edges[-1] + 10e-9
        self.points = {name: [(0.0, level)] for name, level in
                       [("clk", 0.0), ("q15", 0.0), ("bl", VDDL), ("blb", VDDL), ("sae", 0.0)]}
        for edge in self.edges:
            self.ramp("clk", edge, VDDH, 0.1e-9)
            self.ramp("clk", edge + 3e-9, 0.0, 0.1e-9)

        q = 0
        for cycle, edge in zip(cycles, self.edges):
            if not cycle.is_read:
                continue
            bit = cycle.expected >> 15 & 1
            self.access(edge, splits[cycle.index], sae_at, falling="blb" if bit else "bl")
            if bit != q:
                self.ramp("q15", edge + q_delay, bit * VDDH, 0.1e-9)
                q = bit

    def ramp(self, name, t50, level, width):
        points = self.points[name]
        points += [(t50 - width / 2, points[-1][1]), (t50 + width / 2, level)]

    def access(self, edge, split, sae_at, falling):
        fire = edge + sae_at
        self.points[falling] += [
            (edge + DISCHARGE_START, VDDL),
            (fire, VDDL - split),
            (fire + 0.1e-9, 0.0),
            (edge + 4.0e-9, 0.0),
            (edge + 4.2e-9, VDDL),
        ]
        self.sae_pulse(fire)

    def sae_pulse(self, fire, end=None):
        end = end or fire + 2e-9
        self.ramp("sae", fire, VDDL, SAE_RAMP)
        self.ramp("sae", end, 0.0, 0.1e-9)

    def drop_sae(self, cycle):
        start, end = self.edges[cycle], self.edges[cycle + 1]
        self.points["sae"] = [p for p in self.points["sae"] if not start <= p[0] < end]

    def write(self, path, names=COLUMNS):
        rng = np.random.default_rng(3)
        grid = [np.cumsum(rng.uniform(0.02e-9, 0.3e-9, size=int(self.stop / 0.1e-9)))]
        grid += [[p[0] for p in self.points[n]] for n in names]
        time = np.unique(np.round(np.concatenate(grid), 16))
        time = time[time <= self.stop]
        values = [np.interp(time, *zip(*sorted(self.points[n]))) for n in names]
        np.savetxt(path, np.column_stack([time] + values), fmt="%.12e",
                   header=" ".join(["time"] + names), comments="")
        return path


@pytest.fixture
def cycles(tmp_path):
    return read_pattern(write_pattern(tmp_path / "p.csv"))


def split_of(bench, tmp_path, cycles):
    wave = read_wave(bench.write(tmp_path / "column.dat"), COLUMNS)
    return column.split_mv(wave, cycles, VDDH, VDDL)


def cli(tmp_path, wave, *extra):
    args = ["--wave", wave, "--pattern", tmp_path / "p.csv", "--vddh", VDDH, "--vddl", VDDL, "--bit", 15, *extra]
    return subprocess.run([sys.executable, "-m", "sram_meas.column", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


# SPLIT

def test_split_at_sense_enable(tmp_path, cycles):
    bench = Bench(cycles, {3: 0.150, 4: 0.135, 6: 0.170})
    assert split_of(bench, tmp_path, cycles) == pytest.approx(135.0, abs=1e-6)


@pytest.mark.parametrize("low_read", READS)
def test_split_takes_smallest_read(tmp_path, cycles, low_read):
    splits = {k: 0.160 for k in READS}
    splits[low_read] = 0.125
    assert split_of(Bench(cycles, splits), tmp_path, cycles) == pytest.approx(125.0, abs=1e-6)


@pytest.mark.parametrize("order", [(0.140, 0.190), (0.190, 0.140)])
def test_split_either_bitline(tmp_path, cycles, order):
    # Read 3 pulls BL and read 4 pulls BLB, so a signed difference would fail one order
    splits = {3: order[0], 4: order[1], 6: 0.200}
    assert split_of(Bench(cycles, splits), tmp_path, cycles) == pytest.approx(140.0, abs=1e-6)


def test_split_before_early_tail(tmp_path, cycles):
    bench = Bench(cycles, {3: 0.130, 4: 0.130, 6: 0.130}, sae_at=1.3e-9)
    wave = read_wave(bench.write(tmp_path / "column.dat"), COLUMNS)

    # The tail makes the split several times larger within a tenth of the SAE ramp
    fire = bench.edges[3] + 1.3e-9
    later = fire + SAE_RAMP / 10
    tail = abs(np.interp(later, wave["time"], wave["bl"]) - np.interp(later, wave["time"], wave["blb"]))
    assert tail > 0.3
    assert column.split_mv(wave, cycles, VDDH, VDDL) == pytest.approx(130.0, abs=1e-6)


def test_split_ignores_sense_enable_outside_reads(tmp_path, cycles):
    bench = Bench(cycles, {k: 0.150 for k in READS})
    bench.sae_pulse(bench.edges[5] + 2e-9)      # a write with no split at all
    bench.points["sae"].sort()
    assert split_of(bench, tmp_path, cycles) == pytest.approx(150.0, abs=1e-6)


def test_split_takes_first_sense_enable_of_a_read(tmp_path, cycles):
    bench = Bench(cycles, {k: 0.150 for k in READS})
    bench.sae_pulse(bench.edges[4] + 6e-9, bench.edges[4] + 7e-9)   # bitlines back at VDDL by then
    bench.points["sae"].sort()
    assert split_of(bench, tmp_path, cycles) == pytest.approx(150.0, abs=1e-6)


def test_read_without_sense_enable_fails(tmp_path, cycles):
    bench = Bench(cycles, {k: 0.150 for k in READS})
    bench.drop_sae(4)
    with pytest.raises(ValueError, match="cycle 4"):
        split_of(bench, tmp_path, cycles)


# COMMAND LINE

def test_cli_prints_figures(tmp_path, cycles):
    wave = Bench(cycles, {3: 0.150, 4: 0.135, 6: 0.170}, q_delay=2.45e-9).write(tmp_path / "column.dat")
    result = cli(tmp_path, wave)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "errors_default = 0",
        "clk_to_q_default_ns = 2.4500",
        "split_default_mv = 135.00",
    ]


def test_cli_names_the_picked_code_figures_plainly(tmp_path, cycles):
    wave = Bench(cycles, {3: 0.150, 4: 0.135, 6: 0.170}, q_delay=2.45e-9).write(tmp_path / "column.dat")
    result = cli(tmp_path, wave, "--code", "picked")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "errors = 0",
        "clk_to_q_ns = 2.4500",
        "split_mv = 135.00",
    ]


def test_cli_counts_errors_on_bit_15(tmp_path, cycles):
    bench = Bench(cycles, {k: 0.150 for k in READS})
    start = bench.edges[5]
    glitch = [(0.95e-9, VDDH), (1.05e-9, 0.0), (1.25e-9, 0.0), (1.35e-9, VDDH)]    # Q is high after read 4
    bench.points["q15"] += [(start + t, v) for t, v in glitch]
    bench.points["q15"].sort()
    result = cli(tmp_path, bench.write(tmp_path / "column.dat"))
    assert result.returncode == 0, result.stderr
    assert "errors_default = 1" in result.stdout.splitlines()


def test_cli_fails_on_read_without_sense_enable(tmp_path, cycles):
    bench = Bench(cycles, {k: 0.150 for k in READS})
    bench.drop_sae(6)
    result = cli(tmp_path, bench.write(tmp_path / "column.dat"))
    assert result.returncode != 0
    assert "split_default_mv" not in result.stdout
    assert "SAE" in result.stderr


@pytest.mark.parametrize("missing", ["bl", "blb", "sae", "q15", "clk"])
def test_cli_fails_on_missing_column(tmp_path, cycles, missing):
    names = [n for n in COLUMNS if n != missing]
    wave = Bench(cycles, {k: 0.150 for k in READS}).write(tmp_path / "column.dat", names)
    result = cli(tmp_path, wave)
    assert result.returncode != 0
    assert result.stdout == ""
    assert missing in result.stderr


def test_cli_fails_on_garbled_row(tmp_path, cycles):
    wave = Bench(cycles, {k: 0.150 for k in READS}).write(tmp_path / "column.dat")
    lines = wave.read_text().splitlines()
    lines[40] = lines[40][: len(lines[40]) // 2]
    wave.write_text("\n".join(lines) + "\n")
    result = cli(tmp_path, wave)
    assert result.returncode != 0
    assert result.stdout == ""


def test_cli_fails_on_missing_files(tmp_path, cycles):
    result = cli(tmp_path, tmp_path / "none.dat")
    assert result.returncode != 0 and result.stdout == ""
    wave = Bench(cycles, {k: 0.150 for k in READS}).write(tmp_path / "column.dat")
    (tmp_path / "p.csv").unlink()
    result = cli(tmp_path, wave)
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("extra", [["--bit", "16"], ["--vddl", "0"]])
def test_cli_rejects_bad_arguments(tmp_path, cycles, extra):
    wave = Bench(cycles, {k: 0.150 for k in READS}).write(tmp_path / "column.dat")
    result = cli(tmp_path, wave, *extra)
    assert result.returncode != 0
    assert result.stdout == ""
