from pathlib import Path

import pytest

from sram_meas.trim_bench import THRESHOLD_MV, pick_calibrated
from sram_trim.procedure import NoCodeError, read_pass_maps

KNOWN = sorted((Path(__file__).resolve().parent / "cases" / "passmaps" / "known").glob("*.txt"))


def maps():
    return read_pass_maps(KNOWN)


# CALIBRATION
# On the known maps the procedure picks code 2 at 0.72 V and 85 C, then code 3 once 2 is refused.

def test_a_code_the_transistors_confirm_is_kept():
    seen = []
    pick, split, refused = pick_calibrated(maps(), "ss", lambda pick: seen.append(pick.code) or 121.0)
    assert (pick.code, split, refused, seen) == (2, 121.0, [], [2])
    assert (pick.vddl_v, pick.temp_c) == (0.72, 85)


def test_a_code_the_transistors_miss_is_refused_and_the_next_one_picked():
    splits = {2: THRESHOLD_MV - 0.01, 3: THRESHOLD_MV}
    pick, split, refused = pick_calibrated(maps(), "ss", lambda pick: splits[pick.code])
    assert pick.code == 3
    assert split == THRESHOLD_MV
    assert refused == [(2, THRESHOLD_MV - 0.01)]


def test_no_code_left_fails():
    with pytest.raises(NoCodeError):
        pick_calibrated(maps(), "ss", lambda pick: 0.0)


def test_the_threshold_is_twice_six_sigma_of_the_specification():
    assert THRESHOLD_MV == 120.0
