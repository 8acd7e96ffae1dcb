#!/usr/bin/env python3
"""Space beside wide lines on Metal1 to Metal5 and TopMetal2."""

import sys

import klayout.db as db

from kit_layers import CheckError, fail, gds_arguments, layer_map, open_top, region

# RULES
# name, layers, line wider than (um), parallel run above (um), least space (um)
# TM2.bR is only a recommended rule in the kit's deck, which also leaves out
# inductor areas. It is checked here on every TopMetal2 line.
RULES = (
    ("M1.e", ("Metal1",), 0.30, 1.0, 0.22),
    ("Mn.e", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    ("M1.f", ("Metal1",), 10.0, 10.0, 0.60),
    ("Mn.f", ("Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.60),
    ("TM2.bR", ("TopMetal2",), 5.0, 50.0, 5.0),
)


def violations(path, cell=None):
    """Edge pairs closer than each rule allows, as (rule, layer, edge pair)."""
    layers = layer_map()
    layout, top = open_top(path, cell)
    found = []
    for rule, names, width_um, run_um, space_um in RULES:
        for name in names:
            metal = region(layout, top, layers, f"{name}.drawing")
            if metal.is_empty():
                continue

            # Opening by half the width keeps only the parts strictly wider
            # than the width, as the kit's deck derives them.
            half = round(width_um / 2 / layout.dbu)
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue

            # One grid step added to the run makes "above" strict.
            run = round(run_um / layout.dbu) + 1
            space = round(space_um / layout.dbu)
            # Shielding is off because the wide part lies on its own line's
            # edges and would hide every line that is wide on both sides.
            pairs = metal.separation_check(wide, space, False, db.Region.Euclidian, None, run, None, False)

            # Where both lines are wide, each side is found once as the line
            # and once as the wide part, so the two reports are merged.
            seen = set()
            for pair in pairs.each():
                key = frozenset((edge_key(pair.first), edge_key(pair.second)))
                if key not in seen:
                    seen.add(key)
                    found.append((rule, name, pair))
    return found, layout.dbu


def edge_key(edge):
    return tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))


def main():
    arguments = gds_arguments(__doc__)

    try:
        found, dbu = violations(arguments.gds, arguments.cell)
    except CheckError as error:
        fail(error)

    for rule, name, pair in found:
        box = pair.bbox()
        print(f"{rule} on {name} at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}), "
              f"{pair.distance() * dbu:.3f} um")
    print(f"wide metal space violations = {len(found)}")
    sys.exit(1 if found else 0)


if __name__ == "__main__":
    main()
