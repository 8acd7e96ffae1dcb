#!/usr/bin/env python3
"""Types out the flow's gate-level netlist as a SPICE subcircuit of the kit's standard cells:
usage spice_netlist.py 6_final.v CELLS.spice OUTPUT.spice"""

import re
import sys

PORT_ORDER = ["en", "clk", "gain[2]", "gain[1]", "gain[0]", "dec",
              "trim[5]", "trim[4]", "trim[3]", "trim[2]", "trim[1]", "trim[0]",
              "tap[4]", "tap[3]", "tap[2]", "tap[1]", "tap[0]",
              "follow", "cal", "strobe", "done"]
FILLERS = re.compile(r"sg13g2_(fill|decap)_\d+$")


def spice_name(net):
    # bus bits and escaped names become plain node names
    name = net.strip().lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def cell_pins(library):
    pins = {}
    for line in open(library):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def instances(verilog):
    text = open(verilog).read()
    body = text[text.index(";") + 1:text.rindex("endmodule")]

    # INSTANCES
    pattern = re.compile(r"(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.S)
    for cell, name, connections in pattern.findall(body):
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", connections))
        yield cell, name, pins

    # CONSTANTS AND ASSIGNMENTS
    if re.search(r"\bassign\b|'b", body):
        sys.exit("spice_netlist: assignments or constants in the netlist are not handled")


def main(verilog, library, target):
    pins_of = cell_pins(library)
    lines = ["* schwa_cal as routed by flow/run.sh, typed out by flow/spice_netlist.py", ""]
    ports = " ".join(spice_name(port) for port in PORT_ORDER)
    lines.append(f".subckt schwa_cal vdd vss {ports}")
    count = 0
    for cell, name, pins in instances(verilog):
        if FILLERS.match(cell):
            continue
        if cell not in pins_of:
            sys.exit(f"spice_netlist: {cell} is not in {library}")
        nodes = []
        for pin in pins_of[cell]:
            if pin == "VDD":
                nodes.append("vdd")
            elif pin == "VSS":
                nodes.append("vss")
            elif pin in pins:
                nodes.append(spice_name(pins[pin]) if pins[pin] else f"{spice_name(name)}_{pin}_open")
            else:
                nodes.append(f"{spice_name(name)}_{pin}_open")
        lines.append(f"X{spice_name(name)} {' '.join(nodes)} {cell}")
        count += 1
    if count == 0:
        sys.exit(f"spice_netlist: no cells read from {verilog}")
    lines += [".ends", ""]
    open(target, "w").write("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
