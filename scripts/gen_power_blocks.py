"""Types out the macro bench with a supply of its own for each block, for the power by block.

The deck is benches/macro.sp with the macro's netlist copied under the name sram16x16_blocks,
in which every block takes its supply from a pin of its own: control, data latches, decoder,
timer and array on VDDL; in the column periphery the precharge with its keepers and the write
driver's data inverter on VDDL, the sense amplifier on VDDL, and the level converter and the Q
driver on VDD. A source of its own at VDDL or VDD feeds each pin, and the deck prints the
power through each and their sum. The bench's VDDL and VDD sources then feed nothing of the
macro, and the deck prints what they still deliver against the sum (unassigned_pct), which
shows that no device was left on the shared supplies. The macro bench, run beside it, gives the
power at the pins of the macro as it stands. The copies of sram_periph, sram_colper and sram_lc differ from the
originals only in their supply pins. The write driver's pull-downs draw nothing from a supply:
the charge that they take off a bitline comes back through the precharge, which counts it.
"""

import argparse
import pathlib
import re
import sys

from wire_estimates import joined_lines

# Block of each instance of sram16x16 on VDDL.
MACRO_BLOCKS = {"xctrl": "ctrl", "xdin": "din", "xdec": "dec", "xtim": "tim", "xarr": "arr"}
# Devices of the two leaves that take a supply of their own.
COLPER_WRITE = {"XMPI"}
LC_QDRIVER = {"XMPQ"}
# Printed in this order: name of the pin, supply, words for the comment.
BLOCKS = [
    ("ctrl", "vddl", "control"),
    ("tim", "vddl", "timer"),
    ("dec", "vddl", "decoder and wordline drivers"),
    ("din", "vddl", "data latches"),
    ("arr", "vddl", "array"),
    ("pre", "vddl", "precharge, equalize and keepers"),
    ("wd", "vddl", "write drivers' data inverters"),
    ("sa", "vddl", "sense amplifiers"),
    ("lc", "vddh", "level converters"),
    ("q", "vddh", "Q drivers"),
]


def subckts(text):
    """Each .subckt of a netlist as (name, its lines with + continuations joined)."""
    found = {}
    name = None
    for line in joined_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1]
            found[name] = [line]
        elif name:
            found[name].append(line)
            if words and words[0].lower() == ".ends":
                name = None
    return found


def swap(line, old, new):
    return " ".join(new if word == old else word for word in line.split())


def macro(lines):
    out = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = [w for w in words[2:] if w not in ("VDDL", "VDD", "VSS")]
            pins = [f"VDDL_{b.upper()}" if s == "vddl" else f"VDD_{b.upper()}" for b, s, _ in BLOCKS]
            out.append(" ".join([".subckt", "sram16x16_blocks"] + ports + pins + ["VSS"]))
        elif words[0].lower() in MACRO_BLOCKS:
            out.append(swap(line, "VDDL", f"VDDL_{MACRO_BLOCKS[words[0].lower()].upper()}"))
        elif words[-1] == "sram_periph":
            words = words[:-4] + ["VDDL_PRE", "VDDL_WD", "VDDL_SA", "VDD_LC", "VDD_Q", "VSS", "sram_periph_blocks"]
            if line.split()[-4:-1] != ["VDDL", "VDD", "VSS"]:
                raise ValueError(f"unexpected supply pins: {line}")
            out.append(" ".join(words))
        elif words[0].lower() == ".ends":
            out.append(".ends sram16x16_blocks")
        elif words[0].startswith("*") or words[0].lower().startswith("xc"):
            out.append(line)
        else:
            raise ValueError(f"an instance with no block: {line}")
    return out


def periph(lines):
    out = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            out.append(".subckt sram_periph_blocks BL BLB PRE_N WE DIN SAE SARST Q VDDL_PRE VDDL_WD VDDL_SA VDD_LC VDD_Q VSS")
        elif words[0] == "xcp":
            out.append(" ".join(words[:-3] + ["VDDL_PRE", "VDDL_WD", "VSS", "sram_colper_blocks"]))
        elif words[0] == "xsa":
            out.append(swap(line, "VDDL", "VDDL_SA"))
        elif words[0] == "xlc":
            out.append(" ".join(words[:-3] + ["VDD_LC", "VDD_Q", "VSS", "sram_lc_blocks"]))
        elif words[0].lower() == ".ends":
            out.append(".ends sram_periph_blocks")
        else:
            out.append(line)
    return out


