import pathlib
import re
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BODY = ROOT / "benches" / "timing_inputs.spice"
DECKS = ["address", "cen", "wen", "data", "clock"]
INPUTS = ["a", "cen", "wen", "d"]
EDGES = ["setup_rise", "setup_fall", "hold_rise", "hold_fall"]
INPUT_FIGURES = [f"{name}_{edge}_ns" for name in INPUTS for edge in EDGES]
FIGURE = re.compile(r"^((?:%s)_(?:setup|hold)_(?:rise|fall)_ns|clk_high_min_ns|clk_low_min_ns)\s*=\s*(\S+)\s*$"
                    % "|".join(INPUTS), re.M)
SETUP_RESOLUTION_NS = 4 / 2 ** 8
HOLD_RESOLUTION_NS = 5 / 2 ** 8

# An ideal macro in place of the real one. A master stage for each input (A, CEN, WEN, D)
# follows its input while CLK is under 30% of VDD. A slave stage follows the master while CLK is
# over 70% and CLK slowed by an RC is over 30%, and the access acts once the slowed CLK is over
# 80%: with CEN low, a read drives Q to the addressed cell (row 0 or row 15), and a write
# drives that cell to D. Rows 0 and 15 are capacitors that writes change; the other cells are
# sources holding the checkerboard.
def _high(node, level):
    return f"(1 + tanh(50 * (v({node}) - {level} * v(vddh)))) / 2"


def _low(node, level):
    return f"(1 - tanh(50 * (v({node}) - {level} * v(vddh)))) / 2"


SLAVE_OPEN = f"{_high('clk_late', 0.3)} * {_high('clk_s', 0.7)}"
ACTS = f"{_high('clk_late', 0.8)} * {_high('clk_s', 0.7)} * {_low('s_cen', 0.5)}"
ROW = "v(s_a) / v(vddh)"
REGISTER = """
rclk clk_s clk_late 10k
cclk clk_late 0 10f
""" + "".join(f"""bm_{name} 0 m_{name} i = 1m * (v({name}_s) - v(m_{name})) * {_low('clk_s', 0.3)}
cm_{name} m_{name} 0 10f
rm_{name} m_{name} 0 1g
bs_{name} 0 s_{name} i = 1m * (v(m_{name}) - v(s_{name})) * {SLAVE_OPEN}
cs_{name} s_{name} 0 10f
rs_{name} s_{name} 0 1g
""" for name in INPUTS) + f"""bq 0 q15 i = 1m * (({ROW} * v(c15) + (1 - {ROW}) * v(c0)) * v(vddh) / v(vddl) - v(q15))
+ * {ACTS} * {_high('s_wen', 0.5)}
cq q15 0 10f
rq q15 0 1g
bw0 0 c0 i = 1m * (v(s_d) * v(vddl) / v(vddh) - v(c0)) * {ACTS} * {_low('s_wen', 0.5)} * (1 - {ROW})
cc0 c0 0 10f
rc0 c0 0 1t
bw15 0 c15 i = 1m * (v(s_d) * v(vddl) / v(vddh) - v(c15)) * {ACTS} * {_low('s_wen', 0.5)} * {ROW}
cc15 c15 0 10f
rc15 c15 0 1t
.ic v(c0)=0 v(c15)={{vdd}}
xcol vddl c0 c15 column_cells
.subckt column_cells vddl c0 c15
e0q xc0_q 0 c0 0 1
b0qb xc0_qb 0 v = v(vddl) - v(c0)
e15q xc15_q 0 c15 0 1
b15qb xc15_qb 0 v = v(vddl) - v(c15)
""" + "".join(
    f"vq{row} xc{row}_q 0 {{{row % 2} * vdd}}\nvqb{row} xc{row}_qb 0 {{{1 - row % 2} * vdd}}\n"
    for row in range(1, 15)) + ".ends\n"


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
    """The bench's stimulus and searches 1 to 16 around the ideal macro."""
    text = BODY.read_text()
    start = text.index("* INPUT BUFFERS")
    end = text.index("* The stop time")
    body = "".join(line for line in text[:start].splitlines(keepends=True) if not line.startswith(".include"))
    header = (".param vdd=0.72 vddh=1.2\n"
              f".param first_search=1 last_search=16 input_delay={input_delay_ns}\n")
    return f"sram16x16 input timing around an ideal macro\n{header}{body}{register}{text[end:]}.end\n"


