# Layout rules of the kit that the sign-off's KLayout run does not report, checked on
# the drawn core: the wide-line spaces M1.e, M1.f and Mn.e, Mn.f (Metal2 to Metal5),
# and the latch-up tie distances LU.a and LU.b, each as the rule's text reads, for every
# part of every shape. Values are those of the kit's SG13G2 layout rules, sections 5.16,
# 5.17 and 7.2.
#
# klayout -zz -rd gds="build/layout/cap_bank.gds ..." -r tools/layout_rules.py
#
# Each cell is the file's own name. Prints one line a rule that fails, as
# CELL:drc:CELL/RULE: N at (x, y) ..., then a summary; exits 1 on any miss and 2 on a
# file or cell that can't be read.
import os
import sys

import pya

DBU_UM = 0.001
METAL = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)

# suffix: (space, wider than, each for Metal1 and for Metal2 to Metal5; parallel run
# more than), in um
SPACE_RULES = {
    "e": ({"M1": 0.22, "Mn": 0.24}, {"M1": 0.3, "Mn": 0.39}, 1.0),
    "f": ({"M1": 0.6, "Mn": 0.6}, {"M1": 10.0, "Mn": 10.0}, 10.0),
}
# the largest distance from any part of a diffusion to a tie of its well (LU.a, LU.b)
TIE_REACH = 20.0
# the reach is grown in steps that each cut corners of over 45 degrees, which rounds
# them to within 1% of a circle
TIE_STEP = 0.5


def um(value):
    return int(round(value / DBU_UM))


def region(cell, layout, spec):
    return pya.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()


def wide_spaces(metal, space, wider, run):
    """Gaps under space between any two edges of metal (notches too) that face each
    other over more than run, where at least one edge bounds a part wider than wider."""
    half = um(wider) / 2
    # grown by one database unit, so that an edge on its boundary counts as inside
    wide = metal.sized(-half).sized(half).sized(1)
    pairs = metal.space_check(um(space), False, pya.Region.Euclidian, None, um(run) + 1, None)
    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            beside = pya.Edges([edge]) & wide
            if beside.length() > um(run):
                found.append(pair.bbox().center())
                break
    return sorted(found, key=lambda p: (p.x, p.y))


def far_from_ties(diffusion, ties):
    """Parts of diffusion further than TIE_REACH from every tie."""
    reach = ties
    for _ in range(int(round(TIE_REACH / TIE_STEP))):
        reach = reach.sized(um(TIE_STEP), um(TIE_STEP), 1)
    return sorted((polygon.bbox().center() for polygon in (diffusion - reach).each()), key=lambda p: (p.x, p.y))


def check(layout, cell):
    misses = {}
    for level, spec in METAL.items():
        key = "M1" if level == "M1" else "Mn"
        metal = region(cell, layout, spec)
        for suffix, (spaces, widths, run) in SPACE_RULES.items():
            found = wide_spaces(metal, spaces[key], widths[key], run)
            if found:
                misses[f"{level}.{suffix}"] = found
    activ, psd, nwell = (region(cell, layout, spec) for spec in (ACTIV, PSD, NWELL))
    ptap, nact = (activ & psd) - nwell, activ - psd - nwell
    ntap, pact = (activ - psd) & nwell, activ & psd & nwell
    for name, diffusion, ties in (("LU.a", pact, ntap), ("LU.b", nact, ptap)):
        found = far_from_ties(diffusion, ties)
        if found:
            misses[name] = found
    return misses


def main():
    paths = (globals().get("gds") or "").split()
    if not paths:
        print("layout_rules: no layout given (-rd gds=...)", file=sys.stderr)
        sys.exit(2)
    failed = 0
    for path in paths:
        name = os.path.splitext(os.path.basename(path))[0]
        if not os.path.isfile(path):
            print(f"layout_rules: {path}: no such file", file=sys.stderr)
            sys.exit(2)
        layout = pya.Layout()
        try:
            layout.read(path)
        except RuntimeError as error:
            print(f"layout_rules: {path}: can't be read: {error}", file=sys.stderr)
            sys.exit(2)
        cell = layout.cell(name)
        if cell is None or cell.dbbox().empty():
            print(f"layout_rules: {path}: no cell {name} with shapes", file=sys.stderr)
            sys.exit(2)
        if abs(layout.dbu - DBU_UM) > 1e-9:
            print(f"layout_rules: {path}: database unit {layout.dbu} um, not {DBU_UM}", file=sys.stderr)
            sys.exit(2)
        misses = check(layout, cell)
        for rule, places in sorted(misses.items()):
            shown = ", ".join(f"({p.x * DBU_UM:.3f}, {p.y * DBU_UM:.3f})" for p in places[:3])
            more = f" and {len(places) - 3} more" if len(places) > 3 else ""
            print(f"{name}:drc:{name}/{rule}: {len(places)} at {shown}{more}")
        failed += len(misses)
        print(f"layout_rules: {name}: {len(misses)} rules missed")
    sys.exit(1 if failed else 0)


main()
