#!/usr/bin/env python3
# Types out schwa_comparator.sch: usage schwa_comparator_sch.py OUTPUT.sch
import sys

lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
pin = [0]

def label(x, y, net):
    pin[0] += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{pin[0]} lab={net}}}")

def port(kind, x, y, net):
    pin[0] += 1
    lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{pin[0]} lab={net}}}")

def text(x, y, words):
    lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

def mos(kind, name, x, y, d, g, s, b, w, l, note, ng=1):
    lines.append(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 "
                 f"model=sg13_lv_{kind} spiceprefix=X}}")
    if kind == "nmos":
        label(x + 20, y - 30, d); label(x + 20, y + 30, s)
    else:
        label(x + 20, y - 30, s); label(x + 20, y + 30, d)
    label(x - 20, y, g); label(x + 20, y, b)
    text(x + 40, y - 50, f"{name} w/l {w}/{l}: {note}")

# ports, in the subcircuit's order
text(-400, -960, "Typed out by schwa_comparator_sch.py beside this file: edit the script, not this schematic")

port("iopin", -400, -700, "vdd")
port("iopin", -400, -660, "vss")
port("ipin", -400, -620, "inp")
port("ipin", -400, -580, "inn")
port("ipin", -400, -540, "clk")
port("opin", -400, -500, "q")

# STRONGARM
# Slow on purpose: a regeneration time constant near 10 ns lets ngspice follow
# the latch out of balance at the large time steps of a whole-circuit run.
text(-400, -900, "Slow on purpose: a regeneration time constant near 10 ns lets ngspice follow the latch out of balance at large time steps")
mos("pmos", "MT", 300, -600, "tail", "clkb", "vdd", "vdd", "0.3u", "4u", "tail switch, off while clk is low, starved")
# Each side of the pair is two halves, drawn ABBA about the cell's axis.
mos("pmos", "M1A", -100, -450, "p1", "inp", "tail", "vdd", "0.5u", "0.5u", "input pair half, small to limit kickback onto out")
mos("pmos", "M2A", 100, -450, "p2", "inn", "tail", "vdd", "0.5u", "0.5u", "input pair half, small to limit kickback onto out")
mos("pmos", "M2B", 300, -450, "p2", "inn", "tail", "vdd", "0.5u", "0.5u", "input pair half, small to limit kickback onto out")
mos("pmos", "M1B", 500, -450, "p1", "inp", "tail", "vdd", "0.5u", "0.5u", "input pair half, small to limit kickback onto out")
mos("pmos", "M3", 100, -300, "outa", "outb", "p1", "vdd", "0.5u", "4u", "PMOS half of the latch, long for a slow regeneration")
mos("pmos", "M4", 500, -300, "outb", "outa", "p2", "vdd", "0.5u", "4u", "PMOS half of the latch, long for a slow regeneration")
mos("nmos", "M5", 100, -150, "outa", "outb", "vss", "vss", "0.3u", "4u", "NMOS half of the latch, long for a slow regeneration")
mos("nmos", "M6", 500, -150, "outb", "outa", "vss", "vss", "0.3u", "4u", "NMOS half of the latch, long for a slow regeneration")

# RESET
mos("nmos", "MR1", 900, -450, "p1", "clkb", "vss", "vss", "0.3u", "0.13u", "discharges p1 while clk is low")
mos("nmos", "MR2", 1100, -450, "p2", "clkb", "vss", "vss", "0.3u", "0.13u", "discharges p2 while clk is low")
mos("nmos", "MR3", 900, -250, "outa", "clkb", "vss", "vss", "0.3u", "0.13u", "discharges outa while clk is low")
mos("nmos", "MR4", 1100, -250, "outb", "clkb", "vss", "vss", "0.3u", "0.13u", "discharges outb while clk is low")

