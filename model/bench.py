import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import schwa_model as model  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
LOOP_DECK = ROOT / "bench" / "loop.sp"
KIT_DEVICES = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
OP_FIELDS = model.DEVICE_FIELDS + ("vsb",)
LADDER_STEP = 0.01


def fail(message):
    print(f"model bench: {message}", file=sys.stderr)
    sys.exit(1)


# NETLIST

def read_subcircuits(text):
    """Subcircuits of a SPICE netlist as name -> (ports, element lines), continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subcircuits, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            subcircuits[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            subcircuits[current][1].append(words)
    return subcircuits


def flatten(subcircuits, name, path, nets):
    """Kit devices below one instance: (path, model, nets, parameters), with every net
    named as seen from the top of the flattened cell."""
    ports, elements = subcircuits[name]
    mapping = dict(zip(ports, nets))
    devices = []
    for words in elements:
        positional = [w.lower() for w in words[1:] if "=" not in w]
        child, child_nets = positional[-1], positional[:-1]
        local = [mapping.get(n, f"{path[len('xcore.'):]}{n}") for n in child_nets]
        instance = f"{path}{words[0].lower()}"
        if child in subcircuits:
            devices += flatten(subcircuits, child, instance + ".", local)
        else:
            devices.append((instance, child, local))
    return devices


def find_roles(devices):
    """Each device's part in the amplifier, found from its connections alone, so the
    same rules serve the schematic and the renumbered extracted netlist."""
    mos = [(path, kind, nets) for path, kind, nets in devices if kind in KIT_DEVICES]
    roles = {}

    def channel(nets):
        return {nets[0], nets[2]}

    for path, kind, nets in mos:
        gate = nets[1]
        if kind == "sg13_lv_pmos" and gate in ("inp", "inn"):
            roles[path] = "pair_" + gate
        elif kind == "sg13_lv_nmos" and gate == "ld1":
            roles[path] = "mirror_in" if "ld1" in channel(nets) else "mirror_out"
        elif kind == "sg13_lv_nmos" and gate == "ld2":
            roles[path] = "stage2_top" if "out" in channel(nets) else "stage2_bottom"
        elif kind == "sg13_lv_pmos" and gate == "pbias" and "out" in channel(nets):
            roles[path] = "stage2_load"

    tail_nets = {n for path, kind, nets in mos if roles.get(path, "").startswith("pair")
                 for n in channel(nets)} - {"ld1", "ld2"}
    switches = [(path, nets) for path, kind, nets in mos if kind == "sg13_lv_nmos"
                and channel(nets) & {"ld1", "ld2"} and nets[1] not in ("ld1", "ld2", "search")]
    groups = {n for _, nets in switches for n in channel(nets)} - {"ld1", "ld2"}
    unit_group = {n for _, nets in switches if nets[1] == "t0" for n in channel(nets)} - {"ld1", "ld2"}
    for path, kind, nets in mos:
        if kind == "sg13_lv_pmos" and nets[1] == "pcas" and channel(nets) & tail_nets:
            roles[path] = "tail"
        elif kind == "sg13_lv_nmos" and path not in roles and "vss" in channel(nets) \
                and channel(nets) & groups:
            roles[path] = "unit_t0" if channel(nets) & unit_group else "unit"
    return roles


def device_name(path, kind):
    return f"@n.{path}.{KIT_DEVICES[kind]}"


# DECK

def write_deck(run, header, netlist, devices, roles, cc_path):
    circuit = LOOP_DECK.read_text().split(".control")
    if len(circuit) != 2:
        fail(f"{LOOP_DECK} has no single .control block")
    body, control = circuit
    body = body.split("\n", 1)[1].replace("$ROOT", str(ROOT))

    # A sense source between out and the ladder reads the ladder's current.
    body, count = re.subn(r"^(Xladder\s+\S+\s+\S+\s+)out\b", r"\1out_ladder", body, flags=re.M)
    if count != 1:
        fail(f"no ladder instance to sense in {LOOP_DECK}")
    body += "Vladder_sense out out_ladder 0\n"

    kinds = {path: kind for path, kind, _ in devices}
    prints = [f"print {device_name(path, kinds[path])}[{field}]" for path in roles for field in OP_FIELDS]
    vcm = float(os.environ.get("SIGNOFF_VCM", "0.4"))
    # The loop runs first because its lines name its plots ac1 and ac2.
    control = control.replace(".endc", "")
    deck = [
        "* Schwa model bench: loop at gain 1, operating point and ladder",
        f".include {header}",
        f".include {netlist}",
        ".param gain=1",
        body,
        ".control",
        "set num_threads=1",
        control,
        "* OPERATING POINT",
        "op",
        *prints,
        f"print @c.{cc_path}.c1[capacitance]",
        "print @c.xadc.xch.c1[capacitance]",
        "",
        "* LADDER, SIN 10 MV UP",
        f"alter vsin dc = {vcm + LADDER_STEP}",
        "op",
        "print v(out) v(vcm) i(vladder_sense)",
        ".endc",
    ]
    path = run / "model.sp"
    path.write_text("\n".join(deck))
    return path


# RESULTS

def parse_prints(log):
    values = {}
    for match in re.finditer(rf"^(\S+)\s*=\s*({model.NUMBER})\s*$", log, flags=re.M):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def write_operating_point(path, values, devices, roles, cc_path, temp_c):
    kinds = {p: kind for p, kind, _ in devices}

    def field(device, name):
        key = f"{device_name(device, kinds[device])}[{name}]"
        if key not in values:
            fail(f"operating point lacks {key}")
        return values[key]

    def value(key):
        if key not in values:
            fail(f"operating point lacks {key}")
        return values[key]

    mirror_out = [p for p, r in roles.items() if r == "mirror_out"]
    units = [p for p, r in roles.items() if r.startswith("unit")]
    unit_t0 = [p for p, r in roles.items() if r == "unit_t0"]
    if not mirror_out or not unit_t0:
        fail("no mirror or trim unit found in the netlist")
    ladder_current = value("i(vladder_sense)")
    if ladder_current <= 0:
        fail("no ladder current with sin raised")

    lines = [
        f"temp_c = {temp_c}",
        f"cc = {value(f'@c.{cc_path}.c1[capacitance]')}",
        f"cl = {value('@c.xadc.xch.c1[capacitance]')}",
        f"r_ladder = {(value('v(out)') - value('v(vcm)')) / ladder_current}",
        f"r_degeneration = {field(mirror_out[0], 'vsb') / abs(field(mirror_out[0], 'ids'))}",
        f"i_unit = {sum(abs(field(p, 'ids')) for p in unit_t0)}",
        f"i_dac = {sum(abs(field(p, 'ids')) for p in units)}",
        "# path role " + " ".join(model.DEVICE_FIELDS),
    ]
    for device, role in sorted(roles.items(), key=lambda item: (item[1], item[0])):
        if role != "unit":
            lines.append(" ".join([device, role] + [f"{field(device, f):.6e}" for f in model.DEVICE_FIELDS]))
    path.write_text("\n".join(lines) + "\n")


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model" / "run"))
    run.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        fail("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlists")
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))

    # ngspice cannot print devices whose path holds brackets, so a copy with
    # xm1[0] written xm1_0_ is simulated where the schematic has arrays
    text = pathlib.Path(netlist).read_text()
    if "[" in text:
        text = text.replace("[", "_").replace("]", "_")
        netlist = run / "cells_renamed.spice"
        netlist.write_text(text)

    subcircuits = read_subcircuits(text)
    if "schwa_core" not in subcircuits:
        fail(f"no schwa_core in {netlist}")
    core_ports = subcircuits["schwa_core"][0]
    devices = flatten(subcircuits, "schwa_core", "xcore.", core_ports)
    roles = find_roles(devices)
    caps = [path for path, kind, nets in devices if kind == "cap_cmim" and "out" in nets]
    if len(caps) != 1:
        fail(f"expected one compensation capacitor on out, found {len(caps)}")

    (run / ".spiceinit").write_text("\n".join(
        ["set num_threads=1", "set ng_nomodcheck"]
        + [f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi"
           for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]) + "\n")
    deck = write_deck(run, header, netlist, devices, roles, caps[0])
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / "model.log").write_text(log)
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|doAnalyses", log, flags=re.M):
        fail(f"ngspice failed, see {run / 'model.log'}")

    values = parse_prints(log)
    write_operating_point(run / "op.txt", values, devices, roles, caps[0], temp_c)
    try:
        scalars, op_devices = model.read_operating_point(run / "op.txt")
    except model.OperatingPointError as error:
        fail(str(error))
    figures, clamps = model.evaluate(scalars, op_devices)

    loop = {name: values.get(name) for name in ("a0_db", "pm_deg", "gbw_mhz", "fu_mhz")}
    if any(v is None for v in loop.values()):
        fail("the loop at gain 1 printed no figures")
    for path, role, gm, ceiling in clamps:
        print(f"clamp: {path} ({role}) gm {gm:.4g} held to I/(n Ut) {ceiling:.4g}")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    for name, number in loop.items():
        print(f"loop_{name} = {number:.6g}")
    print(f"gbw_error_pct = {100 * (figures['gbw_mhz'] / loop['gbw_mhz'] - 1):.6g}")
    print(f"a0_error_db = {figures['a0_db'] - loop['a0_db']:.6g}")


if __name__ == "__main__":
    main()
