import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

from sram_meas import layout_rules

ROOT = Path(__file__).resolve().parents[1]
TOLERANCE_UM = 0.005


# HELPERS

def write_gds(path, shapes, top="TOP"):
    """Write boxes given as (layer name, x1, y1, x2, y2) in um into one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, x1, y1, x2, y2 in shapes:
        layer, datatype = layout_rules.LAYERS[name]
        index = layout.layer(layer, datatype)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(path, top="TOP"):
    result = subprocess.run(
        [sys.executable, "-m", "sram_meas.layout_rules", "--gds", str(path), "--top", top],
        cwd=ROOT, capture_output=True, text=True, timeout=300)
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result, values


def measure(path, top="TOP"):
    result, values = run(path, top)
    assert result.returncode == 0, result.stderr
    return values


def tie(x, y, size=1.0):
    """Substrate tap: P+ active with one contact, lower left corner at (x, y)."""
    return [
        ("Activ", x, y, x + size, y + size),
        ("pSD", x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2),
        ("Cont", x + 0.4, y + 0.4, x + 0.56, y + 0.56),
    ]


def nactive(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2)]


def m1_line():
    """Metal1 anchor so that LU.b cases also carry a metal layer."""
    return [("Metal1", 0.0, -50.0, 0.2, -49.0)]


def lines(layer, width, length, spaces, x0=0.0, neighbor_width=0.2):
    """A wide line with one neighbor on each side at the given spaces (None leaves a side empty)."""
    shapes = [(layer, x0, 0.0, x0 + width, length)]
    left, right = spaces
    if left is not None:
        shapes.append((layer, x0 - left - neighbor_width, 0.0, x0 - left, length))
    if right is not None:
        shapes.append((layer, x0 + width + right, 0.0, x0 + width + right + neighbor_width, length))
    return shapes


def lub_case(tmp_path, shapes, name="lub.gds"):
    return measure(write_gds(tmp_path / name, shapes + m1_line()))


def wide_case(tmp_path, shapes, name="wide.gds"):
    """Metal shapes over a passing LU.b pair placed well below them."""
    return measure(write_gds(tmp_path / name, shapes + tie(0, -200) + nactive(3, -200, 4, -199)))


# LAYER TABLE AGAINST THE KIT

def test_layer_numbers_match_kit_layer_properties():
    lyp = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    assert lyp.is_file(), "PDK_ROOT does not hold ihp-sg13g2"
    text = lyp.read_text()
    kit = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.DOTALL):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)", block)
        if name and source:
            kit[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    for name, pair in layout_rules.LAYERS.items():
        kit_name = name if "." in name else f"{name}.drawing"
        assert kit.get(kit_name) == pair, name



def test_wide_rules_match_kit_rule_values():
    path = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
        "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    assert path.is_file(), "PDK_ROOT does not hold ihp-sg13g2"
    values = {}
    for key, value in re.findall(r'"(\w+)":\s*([0-9.]+)', path.read_text()):
        values.setdefault(key, float(value))
    for rule in layout_rules.WIDE_RULES:
        prefix = rule.name.replace(".", "_")
        if rule.layer.startswith("Metal") and rule.layer != "Metal1":
            prefix = "Mn_" + rule.name.split(".")[1]
        assert (rule.space_um, rule.width_um, rule.run_um) == (
            values[prefix], values[f"{prefix}_w"], values[f"{prefix}_cr"]), rule.name


# LU.B

def test_lub_diagonal_distance_is_euclidean(tmp_path):
    values = lub_case(tmp_path, tie(0, 0) + nactive(13, 13, 14, 14))
    assert float(values["lub_worst_um"]) == pytest.approx(13 * math.sqrt(2), abs=TOLERANCE_UM)
    assert values["lub_violations"] == "0"


def test_lub_long_active_measures_far_end(tmp_path):
    values = lub_case(tmp_path, tie(-2, 0) + nactive(0, 0, 30, 1))
    assert float(values["lub_worst_um"]) == pytest.approx(31.0, abs=TOLERANCE_UM)
    assert values["lub_violations"] == "1"


@pytest.mark.parametrize("reach, violations", [(19.9, "0"), (20.1, "1")])
def test_lub_limit(tmp_path, reach, violations):
    values = lub_case(tmp_path, tie(-1, 0) + nactive(reach - 1, 0, reach, 1))
    assert float(values["lub_worst_um"]) == pytest.approx(reach, abs=TOLERANCE_UM)
    assert values["lub_violations"] == violations


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_lub_worst_of_two(tmp_path, order):
    near = nactive(5, 0, 6, 1)
    far = nactive(-12, 0, -11, 1)
    shapes = tie(0, 0) + (near + far if order == "near_first" else far + near)
    values = lub_case(tmp_path, shapes)
    assert float(values["lub_worst_um"]) == pytest.approx(12.0, abs=TOLERANCE_UM)


def test_lub_two_ties_nearest_counts(tmp_path):
    shapes = tie(0, 0) + tie(40, 0) + nactive(24, 0, 25, 1)
    values = lub_case(tmp_path, shapes)
    assert float(values["lub_worst_um"]) == pytest.approx(16.0, abs=TOLERANCE_UM)
    assert values["lub_violations"] == "0"


def test_lub_tap_without_contact_is_no_tie(tmp_path):
    floating = [("Activ", 30, 0, 31, 1), ("pSD", 29.8, -0.2, 31.2, 1.2)]
    shapes = tie(0, 0) + floating + nactive(28, 0, 29, 1)
    values = lub_case(tmp_path, shapes)
    assert float(values["lub_worst_um"]) == pytest.approx(28.0, abs=TOLERANCE_UM)
    assert values["lub_violations"] == "1"


def test_lub_tap_inside_nwell_is_no_tie(tmp_path):
    shapes = tie(0, 0) + tie(30, 0) + [("NWell", 29, -1, 32, 2)] + nactive(28, 0, 29, 1)
    values = lub_case(tmp_path, shapes)
    assert float(values["lub_worst_um"]) == pytest.approx(28.0, abs=TOLERANCE_UM)


def test_lub_active_inside_nwell_is_ignored(tmp_path):
    shapes = tie(0, 0) + nactive(5, 0, 6, 1) + nactive(40, 0, 41, 1) + [("NWell", 39, -1, 42, 2)]
    values = lub_case(tmp_path, shapes)
    assert float(values["lub_worst_um"]) == pytest.approx(5.0, abs=TOLERANCE_UM)
    assert values["lub_violations"] == "0"


def test_lub_p_active_is_not_n_active(tmp_path):
    pactive = [("Activ", 40, 0, 41, 1), ("pSD", 39.8, -0.2, 41.2, 1.2)]
    values = lub_case(tmp_path, tie(0, 0) + nactive(5, 0, 6, 1) + pactive)
    assert float(values["lub_worst_um"]) == pytest.approx(5.0, abs=TOLERANCE_UM)


def test_lub_without_any_tie(tmp_path):
    shapes = [("Activ", 0, 0, 1, 1), ("pSD", 50, 50, 51, 51), ("Cont", 0.4, 0.4, 0.56, 0.56)]
    values = lub_case(tmp_path, shapes + nactive(5, 0, 6, 1))
    assert values["lub_worst_um"] == "inf"
    assert values["lub_violations"] == "2"


def test_lub_nothing_to_measure_says_so(tmp_path):
    path = write_gds(tmp_path / "empty.gds", tie(0, 0) + m1_line())
    result, values = run(path)
    assert result.returncode == 0
    assert values["lub_worst_um"] == "none"
    assert values["lub_violations"] == "none"
    assert "nothing to measure" in result.stderr


# WIDE-LINE SPACING

def test_wide_metal1_known_space(tmp_path):
    values = wide_case(tmp_path, lines("Metal1", 1.0, 20.0, (0.5, 0.27)))
    assert float(values["wide_space_metal1_um"]) == pytest.approx(0.27, abs=TOLERANCE_UM)
    assert float(values["wide_space_metal1_margin_um"]) == pytest.approx(0.05, abs=TOLERANCE_UM)
    assert values["wide_space_worst_rule"] == "M1.e"
    assert values["wide_space_violations"] == "0"
    assert values["wide_lines"] == "1"


@pytest.mark.parametrize("layer, space, violations", [
    ("Metal1", 0.21, "1"), ("Metal1", 0.23, "0"),
    ("Metal2", 0.23, "1"), ("Metal2", 0.25, "0"),
    ("Metal5", 0.23, "1"), ("Metal5", 0.25, "0"),
])
def test_wide_limit(tmp_path, layer, space, violations):
    values = wide_case(tmp_path, lines(layer, 1.0, 20.0, (None, space)))
    key = f"wide_space_{layer.lower()}"
    required = 0.22 if layer == "Metal1" else 0.24
    assert float(values[f"{key}_um"]) == pytest.approx(space, abs=TOLERANCE_UM)
    assert float(values[f"{key}_margin_um"]) == pytest.approx(space - required, abs=TOLERANCE_UM)
    assert values["wide_space_violations"] == violations


@pytest.mark.parametrize("width, applies", [(0.3, False), (0.32, True)])
def test_wide_metal1_width_threshold(tmp_path, width, applies):
    values = wide_case(tmp_path, lines("Metal1", width, 20.0, (None, 0.21)))
    if applies:
        assert values["wide_space_violations"] == "1"
        assert values["wide_lines"] == "1"
    else:
        assert values["wide_space_metal1_um"] == "no_wide_line"
        assert values["wide_space_violations"] == "none"
        assert values["wide_lines"] == "0"


def test_wide_metal2_uses_own_width_threshold(tmp_path):
    shapes = lines("Metal2", 0.35, 20.0, (None, 0.22)) + lines("Metal1", 1.0, 20.0, (None, 0.3), x0=50)
    values = wide_case(tmp_path, shapes, "m2w.gds")
    assert values["wide_space_metal2_um"] == "no_wide_line"
    assert values["wide_space_violations"] == "0"
    assert values["wide_lines"] == "1"


@pytest.mark.parametrize("run_um, violations", [(0.9, "none"), (1.1, "1")])
def test_wide_parallel_run_threshold(tmp_path, run_um, violations):
    shapes = [("Metal1", 0, 0, 1.0, 20.0), ("Metal1", 1.21, 5.0, 1.41, 5.0 + run_um)]
    values = wide_case(tmp_path, shapes, "run.gds")
    assert values["wide_space_violations"] == violations


def test_wide_one_space_between_two_wide_lines_counts_once(tmp_path):
    shapes = [("Metal1", 0, 0, 1.0, 20.0), ("Metal1", 1.21, 0, 2.21, 20.0)]
    values = wide_case(tmp_path, shapes, "pair.gds")
    assert values["wide_space_violations"] == "1"
    assert values["wide_lines"] == "2"


def test_wide_lines_of_two_layers_add_up(tmp_path):
    shapes = lines("Metal1", 1.0, 20.0, (None, 0.3)) + lines("Metal2", 12.0, 20.0, (None, 0.7), x0=50)
    values = wide_case(tmp_path, shapes, "layers.gds")
    assert values["wide_lines"] == "2"
    assert values["wide_space_violations"] == "0"


def test_wide_two_spaces_count_twice(tmp_path):
    values = wide_case(tmp_path, lines("Metal1", 1.0, 20.0, (0.2, 0.21)), "two.gds")
    assert values["wide_space_violations"] == "2"
    assert float(values["wide_space_worst_um"]) == pytest.approx(0.2, abs=TOLERANCE_UM)


@pytest.mark.parametrize("spaces", [(0.25, 0.23), (0.23, 0.25)])
def test_wide_worst_side_in_both_orders(tmp_path, spaces):
    values = wide_case(tmp_path, lines("Metal1", 1.0, 20.0, spaces), "sides.gds")
    assert float(values["wide_space_metal1_um"]) == pytest.approx(0.23, abs=TOLERANCE_UM)


@pytest.mark.parametrize("first", ["Metal1", "Metal3"])
def test_wide_worst_layer_in_both_orders(tmp_path, first):
    metal1 = lines("Metal1", 1.0, 20.0, (None, 0.26))  # margin 0.04
    metal3 = lines("Metal3", 1.0, 20.0, (None, 0.25))  # margin 0.01
    shapes = metal1 + metal3 if first == "Metal1" else metal3 + metal1
    values = wide_case(tmp_path, shapes, "layers.gds")
    assert float(values["wide_space_metal1_margin_um"]) == pytest.approx(0.04, abs=TOLERANCE_UM)
    assert float(values["wide_space_metal3_margin_um"]) == pytest.approx(0.01, abs=TOLERANCE_UM)
    assert values["wide_space_worst_rule"] == "M3.e"
    assert float(values["wide_space_worst_um"]) == pytest.approx(0.25, abs=TOLERANCE_UM)
    assert values["wide_space_metal2_um"] == "absent"


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.f"), ("Metal4", "M4.f")])
@pytest.mark.parametrize("space, violations", [(0.5, "1"), (0.65, "0")])
def test_wide_ten_micron_tier(tmp_path, layer, rule, space, violations):
    shapes = [(layer, 0, 0, 12.0, 12.0), (layer, 12.0 + space, 0, 12.2 + space, 12.0)]
    values = wide_case(tmp_path, shapes, "tier.gds")
    margin = float(values[f"wide_space_{layer.lower()}_margin_um"])
    assert margin == pytest.approx(space - 0.6, abs=TOLERANCE_UM)
    assert values["wide_space_worst_rule"] == rule
    assert values["wide_space_violations"] == violations


def test_wide_ten_micron_tier_needs_run(tmp_path):
    shapes = [("Metal1", 0, 0, 12.0, 12.0), ("Metal1", 12.4, 0, 12.6, 9.0)]
    values = wide_case(tmp_path, shapes, "short.gds")
    assert values["wide_space_worst_rule"] == "M1.e"
    assert float(values["wide_space_metal1_margin_um"]) == pytest.approx(0.18, abs=TOLERANCE_UM)
    assert values["wide_space_violations"] == "0"


@pytest.mark.parametrize("space, violations", [(4.9, "1"), (5.1, "0")])
def test_wide_topmetal2(tmp_path, space, violations):
    shapes = lines("TopMetal2", 6.0, 60.0, (None, space), neighbor_width=2.0)
    values = wide_case(tmp_path, shapes, "tm2.gds")
    assert float(values["wide_space_topmetal2_um"]) == pytest.approx(space, abs=TOLERANCE_UM)
    assert values["wide_space_worst_rule"] == "TM2.bR"
    assert values["wide_space_violations"] == violations


def test_wide_topmetal2_short_run_is_clear(tmp_path):
    shapes = lines("TopMetal2", 6.0, 40.0, (None, 4.0), neighbor_width=2.0)
    values = wide_case(tmp_path, shapes, "tm2run.gds")
    assert values["wide_space_topmetal2_um"] == "clear"
    assert values["wide_space_violations"] == "none"


def test_wide_space_failing_both_tiers_counts_once(tmp_path):
    shapes = [("Metal1", 0, 0, 12.0, 12.0), ("Metal1", 12.2, 0, 12.4, 12.0)]
    values = wide_case(tmp_path, shapes, "both.gds")
    assert values["wide_space_worst_rule"] == "M1.f"
    assert values["wide_space_violations"] == "1"


# FAILURES

def assert_fails(result, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def test_missing_file_fails(tmp_path):
    result, _ = run(tmp_path / "absent.gds")
    assert_fails(result, "no such file")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x05garbage" * 10)
    result, _ = run(path)
    assert_fails(result, "cannot read layout")


def test_truncated_gds_fails(tmp_path):
    path = write_gds(tmp_path / "full.gds", tie(0, 0) + nactive(5, 0, 6, 1) + m1_line())
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:-40])
    result, _ = run(cut)
    assert_fails(result, "cannot read layout")


def test_missing_top_cell_fails(tmp_path):
    path = write_gds(tmp_path / "top.gds", tie(0, 0) + nactive(5, 0, 6, 1) + m1_line())
    result, _ = run(path, top="sram_array")
    assert_fails(result, "no top cell sram_array")


def test_missing_activ_fails(tmp_path):
    result, _ = run(write_gds(tmp_path / "noactiv.gds", lines("Metal1", 1.0, 20.0, (None, 0.3))))
    assert_fails(result, "Activ (1/0)")


def test_missing_contact_layer_fails(tmp_path):
    shapes = [("Activ", 0, 0, 1, 1), ("pSD", -0.2, -0.2, 1.2, 1.2)] + nactive(5, 0, 6, 1) + m1_line()
    result, _ = run(write_gds(tmp_path / "nocont.gds", shapes))
    assert_fails(result, "Cont (6/0)")


def test_missing_all_metal_fails(tmp_path):
    result, _ = run(write_gds(tmp_path / "nometal.gds", tie(0, 0) + nactive(5, 0, 6, 1)))
    assert_fails(result, "wide-line spacing")