# CLOCK INVERTER
# Two mirrored halves in parallel keep the clock wiring symmetric about the
# pair's axis in the layout.
text(900, -800, "Clock inverter as two mirrored halves, so that clk and clkb wiring is symmetric in the layout")
mos("pmos", "MCPA", 900, -700, "clkb", "clk", "vdd", "vdd", "0.5u", "0.26u", "left half, drives the tail and four reset gates, long for low leakage")
mos("nmos", "MCNA", 1100, -700, "clkb", "clk", "vss", "vss", "0.3u", "0.26u", "left half, long for low leakage")
mos("pmos", "MCPB", 1300, -700, "clkb", "clk", "vdd", "vdd", "0.5u", "0.26u", "right half, drives the tail and four reset gates, long for low leakage")
mos("nmos", "MCNB", 1300, -550, "clkb", "clk", "vss", "vss", "0.3u", "0.26u", "right half, long for low leakage")

# OUTPUT INVERTERS
# Two inverter stages keep the SR latch's state-dependent load off outa and
# outb, where it would read as offset and as hysteresis.
text(1500, -950, "Two inverter stages keep the state-dependent load of the SR latch off outa and outb, where it would read as offset and hysteresis")
mos("pmos", "MAP", 1500, -850, "sa", "outa", "vdd", "vdd", "0.5u", "0.26u", "outa inverter, long for low leakage")
mos("nmos", "MAN", 1700, -850, "sa", "outa", "vss", "vss", "0.3u", "0.26u", "outa inverter, long for low leakage")
mos("pmos", "MBP", 2000, -850, "sb", "outb", "vdd", "vdd", "0.5u", "0.26u", "outb inverter, long for low leakage")
mos("nmos", "MBN", 2200, -850, "sb", "outb", "vss", "vss", "0.3u", "0.26u", "outb inverter, long for low leakage")
mos("pmos", "MA2P", 2500, -850, "ra", "sa", "vdd", "vdd", "0.5u", "0.26u", "second outa inverter, long for low leakage")
mos("nmos", "MA2N", 2700, -850, "ra", "sa", "vss", "vss", "0.3u", "0.26u", "second outa inverter, long for low leakage")
mos("pmos", "MB2P", 3000, -850, "rb", "sb", "vdd", "vdd", "0.5u", "0.26u", "second outb inverter, long for low leakage")
mos("nmos", "MB2N", 3200, -850, "rb", "sb", "vss", "vss", "0.3u", "0.26u", "second outb inverter, long for low leakage")

# SR LATCH
# NOR halves: rb high (inp above inn) sets q, ra high clears it, both low hold it
text(1500, -750, "Unequal halves give the operating point one stable state instead of the balanced one")
mos("pmos", "MQP1", 1500, -650, "nq", "ra", "vdd", "vdd", "0.5u", "0.26u", "NOR of ra and qb, series PMOS, weaker half")
mos("pmos", "MQP2", 1700, -650, "q", "qb", "nq", "vdd", "0.5u", "0.26u", "NOR of ra and qb, series PMOS, weaker half")
mos("nmos", "MQN1", 1500, -500, "q", "ra", "vss", "vss", "1u", "0.26u", "NOR of ra and qb, stronger half")
mos("nmos", "MQN2", 1500, -350, "q", "qb", "vss", "vss", "1u", "0.26u", "NOR of ra and qb, stronger half")
mos("pmos", "MBP1", 2000, -650, "nqb", "rb", "vdd", "vdd", "1u", "0.26u", "NOR of rb and q, series PMOS, stronger half")
mos("pmos", "MBP2", 2200, -650, "qb", "q", "nqb", "vdd", "1u", "0.26u", "NOR of rb and q, series PMOS, stronger half")
mos("nmos", "MBN1", 2000, -500, "qb", "rb", "vss", "vss", "0.5u", "0.26u", "NOR of rb and q, long for low leakage")
mos("nmos", "MBN2", 2000, -350, "qb", "q", "vss", "vss", "0.5u", "0.26u", "NOR of rb and q, long for low leakage")

open(sys.argv[1], "w").write("\n".join(lines) + "\n")
