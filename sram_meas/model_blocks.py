import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sram_meas.wave import read_wave, rising_crossings, crossings

ROOT = Path(__file__).resolve().parent.parent
COLUMN_DECK = ROOT / "benches" / "model_column.sp"
TIMER_DECK = ROOT / "benches" / "model_timer.sp"
OFFSET_DECK = ROOT / "benches" / "sa_offset.sp"

CODES = range(8)
DEFAULT_CODE = 4
COLUMNS = 16
PERIOD_NS = 10.0

# Edges of the short column run: reads of row 0, then row 15.
READ_EDGES_NS = {0: 5.0, 15: 15.0}
STORED = {15: 1, 0: 0}

# The split slope is fitted from this share of the split at SAE up to SAE itself, where the
# wordline is fully up and the bitline falls at a steady rate.
SLOPE_FROM = 0.3

# One seed a column for the sense amplifier offsets, the same at every corner.
OFFSET_SEED_BASE = 7100
OFFSET_FIGURE = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.M)


@dataclass(frozen=True)
class Point:
    process: str
    vddl: float
    temp: float

    @property
    def label(self):
        sign = "m" if self.temp < 0 else ""
        return f"{self.process}_{round(self.vddl * 1000)}mv_{sign}{abs(round(self.temp))}c"


# DECKS

def point_header(header, vddl, temp, seed=None):
    """The sign-off header at another supply and temperature of the same process.

    With a seed, the kit's mismatch sections replace the plain ones, as in a sign-off sample.
    """
    lines = []
    found = {"temp": 0, "vdd": 0}
    for line in header.splitlines():
        words = line.split()
        if words[:1] == [".temp"]:
            line = f".temp {temp:g}"
            found["temp"] += 1
        elif re.match(r"^\.param\s+vdd\s*=", line):
            line = f".param vdd={vddl:g}"
            found["vdd"] += 1
        elif seed is not None and words[:1] == [".lib"] and re.search(r"corner(MOSlv|MOShv|RES|CAP|HBT)\.lib", line):
            line = f"{line}_mismatch"
        elif seed is not None and words[:1] == [".option"]:
            line, count = re.subn(r"\bseed=\d+", f"seed={seed}", line)
            if not count:
                line = f"{line} seed={seed}"
        lines.append(line)
    if found != {"temp": 1, "vdd": 1}:
        raise ValueError(f"the sign-off header must hold one .temp and one .param vdd, found {found}")
    return "\n".join(lines) + "\n"


def stdcell_spice():
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise ValueError(f"{path}: the kit's standard cells are missing")
    return path


def write_spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    text = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    text += [f"osdi {osdi}/{name}.osdi" for name in ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]]
    text.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(text) + "\n")


def run_deck(deck, header, netlist, folder, code=None):
    """Run one deck with the header and the sign-off netlist in its own folder; return the log.

    The deck's includes are taken from its own folder, as sign-off takes them, and a code
    replaces its trim code line.
    """
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    title, body = deck.read_text().split("\n", 1)
    body = re.sub(r"^\.include\s+(\S+)", lambda match: f".include {(deck.parent / match.group(1)).resolve()}",
                  body, flags=re.M)
    if code is not None:
        line = f".param trim_code={DEFAULT_CODE}\n"
        if body.count(line) != 1:
            raise ValueError(f"{deck}: no single line {line.strip()!r} to set the code")
        body = body.replace(line, f".param trim_code={code}\n")
    text = f"{title}\n{header}.include {netlist}\n.include {stdcell_spice()}\n{body}"
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*error", log, re.M | re.I):
        raise RuntimeError(f"ngspice failed in {folder}: see run.log")
    return log


# SHORT COLUMN RUN

def first_after(times, start, what):
    later = times[times > start]
    if not len(later):
        raise ValueError(f"{what} never crosses after {start * 1e9:.3f} ns")
    return later[0]


