import argparse
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

# GDS layer/datatype pairs as listed in the kit's KLayout layer properties,
# $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp (same numbers in
# drc/rule_decks/layers_def.drc). tests/test_layout_rules.py compares them.
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LUB_LIMIT_UM = 20.0
SEARCH_FACTOR = 2.0  # spaces up to twice the limit are reported


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width_um: float  # line must be wider than this
    run_um: float  # parallel run must be longer than this
    space_um: float


# Values from drc/rule_decks/sg13g2_tech_default.json (M1_e, M1_f, Mn_e, Mn_f, TM2_bR)
WIDE_RULES = [
    WideRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    WideRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
]
for number in range(2, 6):
    WIDE_RULES.append(WideRule(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24))
    WIDE_RULES.append(WideRule(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6))
WIDE_RULES.append(WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

WIDE_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]


class CheckError(Exception):
    pass


# LAYOUT ACCESS

class Layout:
    def __init__(self, path, top):
        if not os.path.isfile(path):
            raise CheckError(f"{path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise CheckError(f"{path}: cannot read layout ({error})") from None
        if self.layout.cells() == 0:
            raise CheckError(f"{path}: layout holds no cells")
        if not self.layout.has_cell(top):
            raise CheckError(f"{path}: no top cell {top}")
        self.top = self.layout.cell(top)
        self.dbu = self.layout.dbu

    def has(self, name):
        layer, datatype = LAYERS[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return False
        return not self.top.bbox_per_layer(index).empty()

    def region(self, name):
        layer, datatype = LAYERS[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def to_dbu(self, value_um):
        return int(round(value_um / self.dbu))

    def require(self, names, rule):
        missing = [name for name in names if not self.has(name)]
        if missing:
            listed = ", ".join(f"{name} ({LAYERS[name][0]}/{LAYERS[name][1]})" for name in missing)
            raise CheckError(f"{rule}: layer missing under {self.top.name}: {listed}")


# LU.B SUBSTRATE TIE DISTANCE

def circle(radius):
    # Inscribed polygon with a sagitta of at most one database unit
    count = max(16, math.ceil(math.pi / math.acos(1 - 1 / max(radius, 1))))
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / count)),
                 round(radius * math.sin(2 * math.pi * k / count)))
        for k in range(count)
    ]
    return db.Polygon(points)


def grown(region, radius):
    if radius <= 0:
        return region.dup()
    result = region.minkowski_sum(circle(radius))
    result.merge()
    return result


def lub_regions(layout):
    layout.require(["Activ", "pSD", "Cont"], "LU.b")
    activ = layout.region("Activ")
    psd = layout.region("pSD")
    pwell = db.Region(layout.top.bbox().enlarged(1, 1))
    pwell -= layout.region("NWell")
    pwell -= layout.region("PWell.block")

    nactive = (activ - psd - layout.region("nSD.block")) & pwell
    ties = (activ & psd & pwell).interacting(layout.region("Cont"))
    nactive.merge()
    ties.merge()
    return nactive, ties


