import pathlib
import re
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "timing_inputs.sp"
FIGURE = re.compile(r"^(setup_ns|hold_ns|high_min_ns|low_min_ns|d_setup_ns)\s*=\s*(\S+)\s*$", re.M)
SETUP_RESOLUTION_NS = 4 / 2 ** 8
HOLD_RESOLUTION_NS = 4.5 / 2 ** 8

# An ideal register in place of the macro: the master follows A while CLK is under 30% of VDD,
# and the slave follows the master while CLK is over 70% and CLK slowed by an RC is high. Every
# cell holds its preset state.
REGISTER = """
rclk clk_s clk_late 10k
cclk clk_late 0 10f
bmaster 0 master i = 1m * (v(a_s) - v(master)) * (1 - tanh(50 * (v(clk_s) - 0.3 * v(vddh)))) / 2
cmaster master 0 10f
rmaster master 0 1g
bslave 0 slave i = 1m * (v(master) - v(slave)) * (1 + tanh(50 * (v(clk_late) - v(vddh) / 2))) / 2
+ * (1 + tanh(50 * (v(clk_s) - 0.7 * v(vddh)))) / 2
cslave slave 0 10f
rslave slave 0 1g
eq q15 0 slave 0 1
xcol vddl column_cells
.subckt column_cells vddl
""" + "".join(
    f"vq{row} xc{row}_q 0 {{{row % 2} * vdd}}\nvqb{row} xc{row}_qb 0 {{{1 - row % 2} * vdd}}\n"
    for row in range(16)) + ".ends\n"


def figures_from_log(text):
    """Figures the deck printed, by name; a repeated or garbled figure raises."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise ValueError(f"{name} printed twice")
        number = float(value)
        if number != number or abs(number) == float("inf"):
            raise ValueError(f"{name} is {value}")
        found[name] = number
    return found


def register_deck(input_delay_ns, register=REGISTER):
    """The bench's stimulus and search around the ideal register, searches 1 and 2 only."""
    text = BENCH.read_text()
    start = text.index("* INPUT BUFFERS")
    end = text.index("* The stop time")
    params = ".param first_search=1 last_search=5 input_delay=0"
    assert text.count(params) == 1, "the search parameters of the bench have changed"
    text = text.replace(params, f".param first_search=1 last_search=2 input_delay={input_delay_ns}")
    header = ".param vdd=0.72 vddh=1.2\n"
    title, body = text[:start].split("\n", 1)
    body = "".join(line for line in body.splitlines(keepends=True) if not line.startswith(".include"))
    return f"{title}\n{header}{body}{register}{text[end:]}"


def run_deck(tmp_path, input_delay_ns, register=REGISTER):
    folder = tmp_path / f"register_{input_delay_ns}"
    folder.mkdir()
    (folder / "deck.sp").write_text(register_deck(input_delay_ns, register))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    return done.stdout + done.stderr


# KNOWN DELAY
# A edges moved later by input_delay need that much more setup and allow that much less hold.
# The register's own setup and hold fall out of the differences. A negative input_delay is
# avoided, because ngspice reads a negative .csparam value as a device line.

def test_setup_and_hold_follow_a_known_delay_in_both_signs(tmp_path):
    base = figures_from_log(run_deck(tmp_path, 0.3))
    later = figures_from_log(run_deck(tmp_path, 0.7))
    earlier = figures_from_log(run_deck(tmp_path, 0))
    assert later["setup_ns"] - base["setup_ns"] == pytest.approx(0.4, abs=2 * SETUP_RESOLUTION_NS)
    assert earlier["setup_ns"] - base["setup_ns"] == pytest.approx(-0.3, abs=2 * SETUP_RESOLUTION_NS)
    assert later["hold_ns"] - base["hold_ns"] == pytest.approx(-0.4, abs=2 * HOLD_RESOLUTION_NS)
    assert earlier["hold_ns"] - base["hold_ns"] == pytest.approx(0.3, abs=2 * HOLD_RESOLUTION_NS)


def test_delay_outside_both_brackets_prints_no_figure(tmp_path):
    log = run_deck(tmp_path, 4)
    assert "setup_ns search: no pass and fail boundary" in log
    assert "hold_ns search: no pass and fail boundary" in log
    assert figures_from_log(log) == {}


def test_a_lost_cell_fails_every_transient(tmp_path):
    flipped = REGISTER.replace("vq0 xc0_q 0 {0 * vdd}", "vq0 xc0_q 0 {1 * vdd}")
    assert flipped != REGISTER
    log = run_deck(tmp_path, 0.3, flipped)
    assert "passes" not in log
    assert figures_from_log(log) == {}


# CONFIGURATION

def test_timing_runs_the_signed_off_circuit():
    with open(ROOT / "signoff" / "sram16x16.toml", "rb") as handle:
        main = tomllib.load(handle)
    with open(ROOT / "timing" / "sram16x16_timing.toml", "rb") as handle:
        timing = tomllib.load(handle)
    assert timing["include"] == main["include"]
    assert timing["library"] == main["library"]
    assert timing["cell"] == main["cell"]
    assert timing["spice"] == main["spice"]
    assert "spec" not in timing
    assert [bench["deck"] for bench in timing["bench"]] == ["benches/timing_inputs.sp"]


# GARBLED RESULTS

@pytest.mark.parametrize("text", [
    "setup_ns = nan\n",
    "setup_ns = 1.2.3\n",
    "hold_ns = 0.1\nhold_ns = 0.2\n",
])
def test_garbled_figures_raise(text):
    with pytest.raises(ValueError):
        figures_from_log(text)


def test_figures_are_read_from_a_log():
    log = "setup_ns search: 1.5 ns passes\nsetup_ns = 8.515625e-01\nhold_ns = -3.2e-01\n"
    assert figures_from_log(log) == {"setup_ns": pytest.approx(0.8515625), "hold_ns": pytest.approx(-0.32)}
