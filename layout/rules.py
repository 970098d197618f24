"""Our own measure of two IHP SG13G2 rules on a GDS: substrate ties near N+ (LU.b) and wide-metal spacing.

usage: python3 layout/rules.py CELL.gds    (KLayout's Python; exit 0 clean, 1 violations, 2 unreadable)
"""
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
LU_B_UM = 20.0

# layer, wider than (um), space (um); every rule needs a parallel run above its run (um)
WIDE_RULES = [
    ("Metal1", (8, 0), 0.3, 0.22, 1.0),
    ("Metal2", (10, 0), 0.39, 0.24, 1.0),
    ("Metal3", (30, 0), 0.39, 0.24, 1.0),
    ("Metal4", (50, 0), 0.39, 0.24, 1.0),
    ("Metal5", (67, 0), 0.39, 0.24, 1.0),
    ("Metal1", (8, 0), 10.0, 0.6, 10.0),
    ("Metal2", (10, 0), 10.0, 0.6, 10.0),
    ("Metal3", (30, 0), 10.0, 0.6, 10.0),
    ("Metal4", (50, 0), 10.0, 0.6, 10.0),
    ("Metal5", (67, 0), 10.0, 0.6, 10.0),
    ("TopMetal2", (134, 0), 5.0, 5.0, 50.0),
]


class RuleInputError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleInputError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleInputError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    merged = db.Region(top.begin_shapes_rec(index))
    merged.merge()
    return merged


def um(layout, value):
    return int(round(value / layout.dbu))


def lu_b(layout, top):
    """Parts of N+ active outside an N-well farther than 20 um from a p+ substrate tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    # mode 0 cuts the corners inside the true 20 um circle, so the measure errs toward a violation
    far = nplus - ties.sized(um(layout, LU_B_UM), um(layout, LU_B_UM), 0)
    return [("LU.b", polygon.bbox()) for polygon in far.each()]


def wide_parts(metal, layout, wider):
    # an opening by just over half the width keeps the parts wider than it
    half = um(layout, wider / 2.0) + 1
    return metal.sized(-half).sized(half)


def wide_space(layout, top):
    found = []
    for name, layer, wider, space, run in WIDE_RULES:
        metal = region(layout, top, layer)
        if metal.is_empty():
            continue
        wide = wide_parts(metal, layout, wider)
        if wide.is_empty():
            continue
        wide_edges = wide.edges()
        run_dbu = um(layout, run)
        pairs = metal.space_check(um(layout, space), False, db.Metrics.Euclidian, None, run_dbu + 1, None)
        for pair in pairs.each():
            for edge in (pair.first, pair.second):
                on_wide = db.Edges([edge]) & wide_edges
                if on_wide.length() > run_dbu:
                    found.append((f"{name} space {space} beside width over {wider}", pair.bbox()))
                    break
    return found


def check(path):
    layout, top = load(path)
    if top.bbox().empty():
        raise RuleInputError(f"{path}: the top cell {top.name} is empty")
    return lu_b(layout, top) + wide_space(layout, top), layout.dbu


def main(argv):
    if len(argv) != 2:
        print("usage: rules.py CELL.gds", file=sys.stderr)
        return 2
    try:
        found, dbu = check(argv[1])
    except RuleInputError as error:
        print(f"rules: FAIL, {error}")
        return 2
    for rule, box in found:
        print(f"{rule} at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})")
    lu = sum(1 for rule, _ in found if rule == "LU.b")
    print(f"rules: LU.b {lu}, wide-metal spacing {len(found) - lu} on {argv[1]}")
    print("rules: PASS" if not found else "rules: FAIL")
    return 0 if not found else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