def lub_measure(layout):
    """Return (worst distance in um or None when empty, violation count)."""
    nactive, ties = lub_regions(layout)
    if nactive.is_empty():
        return None, 0
    if ties.is_empty():
        return math.inf, nactive.count()

    limit = layout.to_dbu(LUB_LIMIT_UM)
    violations = nactive.count() - nactive.inside(grown(ties, limit)).count()

    # Bisect on the tie growth that first covers every N+ region.
    low = 0
    if violations == 0:
        high = limit
    else:
        high = max(layout.top.bbox().width(), layout.top.bbox().height()) * 2
        if not (nactive - grown(ties, high)).is_empty():
            return math.inf, violations
    while high - low > 1:
        middle = (low + high) // 2
        if (nactive - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu, violations


# WIDE-LINE SPACING

def wide_lines(layout, metal, rule):
    half = layout.to_dbu(rule.width_um) // 2
    return metal.sized(-half).sized(half)


def wide_check(layout, metal, rule, search_um):
    wide = wide_lines(layout, metal, rule)
    if wide.is_empty():
        return None

    # Check wide against the rest and against itself. A plain metal-to-wide
    # check misses two facing wide lines, because each wide edge is shielded
    # by the coincident metal edge.
    distance = layout.to_dbu(search_um)
    run = layout.to_dbu(rule.run_um) + 1
    pairs = wide.separation_check(metal - wide, distance, False, db.Region.Euclidian, None, run, None)
    pairs += wide.space_check(distance, False, db.Region.Euclidian, None, run, None)
    return pairs


def wide_measure(layout):
    """Per layer: status, wide line count, worst space, margin, rule name, violation count."""
    results = {}
    for name in WIDE_LAYERS:
        if not layout.has(name):
            results[name] = {"status": "absent", "lines": 0, "violations": 0}
            continue
        metal = layout.region(name)

        # The narrowest threshold of a layer takes in every wider tier too.
        narrowest = min((rule for rule in WIDE_RULES if rule.layer == name), key=lambda rule: rule.width_um)
        count = wide_lines(layout, metal, narrowest).count()
        worst = None
        markers = db.Region()
        measured = False
        for rule in (rule for rule in WIDE_RULES if rule.layer == name):
            pairs = wide_check(layout, metal, rule, rule.space_um * SEARCH_FACTOR)
            if pairs is None:
                continue
            measured = True
            for pair in pairs.each():
                space = pair.distance() * layout.dbu
                margin = space - rule.space_um
                if worst is None or margin < worst[1] - 1e-9:
                    worst = (space, margin, rule.name)
            failing = wide_check(layout, metal, rule, rule.space_um)
            markers += failing.polygons()
        markers.merge()

        if not measured:
            results[name] = {"status": "no_wide_line", "lines": count, "violations": 0}
        elif worst is None:
            results[name] = {"status": "clear", "lines": count, "violations": 0}
        else:
            results[name] = {
                "status": "fail" if markers.count() else "pass",
                "lines": count,
                "space": worst[0], "margin": worst[1], "rule": worst[2],
                "violations": markers.count(),
            }
    if all(result["status"] == "absent" for result in results.values()):
        layers = ", ".join(WIDE_LAYERS)
        raise CheckError(f"wide-line spacing: none of {layers} is drawn under {layout.top.name}")
    return results


# REPORT

def report(layout, out=sys.stdout, err=sys.stderr):
    worst, violations = lub_measure(layout)
    results = wide_measure(layout)

    if worst is None:
        print("LU.b: no N+ active outside NWell, nothing to measure", file=err)
        print("lub_worst_um = none", file=out)
        print("lub_violations = none", file=out)
    else:
        print(f"lub_worst_um = {worst:.3f}", file=out)
        print(f"lub_violations = {violations}", file=out)

    total = 0
    lines = 0
    overall = None
    for name, result in results.items():
        key = f"wide_space_{name.lower()}"
        if "margin" in result:
            print(f"{key}_um = {result['space']:.3f}", file=out)
            print(f"{key}_margin_um = {result['margin']:.3f}", file=out)
            if overall is None or result["margin"] < overall["margin"]:
                overall = result
        else:
            print(f"{key}_um = {result['status']}", file=out)
        total += result["violations"]
        lines += result["lines"]

    print(f"wide_lines = {lines}", file=out)
    if overall is None:
        print("wide-line spacing: no wide line with a neighbor in reach, nothing to measure", file=err)
        print("wide_space_worst_um = none", file=out)
        print("wide_space_worst_margin_um = none", file=out)
        print("wide_space_worst_rule = none", file=out)
        print("wide_space_violations = none", file=out)
    else:
        print(f"wide_space_worst_um = {overall['space']:.3f}", file=out)
        print(f"wide_space_worst_margin_um = {overall['margin']:.3f}", file=out)
        print(f"wide_space_worst_rule = {overall['rule']}", file=out)
        print(f"wide_space_violations = {total}", file=out)

    return worst, violations, total


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m sram_meas.layout_rules",
        description="Measure LU.b tie distance and wide-line spacing on an SG13G2 GDS.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--top", required=True)
    args = parser.parse_args(argv)
    try:
        layout = Layout(args.gds, args.top)
        report(layout)
    except CheckError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