def run_deck(tmp_path, input_delay_ns, register=REGISTER):
    folder = tmp_path / f"register_{input_delay_ns}"
    folder.mkdir()
    (folder / "deck.sp").write_text(register_deck(input_delay_ns, register))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    return done.stdout + done.stderr


# KNOWN DELAY
# Every input edge moved later by input_delay needs that much more setup and allows that much
# less hold, in both directions of each input. The ideal macro's own setup and hold fall out of
# the differences. A negative input_delay is avoided, because ngspice reads a negative
# .csparam value as a device line. The CLK phase searches (17 and 18) do not move with the
# input edges and are not run here.

@pytest.fixture(scope="module")
def shifted(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("shift")
    return {delay: figures_from_log(run_deck(tmp_path, delay)) for delay in (0, 0.3, 0.7)}


@pytest.mark.parametrize("figure", INPUT_FIGURES)
def test_every_input_search_follows_a_known_delay_in_both_signs(shifted, figure):
    base, later, earlier = shifted[0.3][figure], shifted[0.7][figure], shifted[0][figure]
    sign = 1 if "_setup_" in figure else -1
    resolution = SETUP_RESOLUTION_NS if sign > 0 else HOLD_RESOLUTION_NS
    assert later - base == pytest.approx(sign * 0.4, abs=2 * resolution)
    assert earlier - base == pytest.approx(-sign * 0.3, abs=2 * resolution)


def test_delay_outside_every_bracket_prints_no_figure(tmp_path):
    log = run_deck(tmp_path, 4)
    for figure in INPUT_FIGURES:
        assert f"{figure} search: no pass and fail boundary" in log
    assert figures_from_log(log) == {}


def test_a_lost_cell_fails_every_transient(tmp_path):
    flipped = REGISTER.replace("vq7 xc7_q 0 {1 * vdd}", "vq7 xc7_q 0 {0 * vdd}")
    assert flipped != REGISTER
    log = run_deck(tmp_path, 0.3, flipped)
    assert "passes" not in log
    assert "fails" in log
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
    assert [bench["deck"] for bench in timing["bench"]] == [f"benches/timing_{deck}.sp" for deck in DECKS]


def test_the_decks_split_the_searches_in_order():
    ranges = []
    for deck in DECKS:
        text = (ROOT / "benches" / f"timing_{deck}.sp").read_text()
        found = re.findall(r"^\.param first_search=(\d+) last_search=(\d+) input_delay=0$", text, re.M)
        assert len(found) == 1, deck
        assert ".include timing_inputs.spice" in text
        ranges.append(tuple(int(number) for number in found[0]))
    assert [low for low, _ in ranges] == [1] + [high + 1 for _, high in ranges[:-1]]
    assert ranges[-1][1] == 18


# GARBLED RESULTS

@pytest.mark.parametrize("text", [
    "a_setup_rise_ns = nan\n",
    "cen_hold_fall_ns = 1.2.3\n",
    "d_hold_rise_ns = 0.1\nd_hold_rise_ns = 0.2\n",
])
def test_garbled_figures_raise(text):
    with pytest.raises(ValueError):
        figures_from_log(text)


def test_figures_are_read_from_a_log():
    log = ("wen_setup_fall_ns search: 1.5 ns passes\nwen_setup_fall_ns = 8.515625e-01\n"
           "a_hold_rise_ns = -3.2e-01\nclk_low_min_ns = 1.4\n")
    assert figures_from_log(log) == {"wen_setup_fall_ns": pytest.approx(0.8515625),
                                     "a_hold_rise_ns": pytest.approx(-0.32), "clk_low_min_ns": pytest.approx(1.4)}