def leaf(lines, name, supply, own, pins):
    """A copy of a leaf with its supply split: the devices in OWN take the second pin."""
    out = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = [w for w in words[2:] if w != supply]
            out.append(" ".join([".subckt", name] + ports[:-1] + pins + ports[-1:]))
        elif words[0].upper().startswith("XM"):
            out.append(swap(line, supply, pins[1] if words[0] in own else pins[0]))
        else:
            out.append(line)
    return out


def deck(bench, macro_text, periph_text, colper_text, lc_text):
    blocks = macro(subckts(macro_text)["sram16x16"])
    blocks += periph(subckts(periph_text)["sram_periph"])
    blocks += leaf(subckts(colper_text)["sram_colper"], "sram_colper_blocks", "VDDL", COLPER_WRITE, ["VDDL_PRE", "VDDL_WD"])
    blocks += leaf(subckts(lc_text)["sram_lc"], "sram_lc_blocks", "VDD", LC_QDRIVER, ["VDD_LC", "VDD_Q"])
    out = []
    lines = bench.splitlines()
    joined = []
    for raw in lines:
        if raw.startswith("+") and joined and joined[-1].startswith("xm "):
            joined[-1] += " " + raw[1:].strip()
        else:
            joined.append(raw)
    for number, line in enumerate(joined):
        if number == 0:
            out.append("sram16x16 macro at 100 MHz, default trim code, a supply for each block")
            out.append("* Generated by scripts/gen_power_blocks.py from benches/macro.sp and the macro's")
            out.append("* netlists. Do not edit by hand, run the script instead.")
            continue
        if line.startswith(".include ../spice/sram16x16.spice"):
            out.append("* THE MACRO WITH A SUPPLY PIN FOR EACH BLOCK")
            out.extend(blocks)
            continue
        include = re.match(r"\.include (\S+)", line)
        if include:
            path = include.group(1)
            path = "../../spice/" + path[len("../spice/"):] if path.startswith("../spice/") else "../../benches/" + path
            out.append(f".include {path}")
            continue
        if line.startswith("xm "):
            words = line.split()
            if words[-4:] != ["vddl", "vddh", "0", "sram16x16"]:
                raise ValueError(f"unexpected macro instance: {line}")
            pins = [f"{s}_{b}" for b, s, _ in BLOCKS]
            out.append(" ".join(words[:-4] + pins + ["0", "sram16x16_blocks"]))
            out.append("* A source of its own at the supply's voltage into each block's supply pin. With 0 V")
            out.append("* sources in series from the bench's supplies the time step collapsed at the start.")
            for block, supply, words_ in BLOCKS:
                out.append(f"vsup_{block} {supply}_{block} 0 {{{'vdd' if supply == 'vddl' else 'vddh'}}}")
            continue
        if line.startswith("save ") and "i(vvddl)" in line:
            out.append(line + " " + " ".join(f"i(vsup_{block})" for block, _, _ in BLOCKS))
            continue
        if line.startswith("print power_vddl_uw"):
            out.append(line)
            names = []
            for block, supply, words_ in BLOCKS:
                volts = "vddl_v" if supply == "vddl" else "vddh_v"
                out.append(f"meas tran i_{block} avg i(vsup_{block}) from=$&power_from to=$&power_to")
                out.append(f"let power_{block}_uw = -i_{block} * {volts} * 1e6")
                names.append(f"power_{block}_uw")
            out.append("let blocks_sum_uw = " + " + ".join(names))
            out.append("let unassigned_pct = 100 * abs(power_uw) / blocks_sum_uw")
            out.append("print " + " ".join(names))
            out.append("print blocks_sum_uw unassigned_pct")
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", type=pathlib.Path, default=pathlib.Path("benches/macro.sp"))
    parser.add_argument("--macro", type=pathlib.Path, default=pathlib.Path("spice/sram16x16.spice"))
    parser.add_argument("--periph", type=pathlib.Path, default=pathlib.Path("spice/sram_periph.spice"))
    parser.add_argument("--colper", type=pathlib.Path, default=pathlib.Path("build/xschem/sram_colper.spice"))
    parser.add_argument("--lc", type=pathlib.Path, default=pathlib.Path("build/xschem/sram_lc.spice"))
    parser.add_argument("--out", type=pathlib.Path, required=True)
    args = parser.parse_args(argv)
    try:
        text = deck(args.bench.read_text(), args.macro.read_text(), args.periph.read_text(),
                    args.colper.read_text(), args.lc.read_text())
    except (OSError, ValueError, KeyError) as error:
        print(f"gen_power_blocks: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
