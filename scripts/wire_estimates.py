"""Types out the wire estimates of the control, timer, decoder and data latches.

Each of the four netlists ends its body with a section of cparasitic loads between the lines
WIRE_START and WIRE_END below, typed by this script from the rule of the design notes (Wire
estimates) and the floorplan there:

- Metal1 carries 0.32 fF/um and Metal2 or Metal3 0.35 fF/um, the wordlines' and bitlines'
  capacitance per um in the extracted array.
- A local net runs 3 um of Metal1 for each of its pins in the block, plus 3 um.
- A route runs the length that the floorplan gives it. Where a route passes all of a net's
  pins in the block it replaces the local net; otherwise it adds to it.

Pins are counted from the netlist: each terminal of a device and each pin of an instance of a
leaf cell. Loads outside the section (the replica bitline's extracted capacitance, the sense
enable copy's load) are design choices and are not counted as wire. With --check the script
fails if a netlist's section differs from what it would type, or if a net of the block has no
estimate; with --write it types the sections in place.
"""

import argparse
import collections
import pathlib
import sys

METAL1_FF_PER_UM = 0.32
UPPER_FF_PER_UM = 0.35
LOCAL_UM_PER_PIN = 3.0
LOCAL_UM_BASE = 3.0

WIRE_START = "* WIRE ESTIMATES, typed by scripts/wire_estimates.py; run it, do not edit by hand."
WIRE_END = "* END OF WIRE ESTIMATES"
SUPPLIES = {"VDDL", "VDD", "VSS"}


def group(label, length_um, nets, replaces_local):
    return {"label": label, "length_um": length_um, "nets": nets, "replaces_local": replaces_local}


def indexed(name, count=16):
    return [f"{name}{i}" for i in range(count)]


# Routes of the floorplan in the design notes (Wire estimates), on Metal2 or Metal3.
ROUTES = {
    "sram_ctrl": [
        group("input pins from the macro's lower edge up to their latches, 15 um", 15.0,
              ["CLK", "CEN", "WEN", "A0", "A1", "A2", "A3"], False),
    ],
    "sram_timer": [
        group("enables from the control in the corner to the replica wordline driver at the array's right edge, 74 um", 74.0,
              ["RDEN", "WREN"], False),
        group("DONE_N back to the control in the corner, 74 um", 74.0, ["DONE_N"], False),
        group("replica wordline up the replica column past its 33 stacks, 63.4 um", 63.4, ["RWLR"], True),
        group("IDLE back to the control in the corner, 74 um", 74.0, ["IDLE"], False),
        group("WE from the last column to the IDLE gates, 5 um", 5.0, ["WE"], False),
        group("trim code from the pins below the timer, 20 um", 20.0, ["TRIM0", "TRIM1", "TRIM2"], False),
    ],
    "sram_decoder": [
        group("predecode lines up the 16 rows from the predecoders below row 0, 68.4 um", 68.4,
              ["pl0", "pl1", "pl2", "pl3", "ph0", "ph1", "ph2", "ph3"], True),
        group("enables past the 16 row drivers of each, 68.4 um", 68.4, ["RDEN", "WREN"], True),
    ],
    "sram_din": [
        group("latched data up its slice of the periphery to the write driver, 30 um", 30.0, indexed("DL"), False),
        group("buffered latch enables from the corner along the 16 latches below the periphery, 67 um", 67.0,
              ["en_d", "enb_d"], True),
    ],
}

# Nets that carry a load outside the section, with the reason.
OWN_LOADS = {
    "sram_timer": {
        "rbl": "the extracted array bitline's capacitance; its section below the array follows the drawn slice",
        "rblb": "the replica column's other bitline",
    },
}


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def pins(text):
    """Pins of each net in the subckt body, with the estimate section and other loads left out."""
    count = collections.Counter()
    inside = False
    for line in joined_lines(text):
        if line.startswith(WIRE_START):
            inside = True
            continue
        if line.startswith(WIRE_END):
            inside = False
            continue
        words = line.split()
        if inside or not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if "cparasitic" in words:
            continue
        if words[0].upper().startswith("XM"):
            terminals = words[1:5]
        else:
            terminals = [w for w in words[1:-1] if "=" not in w]
        for net in terminals:
            if net not in SUPPLIES:
                count[net] += 1
    return count


def fmt(value):
    return f"{value:.2f}".rstrip("0").rstrip(".") + "f"


def section(cell, text):
    count = pins(text)
    routed = {}
    lines = [WIRE_START,
             f"* Rule: {METAL1_FF_PER_UM} fF/um of Metal1, {UPPER_FF_PER_UM} fF/um of Metal2 or Metal3; a local net",
             f"* {LOCAL_UM_PER_PIN:g} um of Metal1 for each pin in the block plus {LOCAL_UM_BASE:g} um (design notes, Wire estimates)."]
    for entry in ROUTES.get(cell, []):
        for net in entry["nets"]:
            if net not in count:
                raise ValueError(f"{cell}: route net {net} has no pin in the block")
            routed[net] = entry
    local = [net for net in sorted(count) if not (net in routed and routed[net]["replaces_local"])
             and net not in OWN_LOADS.get(cell, {})]
    for entry in ROUTES.get(cell, []):
        value = entry["length_um"] * UPPER_FF_PER_UM
        lines.append(f"* Route: {entry['label']}" + (f", {fmt(value)} a net" if value else ""))
        if value:
            for net in entry["nets"]:
                lines.append(f"xcr_{net.lower()} {net} VSS cparasitic c={fmt(value)}")
    lines.append("* Local nets: pins in the block")
    for net in local:
        value = (LOCAL_UM_PER_PIN * count[net] + LOCAL_UM_BASE) * METAL1_FF_PER_UM
        lines.append(f"xcl_{net.lower()} {net} VSS cparasitic c={fmt(value)}")
    for net, reason in OWN_LOADS.get(cell, {}).items():
        lines.append(f"* {net}: {reason}, below")
    lines.append(WIRE_END)
    return lines


def place(cell, text):
    """The netlist with its section typed in just before .ends."""
    body = text.splitlines()
    start = next((i for i, l in enumerate(body) if l.startswith(WIRE_START)), None)
    if start is not None:
        end = next(i for i, l in enumerate(body) if l.startswith(WIRE_END))
        body = body[:start] + body[end + 1:]
    ends = max(i for i, l in enumerate(body) if l.lower().startswith(".ends"))
    out = body[:ends]
    if out and out[-1] != "":
        out.append("")
    out += section(cell, text) + body[ends:]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("netlists", nargs="+", type=pathlib.Path, help="spice/<cell>.spice")
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--check", action="store_true")
    action.add_argument("--write", action="store_true")
    args = parser.parse_args(argv)
    status = 0
    for path in args.netlists:
        cell = path.stem
        if cell not in ROUTES:
            print(f"{path}: no floorplan routes for {cell}", file=sys.stderr)
            return 1
        text = path.read_text()
        try:
            wanted = place(cell, text)
        except ValueError as error:
            print(f"{path}: {error}", file=sys.stderr)
            return 1
        if args.write:
            path.write_text(wanted)
        elif text != wanted:
            print(f"{path}: the wire estimates are not what scripts/wire_estimates.py types", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
