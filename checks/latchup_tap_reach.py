#!/usr/bin/env python3
"""LU.b: every part of an N+ area outside an N-well lies within 20 um of a substrate tie."""

import math
import sys

import klayout.db as db

from kit_layers import CheckError, fail, gds_arguments, layer_map, open_top, region

REACH_UM = 20.0

# An inscribed polygon falls short of the circle by r (1 - cos(pi/n)), which
# is 0.4 nm at 20 um with 512 sides, under the 1 nm grid.
DISC_SIDES = 512


def disc(radius_dbu):
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / DISC_SIDES)),
                       round(radius_dbu * math.sin(2 * math.pi * k / DISC_SIDES)))
              for k in range(DISC_SIDES)]
    return db.Polygon(points)


def uncovered(path, cell=None, reach_um=REACH_UM):
    """Parts of N+ in the substrate farther than reach_um from every substrate tie."""
    layers = layer_map()
    layout, top = open_top(path, cell)

    # KIT DERIVATIONS
    # Substrate, N+ and P+ follow the kit's DRC deck: the chip extent less
    # NWell, PWell.block and the edge of DigiSub, then Activ split by pSD.
    activ = region(layout, top, layers, "Activ.drawing")
    psd = region(layout, top, layers, "pSD.drawing")
    nsd_block = region(layout, top, layers, "nSD.block")
    nwell = region(layout, top, layers, "NWell.drawing")
    pwell_block = region(layout, top, layers, "PWell.block")
    digisub = region(layout, top, layers, "DigiSub.drawing")
    digisub_edge = digisub - digisub.sized(-1)
    substrate = db.Region(top.bbox()) - pwell_block - nwell - digisub_edge

    n_plus = (activ - (psd + nsd_block)) & substrate
    taps = (activ & psd) & substrate

    # REACH
    # Every part of N+ beyond a Euclidean 20 um is reported. The kit's deck
    # grows the ties in octagon steps and reports only N+ areas that lie
    # wholly out of reach, so it can pass what fails here.
    radius = round(reach_um / layout.dbu)
    covered = taps.minkowski_sum(disc(radius)).merged() if not taps.is_empty() else db.Region()
    return (n_plus - covered).merged(), n_plus.count(), taps.count(), layout.dbu


def main():
    arguments = gds_arguments(__doc__)

    try:
        pieces, areas, ties, dbu = uncovered(arguments.gds, arguments.cell)
    except CheckError as error:
        fail(error)

    for polygon in pieces.each():
        box = polygon.bbox()
        print(f"LU.b at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})")
    count = pieces.count()
    print(f"LU.b checked {areas} N+ areas against {ties} substrate ties")
    print(f"LU.b violations = {count}")
    sys.exit(1 if count else 0)


if __name__ == "__main__":
    main()
