#!/usr/bin/env python3
"""Types out the datasheet's characteristics and model tables from a whole signoff run:
usage characteristics.py SPEC_FOLDER"""

import csv
import pathlib
import re
import sys

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot", "fast_hot_slow_passives")

# row, words, the at value to keep (None for all)
ROWS = [
    ("power", "Supply power at tt alone, min and max over the five gains", None),
    ("ready_time", "Calibration done and out within 0.1% at gain 16, from en", None),
    ("dc_gain", "Open-loop DC gain, ladder loading", "gain=1"),
    ("gbw", "Gain-bandwidth product, abs(T) f at 100 kHz", "gain=1"),
    ("phase_margin", "Phase margin, gain 1", "gain=1"),
    ("stability", "Phase margin, gain 2", "gain=2"),
    ("stability", "Phase margin, gain 16", "gain=16"),
    ("gain_error", "Gain error, gain 16", None),
    ("offset", "Input offset after calibration, nominal die", None),
    ("noise", "Input noise at 10 kHz, gain 16 (.noise estimate)", None),
    ("ladder_resistance", "Feedback ladder resistance", None),
    ("trim_step", "Trim step, referred to the input", None),
    ("trim_span", "Trim span each side of mid code", None),
    ("calibration_range", "Offset after calibration, 10 mV injected", None),
    ("startup", "Offset after calibration from a supply ramp", None),
    ("overload_recovery", "Overload recovery to 0.1%, gain 16", None),
    ("acquisition", "Acquisition to 0.5 LSB of 12 bits, gain 1", "gain=1"),
    ("acquisition", "Acquisition to 0.5 LSB of 12 bits, gain 16", "gain=16"),
    ("phase_margin_range", "Phase margin, gain 1, sin at 0.15 V, 0.4 V and 0.6 V", None),
    ("phase_margin_range_gain2", "Phase margin, gain 2, out at 0.15 V and 0.8 V", None),
    ("gain_margin", "Gain margin, gains 1, 2 and 16, ADC switch closed and open", None),
    ("phase_margin_adc_open", "Phase margin, gains 1, 2 and 16, ADC switch open", None),
    ("bias_cascode_margin", "Bias cascode margin above saturation", None),
    ("phase_margin_source", "Phase margin, gains 1 and 2, 100 kOhm on sin", None),
    ("phase_margin_source_1meg", "Phase margin, gain 1, 1 MOhm on sin", None),
    ("gbw_ibias", "Gain-bandwidth product, ibias 0.9 uA and 1.1 uA", None),
    ("phase_margin_ibias", "Phase margin, gains 1, 2 and 16, ibias 0.9 uA and 1.1 uA", None),
    ("gain_margin_ibias", "Gain margin, gains 1, 2 and 16, both switch states, ibias 0.9 uA and 1.1 uA", None),
    ("ibias_headroom", "vdd less the ibias pin's voltage, ibias 0.9 uA to 1.1 uA", None),
    ("bias_cascode_margin_ibias", "Bias cascode margin, ibias 0.9 uA and 1.1 uA", None),
    ("trim_step_ibias", "Trim step, ibias 0.9 uA and 1.1 uA", None),
    ("trim_span_ibias", "Trim span, ibias 0.9 uA and 1.1 uA", None),
    ("drift_after_trim", "Offset drift at the 27 C code, -40 C and 85 C", None),
]

# rows over mismatch seeds: row, words, corners
MISMATCH_ROWS = [
    ("offset_mismatch", "Input offset after calibration", ("tt", "slow_cold")),
    ("gain_error_mismatch", "Gain error at gain 16, offset taken out", ("tt", "slow_cold")),
    ("tap_ratio_mismatch", "Larger of the gain-16 and gain-2 tap ratio errors", ("tt", "slow_cold")),
    ("trim_step_mismatch", "Trim step", ("tt", "slow_cold")),
    ("trim_span_mismatch", "Trim span each side of mid code", ("tt", "slow_cold")),
    ("drift_after_trim_mismatch", "Offset drift at the 27 C code, -40 C and 85 C", ("tt",)),
    ("trim_step_error", "Largest trim step error, abs(step/lsb - 1)", ("tt", "slow_cold")),
]



def read_values(spec):
    path = spec / "values.csv"
    if not path.is_file():
        sys.exit(f"characteristics: no {path}")
    values = {}
    for row in csv.DictReader(path.open()):
        values.setdefault(row["row"], []).append(row)
    return values


def corner_of(where):
    return max((c for c in CORNERS if where == c or where.startswith(c + " ")), key=len, default=None)


def characteristics(values):
    lines = ["| Characteristic | Min | Typ (tt) | Max | Unit |", "|---|---|---|---|---|"]
    for row, words, at in ROWS:
        entries = [e for e in values.get(row, []) if "sample" not in e["where"]
                   and (at is None or e["where"].endswith(at)) and corner_of(e["where"])]
        if not entries:
            lines.append(f"| {words} | not run | | | |")
            continue
        numbers = [float(e["value"]) for e in entries]
        typical = sorted(float(e["value"]) for e in entries if corner_of(e["where"]) == "tt")
        typical = " to ".join(dict.fromkeys(f"{t:.4g}" for t in (typical[0], typical[-1])))
        lines.append(f"| {words} | {min(numbers):.4g} | {typical} | {max(numbers):.4g} | {entries[0]['unit']} |")
    return lines


def mismatch(values):
    lines = ["| Characteristic | Corner | Min | Max | Seeds | Unit |", "|---|---|---|---|---|---|"]
    for row, words, corners in MISMATCH_ROWS:
        for corner in corners:
            entries = [e for e in values.get(row, []) if "sample" in e["where"] and corner_of(e["where"]) == corner]
            if not entries:
                lines.append(f"| {words} | {corner} | not run | | | |")
                continue
            numbers = [float(e["value"]) for e in entries]
            lines.append(f"| {words} | {corner} | {min(numbers):.4g} | {max(numbers):.4g} | {len(numbers)} "
                         f"| {entries[0]['unit']} |")
    return lines


def model_table(spec):
    rows = {}
    for corner in CORNERS:
        log = spec / "model" / corner / "command.log"
        text = log.read_text() if log.is_file() else ""
        rows[corner] = {m.group(1): float(m.group(2))
                        for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", text, flags=re.M)}
    lines = ["| Corner | GBW model / transistors (MHz) | Error (%) | gm2/gm1 | A0 model / transistors (dB) "
             "| PM model / transistors (deg) | Gain error, gain 16 (%) | Noise (nV/rtHz) | Trim step (mV) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, figures in rows.items():
        if not figures:
            lines.append(f"| {corner} | not run | | | | | | | |")
            continue
        lines.append(
            f"| {corner} | {figures['gbw_mhz']:.3f} / {figures['loop_gbw_mhz']:.3f} | {figures['gbw_error_pct']:.1f} "
            f"| {figures['gm_ratio']:.2f} | {figures['a0_db']:.1f} / {figures['loop_a0_db']:.1f} "
            f"| {figures['pm_deg']:.1f} / {figures['loop_pm_deg']:.1f} | {figures['gain_error_pct']:.3f} "
            f"| {figures['vn_10k_nv']:.1f} | {figures['lsb_mv']:.3f} |")
    return lines


if __name__ == "__main__":
    folder = pathlib.Path(sys.argv[1])
    values = read_values(folder)
    print("\n".join(characteristics(values)))
    print()
    print("\n".join(mismatch(values)))
    print()
    print("\n".join(model_table(folder)))
