import subprocess
import sys

import numpy as np
import pytest

from sram_meas import snm

VDD = 0.72


def inverter(x, trip, gain=400.0):
    return np.clip(VDD / 2 - gain * (x - trip), 0.0, VDD)


def butterfly(trip_a, trip_b, points=1441):
    """Curve a gives QB from Q, curve b gives Q from QB, each a steep inverter."""
    sweep = np.linspace(0.0, VDD, points)
    return (sweep, inverter(sweep, trip_a)), (inverter(sweep, trip_b), sweep)


def write_vtc(path, curve_a, curve_b):
    sweep = curve_b[1]
    rows = np.column_stack([sweep, curve_a[0], curve_a[1], curve_b[0], curve_b[1]])
    with open(path, "w") as handle:
        handle.write(" v-sweep dc1.q_forced dc1.qb_free q_free qb_forced\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def run_cli(path):
    return subprocess.run([sys.executable, "-m", "sram_meas.snm", "--vtc", str(path)],
                          capture_output=True, text=True)


# KNOWN BUTTERFLIES
# With ideal inverters tripping at a and b, the lobes are min(a, VDD - b) and min(VDD - a, b).

def test_symmetric_latch_is_half_supply():
    assert snm.hold_snm(*butterfly(0.36, 0.36)) == pytest.approx(0.36, abs=2e-3)


@pytest.mark.parametrize("trip_a, trip_b, zero, one", [(0.30, 0.50, 0.22, 0.42), (0.50, 0.30, 0.42, 0.22)])
def test_skewed_latch_takes_smaller_lobe(trip_a, trip_b, zero, one):
    curves = butterfly(trip_a, trip_b)
    assert snm.lobes(*curves) == pytest.approx((zero, one), abs=2e-3)
    assert snm.hold_snm(*curves) == pytest.approx(0.22, abs=2e-3)


def test_monostable_latch_has_no_margin():
    sweep = np.linspace(0.0, VDD, 721)
    weak = 0.5 - 0.4 * sweep
    assert snm.hold_snm((sweep, weak), (weak, sweep)) < 1e-3


# COMMAND LINE

def test_cli_prints_millivolts(tmp_path):
    path = tmp_path / "vtc.dat"
    write_vtc(path, *butterfly(0.30, 0.50))
    assert snm.lobes(*snm.read_vtc(path)) == pytest.approx((0.22, 0.42), abs=2e-3)

    result = run_cli(path)
    assert result.returncode == 0
    name, value = result.stdout.strip().split(" = ")
    assert name == "snm_mv"
    assert float(value) == pytest.approx(220.0, abs=2.0)


def test_missing_file_fails(tmp_path):
    result = run_cli(tmp_path / "absent.dat")
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


@pytest.mark.parametrize("damage", ["text", "short", "nan", "columns", "header"])
def test_garbled_file_fails(tmp_path, damage):
    path = tmp_path / "vtc.dat"
    write_vtc(path, *butterfly(0.36, 0.36))
    lines = path.read_text().splitlines()
    if damage == "text":
        lines[200] = "Error: no such vector"
    elif damage == "short":
        lines = lines[:10]
    elif damage == "nan":
        lines[300] = lines[300].replace(lines[300].split()[2], "nan")
    elif damage == "columns":
        lines = [" ".join(line.split()[:4]) for line in lines]
    elif damage == "header":
        lines = lines[1:]
    path.write_text("\n".join(lines) + "\n")

    result = run_cli(path)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout
