import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gen_power_blocks  # noqa: E402
import wire_estimates  # noqa: E402

BLOCKS = ["sram_ctrl", "sram_timer", "sram_decoder", "sram_din"]


def netlist(cell):
    return ROOT / "spice" / f"{cell}.spice"


def estimated(text):
    """Nets that carry a cparasitic load anywhere in the netlist."""
    nets = set()
    for line in wire_estimates.joined_lines(text):
        words = line.split()
        if "cparasitic" in words:
            nets.add(words[1])
    return nets


@pytest.mark.parametrize("cell", BLOCKS)
def test_sections_are_what_the_script_types(cell):
    assert wire_estimates.main(["--check", str(netlist(cell))]) == 0


@pytest.mark.parametrize("cell", BLOCKS)
def test_every_net_of_the_block_carries_an_estimate(cell):
    text = netlist(cell).read_text()
    missing = set(wire_estimates.pins(text)) - estimated(text)
    assert missing == set()


def test_power_deck_saves_each_source():
    deck = power_deck()
    save = next(line for line in deck.splitlines() if line.startswith("save ") and "i(vvddl)" in line)
    for block, _, _ in gen_power_blocks.BLOCKS:
        assert f"i(vsup_{block})" in save


def test_a_new_net_without_an_estimate_is_caught(tmp_path):
    copy = tmp_path / "sram_ctrl.spice"
    text = netlist("sram_ctrl").read_text()
    copy.write_text(text.replace("xfd1 DONE_N fd1 VDDL VSS sram_inv", "xfd1 DONE_N fd0 VDDL VSS sram_inv\nxfd0 fd0 fd1 VDDL VSS sram_inv"))
    assert wire_estimates.main(["--check", str(copy)]) == 1
    assert wire_estimates.main(["--write", str(copy)]) == 0
    assert "fd0" in estimated(copy.read_text())
    assert wire_estimates.main(["--check", str(copy)]) == 0


def test_local_rule_and_route_figures():
    text = netlist("sram_ctrl").read_text()
    # ck4 joins the inverter's output and three gate inputs: (3 * 4 + 3) um at 0.32 fF/um.
    assert "xcl_ck4 ck4 VSS cparasitic c=4.8f" in text
    # The data latches' buffered enable runs 67 um along them at 0.35 fF/um, and its route
    # passes all its pins, so it has no local net.
    din = netlist("sram_din").read_text()
    assert "xcr_en_d en_d VSS cparasitic c=23.45f" in din
    assert "xcl_en_d " not in din
    decoder = netlist("sram_decoder").read_text()
    # A predecode line's route passes all its pins, so it has no local net.
    assert "xcr_pl0 pl0 VSS cparasitic c=23.94f" in decoder
    assert "xcl_pl0 " not in decoder


def test_rewriting_is_stable(tmp_path):
    for cell in BLOCKS:
        copy = tmp_path / f"{cell}.spice"
        copy.write_text(netlist(cell).read_text())
        assert wire_estimates.main(["--write", str(copy)]) == 0
        assert copy.read_text() == netlist(cell).read_text()


def test_a_route_to_a_net_without_pins_is_refused(tmp_path, monkeypatch):
    routes = dict(wire_estimates.ROUTES)
    routes["sram_din"] = routes["sram_din"] + [wire_estimates.group("nowhere", 10.0, ["nonet"], False)]
    monkeypatch.setattr(wire_estimates, "ROUTES", routes)
    copy = tmp_path / "sram_din.spice"
    copy.write_text(netlist("sram_din").read_text())
    assert wire_estimates.main(["--check", str(copy)]) == 1


def power_deck():
    leaves = ROOT / "build" / "xschem"
    if not (leaves / "sram_colper.spice").exists():
        pytest.fail("run make netlists first")
    return gen_power_blocks.deck((ROOT / "benches" / "macro.sp").read_text(),
                                 netlist("sram16x16").read_text(), netlist("sram_periph").read_text(),
                                 (leaves / "sram_colper.spice").read_text(), (leaves / "sram_lc.spice").read_text())


def test_power_deck_feeds_each_block_through_its_own_source():
    deck = power_deck()
    sources = [line for line in deck.splitlines() if line.startswith("vsup_")]
    assert len(sources) == len(gen_power_blocks.BLOCKS) == 10
    for block, supply, _ in gen_power_blocks.BLOCKS:
        assert f"print power_vddl_uw" in deck
        assert f"let power_{block}_uw = -i_{block}" in deck
    # No instance of the macro copy keeps the shared supply pins.
    body = deck[deck.index(".subckt sram16x16_blocks"):deck.index(".ends sram16x16_blocks")]
    instances = [line for line in body.splitlines() if line.startswith("x") and "cparasitic" not in line]
    assert instances and not any(" VDDL " in f" {line} " or " VDD " in f" {line} " for line in instances)


def test_power_deck_moves_only_the_named_leaf_devices():
    deck = power_deck()
    colper = deck[deck.index(".subckt sram_colper_blocks"):]
    colper = colper[:colper.index(".ends")]
    assert "XMPI DIN_N DIN VDDL_WD VDDL_WD" in colper
    assert colper.count("VDDL_PRE VDDL_PRE") == 4
    lc = deck[deck.index(".subckt sram_lc_blocks"):]
    lc = lc[:lc.index(".ends")]
    assert "XMPQ Q HOLD VDD_Q VDD_Q" in lc


def test_power_deck_refuses_an_instance_with_no_block():
    macro = netlist("sram16x16").read_text().replace("* ARRAY", "xnew a b VDDL VSS sram_inv\n* ARRAY")
    leaves = ROOT / "build" / "xschem"
    with pytest.raises(ValueError):
        gen_power_blocks.deck((ROOT / "benches" / "macro.sp").read_text(), macro, netlist("sram_periph").read_text(),
                              (leaves / "sram_colper.spice").read_text(), (leaves / "sram_lc.spice").read_text())


def test_generated_target_checks_the_estimates():
    makefile = (ROOT / "Makefile").read_text()
    assert "scripts/wire_estimates.py --check" in makefile
