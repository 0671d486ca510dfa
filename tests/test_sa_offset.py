import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "sa_offset.sp"
RESOLUTION_MV = 0.5
FIGURE = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.M)


def offset_from_log(text):
    """The one offset the deck printed, in mV; a missing, repeated or garbled figure raises."""
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one offset_mv, found {len(found)}")
    value = float(found[0])
    if value != value or abs(value) == float("inf"):
        raise ValueError(f"offset_mv is {found[0]}")
    return value


def skewed_deck(skew_mv):
    """The bench at tt without mismatch, with BLB raised by a ramp of skew_mv timed like the split."""
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    stdcell = (pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
               / "spice" / "sg13g2_stdcell.spice")
    body = BENCH.read_text().split("\n", 1)[1]
    source = "vblb blbsource 0 pwl("
    assert body.count(source) == 1, "the BLB source of the bench has changed"
    body = body.replace(source, f"vskew blbsource blbramp pwl(0 0 0.6n 0 1.1n {skew_mv}m)\n"
                                f"vblb blbramp 0 pwl(")
    header = [
        "sa_offset with a known skew on BLB",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".include {stdcell}",
        f".include {ROOT}/build/xschem/sram_sa.spice",
        f".include {ROOT}/build/xschem/sram_lc.spice",
        ".option reltol=1e-4 method=trap klu trtol=10",
        ".temp 25",
        ".param vdd=0.8",
        ".param vddh=1.2",
    ]
    return "\n".join(header) + "\n" + body


def run_deck(tmp_path, skew_mv):
    osdi = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    folder = tmp_path / f"skew_{skew_mv}"
    folder.mkdir()
    (folder / ".spiceinit").write_text(
        "set ng_nomodcheck\nset num_threads=1\n"
        + "".join(f"osdi {osdi}/{name}.osdi\n" for name in ["psp103", "r3_cmc"]))
    (folder / "deck.sp").write_text(skewed_deck(skew_mv))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    return done.stdout + done.stderr


# KNOWN SKEW
# A skew s on BLB takes s more split to flip the decision, so the offset moves by +s.

def test_offset_follows_a_known_skew_in_both_signs(tmp_path):
    base = offset_from_log(run_deck(tmp_path, 0))
    raised = offset_from_log(run_deck(tmp_path, 4))
    lowered = offset_from_log(run_deck(tmp_path, -4))
    assert raised - base == pytest.approx(4, abs=RESOLUTION_MV)
    assert lowered - base == pytest.approx(-4, abs=RESOLUTION_MV)


@pytest.mark.parametrize("skew_mv", [40, -40])
def test_offset_outside_the_bracket_prints_no_figure(tmp_path, skew_mv):
    log = run_deck(tmp_path, skew_mv)
    assert "offset outside the search bracket" in log
    with pytest.raises(ValueError):
        offset_from_log(log)


# GARBLED RESULTS

@pytest.mark.parametrize("text", [
    "",
    "transients = 4\n",
    "offset_mv = nan\n",
    "offset_mv = 1.2.3\n",
    "offset_mv = 1.0\noffset_mv = 2.0\n",
])
def test_missing_or_garbled_offset_raises(text):
    with pytest.raises(ValueError):
        offset_from_log(text)


def test_offset_is_read_from_a_log():
    assert offset_from_log("Note: x\noffset_mv = -1.3139977e+01\ntransients = 6\n") == pytest.approx(-13.139977)
