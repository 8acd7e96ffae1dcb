#!/usr/bin/env python3
# Types out schwa_trimdac.sch: usage schwa_trimdac_sch.py OUTPUT.sch
import sys

lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
pin = [0]

def lab(x, y, net):
    pin[0] += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=p{pin[0]} lab={net}}}")

def text(x, y, s, size=0.2):
    lines.append(f"T {{{s}}} {x} {y} 0 0 0 {size} {size} {{}}")

def nmos(name, x, y, d, g, s, b, w, l):
    lines.append(f"C {{sg13g2_pr/sg13_lv_nmos.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}}")
    lab(x + 20, y - 30, d); lab(x - 20, y, g); lab(x + 20, y + 30, s); lab(x + 20, y, b)

def pmos(name, x, y, d, g, s, b, w, l):
    lines.append(f"C {{sg13g2_pr/sg13_lv_pmos.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}}")
    lab(x + 20, y - 30, s); lab(x - 20, y, g); lab(x + 20, y + 30, d); lab(x + 20, y, b)


text(-400, -960, "Typed out by schwa_trimdac_sch.py beside this file: edit the script, not this schematic")

# PORTS
for i, p in enumerate("vdd vss vcm pbias pcas t5 t4 t3 t2 t1 t0 search ld1 ld2".split()):
    pin[0] += 1
    lines.append(f"C {{iopin.sym}} -400 {-400 + 20 * i} 0 0 {{name=p{pin[0]} lab={p}}}")

# REPLICA TAIL
text(-200, -560, "GM REPLICA", 0.3)
text(-200, -520, "one bias unit, 0.1 uA, same source and cascode as the op-amp tail")
pmos("MRT", -160, -420, "rt", "pbias", "vdd", "vdd", "1u", "10u")
pmos("MRTC", -160, -340, "tail", "pcas", "rt", "vdd", "1u", "2u")

# REPLICA PAIR
text(-200, -500, "pair at 50 nA a side: W/L 1.7, the op-amp pair's current density, so gm/I tracks gm1 over corners")
text(-200, -480, "84 um2 a device, offset sigma near 0.3 mV against the 40 mV drive")
pmos("MRA", -160, -240, "da", "vcm", "tail", "tail", "12u", "7u")
pmos("MRB", 40, -240, "x", "vdiv", "tail", "tail", "12u", "7u")

# SUBTRACTING MIRROR
text(-200, -140, "SUBTRACTING MIRROR", 0.3)
text(-200, -100, "w/l 1/80 keeps the diode above 4 Ut at 85 C, 320 um2 for 0.5% of the difference")
nmos("MNA", -160, 0, "da", "da", "vss", "vss", "2u", "160u")
nmos("MNX", 40, 0, "x", "da", "vss", "vss", "2u", "160u")

# UNIT REFERENCE
text(240, -560, "UNIT REFERENCE", 0.3)
text(240, -520, "41 units at the units' drain level plus 8 diode units share the difference current")
text(240, -500, "MLS lifts x one gate drop above nref, so the 41 stay saturated where nref is below 4 Ut")
nmos("MR[40:0]", 280, 0, "x", "nref", "vss", "vss", "0.5u", "80u")
nmos("MLS", 280, -240, "x", "x", "nref", "vss", "1u", "40u")
nmos("MRD[7:0]", 480, 0, "nref", "nref", "vss", "vss", "0.5u", "80u")

# UNITS
text(640, -560, "DAC UNITS", 0.3)
text(640, -520, "1 nA units, w/l 0.5u/80u: 40 um2 for about 2.4% current sigma at -40 C; 1u/80u raised the step 6% at fast_hot")
text(640, -500, "t5 and t4 steer three equal segments of 16 units, so a major step sets 16 units against 15")
for i, (name, group) in enumerate([("MUT1[15:0]", "gt1"), ("MUT2[15:0]", "gt2"), ("MUT3[15:0]", "gt3"),
                                    ("MU3[7:0]", "g3"), ("MU2[3:0]", "g2"), ("MU1[1:0]", "g1"), ("MU0", "g0"),
                                    ("MUH", "gh")]):
    nmos(name, 680 + 160 * i, 0, group, "nref", "vss", "vss", "0.5u", "80u")

# STEERING SWITCHES
text(640, -440, "STEERING SWITCHES", 0.3)
text(640, -400, "minimum gate area because on-switch gate leakage feeds the group node at 85 C")
groups = "gt3,gt2,gt1,g3,g2,g1,g0"
nmos("MSA[6:0]", 680, -300, "ld1", "st3,t5,st1,t3,t2,t1,t0", groups, "vss", "0.15u", "0.13u")
nmos("MSB[6:0]", 840, -300, "ld2", "st3_b,t5_b,st1_b,t3_b,t2_b,t1_b,t0_b", groups, "vss", "0.15u", "0.13u")
nmos("MHA", 1000, -300, "ld2", "search", "gh", "vss", "0.15u", "0.13u")
nmos("MHB", 1160, -300, "vdd", "search_b", "gh", "vss", "0.15u", "0.13u")
text(640, -220, "half unit: on ld2 while search is high, else steered to vdd")

# LOGIC INVERTERS
text(1800, -560, "LOGIC INVERTERS", 0.3)
ins = "t5,st1_b,st3_b,t3,t2,t1,t0,search"
outs = "t5_b,st1,st3,t3_b,t2_b,t1_b,t0_b,search_b"
pmos("MPI[7:0]", 1840, -420, outs, ins, "vdd", "vdd", "0.3u", "0.13u")
nmos("MNI[7:0]", 1840, -300, outs, ins, "vss", "vss", "0.15u", "0.13u")

# SEGMENT DECODER
text(2200, -560, "SEGMENT DECODER", 0.3)
text(2200, -520, "st1 = t5 or t4, st3 = t5 and t4; the middle segment follows t5 itself")
pmos("MPO1", 2240, -420, "nor_mid", "t5", "vdd", "vdd", "0.3u", "0.13u")
pmos("MPO2", 2400, -420, "st1_b", "t4", "nor_mid", "vdd", "0.3u", "0.13u")
nmos("MNO[1:0]", 2240, -300, "st1_b", "t5,t4", "vss", "vss", "0.15u", "0.13u")
pmos("MPD[1:0]", 2560, -420, "st3_b", "t5,t4", "vdd", "vdd", "0.3u", "0.13u")
nmos("MND1", 2560, -300, "st3_b", "t5", "nand_mid", "vss", "0.15u", "0.13u")
nmos("MND2", 2720, -300, "nand_mid", "t4", "vss", "vss", "0.15u", "0.13u")

# DRIVE DIVIDER
text(1800, -200, "DRIVE DIVIDER", 0.3)
text(1800, -160, "ten equal rhigh segments of 0.4 MOhm: vdiv = vcm - vcm/10")
text(1800, -140, "MF opens the foot when the replica is off, which cuts the divider current with en low")
lines.append("C {sg13g2_pr/rhigh.sym} 1840 -40 0 0 {name=RD[9:0] w=0.5e-6 l=135e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}")
lab(1840, -70, "vcm,vdiv,d2,d3,d4,d5,d6,d7,d8,d9")
lab(1840, -10, "vdiv,d2,d3,d4,d5,d6,d7,d8,d9,foot")
nmos("MF", 1960, 40, "foot", "da", "vss", "vss", "4u", "1u")

open(sys.argv[1], "w").write("\n".join(lines) + "\n")
