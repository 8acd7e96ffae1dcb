"""Layers of the IHP SG13G2 kit by name, and the top cell of a GDS, for the own rule checks."""

import argparse
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

KIT = "ihp-sg13g2"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"


class CheckError(Exception):
    pass


def layer_map(kit=KIT):
    """Names such as Activ.drawing to (layer, datatype), from the kit's KLayout layer properties."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, kit, LAYER_PROPERTIES)
    if not os.path.isfile(path):
        raise CheckError(f"no layer properties for kit {kit}: {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise CheckError(f"{path}: {error}") from None

    layers = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, _, datatype = source.partition("/")
        try:
            layers[name.strip()] = (int(layer), int(datatype.split("@")[0]))
        except ValueError:
            continue
    return layers


def open_top(path, cell=None):
    """The layout and its top cell; any problem reading it is an error."""
    if not os.path.isfile(path):
        raise CheckError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable: {error}") from None
    if cell:
        top = layout.cell(cell)
        if top is None:
            raise CheckError(f"{path}: no cell {cell}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path}: {len(tops)} top cells, name one with --cell")
        top = tops[0]
    return layout, top


def region(layout, top, layers, name):
    """Every shape of one named layer under the top cell, flattened and merged."""
    if name not in layers:
        raise CheckError(f"layer {name} is not in the kit's layer properties")
    layer, datatype = layers[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def fail(error):
    print(f"error: {error}", file=sys.stderr)
    sys.exit(2)


def gds_arguments(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, where the file has several")
    return parser.parse_args()