def first_either(wave, names, threshold, start, what):
    """Earliest crossing of threshold, either way, by any of the named nodes after start."""
    found = []
    for name in names:
        at = crossings(wave["time"], wave[name], threshold)[0]
        later = at[at > start]
        if len(later):
            found.append(later[0])
    if not found:
        raise ValueError(f"{what} never switches after {start * 1e9:.3f} ns")
    return min(found)


def read_figures(wave, row, vddl, vddh):
    """Stage delays, split and its slope for the read of one row, in ns and mV."""
    time = wave["time"]
    edges = rising_crossings(time, wave["clk"], vddh / 2)
    near = edges[np.abs(edges - READ_EDGES_NS[row] * 1e-9) < 1e-9]
    if len(near) != 1:
        raise ValueError(f"no single CLK edge near {READ_EDGES_NS[row]} ns")
    edge = near[0]

    rden = first_after(rising_crossings(time, wave["rden"], vddl / 2), edge, "RDEN")
    wordline = first_after(rising_crossings(time, wave[f"rwl{row}"], vddl / 2), edge, f"RWL{row}")
    sae = first_after(rising_crossings(time, wave["sae"], vddl / 2), wordline, "SAE")
    sense = first_either(wave, ["out", "outb"], vddl / 2, sae, "the sense amplifier output")
    convert = first_either(wave, ["hold", "holdb"], vddh / 2, sense, "the level converter")
    q = first_either(wave, ["q"], vddh / 2, convert, "Q")
    if q - edge > PERIOD_NS * 1e-9:
        raise ValueError(f"row {row}: Q follows the edge only after {(q - edge) * 1e9:.3f} ns")

    difference = wave["bl"] - wave["blb"]
    signed = np.interp(sae, time, difference)
    split = abs(signed)
    window = (time >= wordline) & (time <= sae) & (np.abs(difference) >= SLOPE_FROM * split)
    if np.count_nonzero(window) < 3:
        raise ValueError(f"row {row}: too few time points to fit the split slope")
    slope = np.polyfit(time[window], np.abs(difference[window]), 1)[0]
    if slope <= 0:
        raise ValueError(f"row {row}: the split does not grow before SAE")

    return {
        "t_ctrl_ns": (rden - edge) * 1e9,
        "t_wl_ns": (wordline - rden) * 1e9,
        "t_timer_ns": (sae - wordline) * 1e9,
        "t_sense_ns": (sense - sae) * 1e9,
        "t_lc_ns": (convert - sense) * 1e9,
        "t_q_ns": (q - convert) * 1e9,
        "clk_to_q_ns": (q - edge) * 1e9,
        "split_mv": split * 1e3,
        "slew_mv_per_ns": slope * 1e-6,
        "start_ns": (sae - wordline) * 1e9 - split * 1e3 / (slope * 1e-6),
        "sign_of_one": float(np.sign(signed)) if STORED[row] else -float(np.sign(signed)),
    }


COLUMN_NODES = ["clk", "rden", "rwl0", "rwl15", "sae", "bl", "blb", "out", "outb", "hold", "holdb", "q"]


def short_column(header, netlist, folder, point, vddh, code=DEFAULT_CODE):
    """Reads of the worst cell (row 15) and of row 0 on the extracted column at one code."""
    run_deck(COLUMN_DECK, header, netlist, folder, code=code)
    return column_figures(folder / "model_column.dat", point.vddl, vddh)


def column_figures(path, vddl, vddh):
    wave = read_wave(path, COLUMN_NODES)
    top = read_figures(wave, 15, vddl, vddh)
    bottom = read_figures(wave, 0, vddl, vddh)
    if top["sign_of_one"] != bottom["sign_of_one"] or top["sign_of_one"] == 0:
        raise ValueError("the reads of a 1 and a 0 do not split the bitlines opposite ways")
    return top, bottom


# TIMER BY CODE

