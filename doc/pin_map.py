#!/usr/bin/env python3
"""Types out the macro's pin map from its LEF abstract: usage pin_map.py MACRO.lef"""

import re
import sys


def pins(text):
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text)
    if not size:
        sys.exit("pin_map: no SIZE in the LEF")
    width, height = float(size.group(1)), float(size.group(2))
    found = []
    for name, body in re.findall(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", text, re.S | re.M):
        direction = re.search(r"DIRECTION\s+(\w+)", body)
        layer = re.search(r"LAYER\s+(\w+)", body)
        rect = re.search(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", body)
        if not (direction and layer and rect):
            sys.exit(f"pin_map: pin {name} has no direction, layer or rectangle")
        x1, y1, x2, y2 = map(float, rect.groups())
        found.append((name, direction.group(1).lower(), layer.group(1), edge(x1, y1, x2, y2, width, height)))
    return width, height, found


def edge(x1, y1, x2, y2, width, height):
    # the side the pin touches, and where along it
    if x1 <= 0:
        return f"left, y = {(y1 + y2) / 2:.1f} um"
    if x2 >= width:
        return f"right, y = {(y1 + y2) / 2:.1f} um"
    if y1 <= 0:
        return f"bottom, x = {(x1 + x2) / 2:.1f} um"
    if y2 >= height:
        return f"top, x = {(x1 + x2) / 2:.1f} um"
    return "inside"


def main(path):
    width, height, found = pins(open(path).read())
    print(f"Outline {width:.2f} um by {height:.2f} um, origin at the lower left corner.")
    print()
    print("| Pin | Direction | Layer | Edge and place |")
    print("|---|---|---|---|")
    for name, direction, layer, place in found:
        print(f"| {name} | {direction} | {layer} | {place} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
