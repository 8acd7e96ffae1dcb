import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
INJECTED_GATE = "inp_gate"


def subcircuit(path, name):
    """Element lines of one .subckt, continuations joined, comments dropped."""
    lines, inside = [], False
    for raw in pathlib.Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and lines:
                lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
            lines.append(line)
        elif inside and words[0].lower() == ".ends":
            return [" ".join(entry.split()) for entry in lines]
        elif inside:
            lines.append(line)
    raise ValueError(f"{path}: no complete subcircuit {name}")


def differences(product, injected):
    """What the injected top level changes, besides the one source at the pair's gate."""
    product_lines = product[1:]
    sources = [line for line in injected[1:] if line.split()[0].lower().startswith("v")]
    if len(sources) != 1 or sources[0].split()[1:3] != [INJECTED_GATE, "inp"]:
        return [f"expected one source from {INJECTED_GATE} to inp, found {sources}"]
    rest = [line for line in injected[1:] if line not in sources]
    restored = [line.replace(f" {INJECTED_GATE} ", " inp ") for line in rest]
    found = []
    if product[0].split()[2:] != injected[0].split()[2:]:
        found.append("ports differ")
    found += [f"only in schwa_pga: {line}" for line in product_lines if line not in restored]
    found += [f"only in the testbench: {line}" for line in restored if line not in product_lines]
    gate_users = [line for line in rest if f" {INJECTED_GATE} " in f" {line} "]
    if len(gate_users) != 1 or not gate_users[0].startswith("Xcore "):
        found.append(f"{INJECTED_GATE} must reach the core alone, found {gate_users}")
    return found


def test_calibration_range_top_level_is_schwa_pga():
    product = subcircuit(ROOT / "circuit" / "schwa_pga.spice", "schwa_pga")
    injected = subcircuit(ROOT / "bench" / "calibration_range.sp", "schwa_pga_injected")
    assert differences(product, injected) == []


def test_a_moved_net_is_found(tmp_path):
    deck = (ROOT / "bench" / "calibration_range.sp").read_text()
    changed = tmp_path / "swapped.sp"
    changed.write_text(deck.replace("Xcomp vdd vss out vcm strobe dec", "Xcomp vdd vss vcm out strobe dec"))
    product = subcircuit(ROOT / "circuit" / "schwa_pga.spice", "schwa_pga")
    found = differences(product, subcircuit(changed, "schwa_pga_injected"))
    assert any("Xcomp" in entry for entry in found)


def test_a_source_on_the_wrong_net_is_found(tmp_path):
    deck = (ROOT / "bench" / "calibration_range.sp").read_text()
    changed = tmp_path / "ladder_side.sp"
    changed.write_text(deck.replace("out inn inp sin vcm tap4", f"out inn {INJECTED_GATE} sin vcm tap4"))
    product = subcircuit(ROOT / "circuit" / "schwa_pga.spice", "schwa_pga")
    assert differences(product, subcircuit(changed, "schwa_pga_injected")) != []


def test_missing_or_cut_subcircuit_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        subcircuit(tmp_path / "absent.sp", "schwa_pga_injected")
    cut = tmp_path / "cut.sp"
    cut.write_text("title\n.subckt schwa_pga_injected vdd vss\nXcore a b c schwa_core\n")
    with pytest.raises(ValueError):
        subcircuit(cut, "schwa_pga_injected")