def timer_delays(folder, vddl):
    """Replica wordline to SAE, both at VDDL/2, for every code, in ns."""
    delays = []
    for code in CODES:
        wave = read_wave(folder / f"timer_code{code}.dat", ["rwlr", "sae"])
        start = rising_crossings(wave["time"], wave["rwlr"], vddl / 2)
        fire = rising_crossings(wave["time"], wave["sae"], vddl / 2)
        if len(start) != 1 or len(fire) != 1 or fire[0] <= start[0]:
            raise ValueError(f"code {code}: the replica wordline or SAE does not rise exactly once, in order")
        delays.append((fire[0] - start[0]) * 1e9)
    return delays


# SENSE OFFSETS

def offsets(header_text, netlist, folder, point):
    """Signed offset of one sense amplifier a column, each from its own mismatch sample."""
    values = []
    for column in range(COLUMNS):
        header = point_header(header_text, point.vddl, point.temp, seed=OFFSET_SEED_BASE + column)
        log = run_deck(OFFSET_DECK, header, netlist, folder / f"offset{column}")
        found = OFFSET_FIGURE.findall(log)
        if len(found) != 1:
            raise ValueError(f"column {column}: expected one offset_mv in the log, found {len(found)}")
        values.append(float(found[0]))
    return values


# SIGN-OFF ENVIRONMENT

@dataclass(frozen=True)
class Run:
    header: str
    netlist: Path
    folder: Path
    vddh: float
    point: Point


def signoff_run():
    """What sign-off gives a command bench: header, netlist, folder, VDD and the corner's point."""
    try:
        return Run(Path(os.environ["SIGNOFF_HEADER"]).read_text(), Path(os.environ["SIGNOFF_NETLIST"]),
                   Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDDH"]),
                   Point(os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                         float(os.environ["SIGNOFF_TEMP"])))
    except (KeyError, OSError) as error:
        raise ValueError(f"sign-off environment incomplete: {error}") from None


# PARAMETERS

def parameters(header_text, netlist, folder, point, vddh, offsets_mv):
    """Every figure of the model's parameter file at one point, from its block simulations."""
    header = point_header(header_text, point.vddl, point.temp)
    top, bottom = short_column(header, netlist, folder / "column", point, vddh)
    run_deck(TIMER_DECK, header, netlist, folder / "timer")
    replica = timer_delays(folder / "timer", point.vddl)

    # The timer bench gives each code's delay against the default; the column run puts the
    # default on the real wordline of the worst cell.
    timer = [top["t_timer_ns"] + delay - replica[DEFAULT_CODE] for delay in replica]

    # The amplifier's offset is taken on BL - BLB, and the model's favours a read of 1.
    signed = [-top["sign_of_one"] * value for value in offsets_mv]

    values = {
        "process": point.process,
        "vddl_v": point.vddl,
        "temp_c": point.temp,
        "period_ns": PERIOD_NS,
        "t_ctrl_ns": top["t_ctrl_ns"],
        "t_wl_ns": top["t_wl_ns"],
    }
    values.update({f"t_timer{code}_ns": timer[code] for code in CODES})
    values.update({
        "t_sense_ns": top["t_sense_ns"],
        "t_lc_ns": top["t_lc_ns"],
        "t_q_ns": top["t_q_ns"],
        "slew_top_mv_per_ns": top["slew_mv_per_ns"],
        "start_top_ns": top["start_ns"],
        "slew_bottom_mv_per_ns": bottom["slew_mv_per_ns"],
        "start_bottom_ns": bottom["start_ns"],
    })
    values.update({f"offset{column}_mv": signed[column] for column in range(COLUMNS)})
    calibration = {"split_top_mv": top["split_mv"], "clk_to_q_top_ns": top["clk_to_q_ns"],
                   "replica_ns": replica}
    return values, calibration


def write_parameters(values, path):
    lines = []
    for name, value in values.items():
        lines.append(f"{name} {value}" if isinstance(value, str) else f"{name} {value:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")
