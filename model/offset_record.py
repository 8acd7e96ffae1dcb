import argparse
import os
import pathlib
import re
import sys

import matplotlib
import numpy as np
from scipy import stats

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import schwa_model as model  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_MISMATCH = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
DRAWS = 1000
SEED = 20261225
LIMIT_MV = 1.0


def fail(message):
    print(f"offset record: {message}", file=sys.stderr)
    sys.exit(1)


# INPUTS

def kit_parameter(name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", KIT_MISMATCH.read_text(), flags=re.M)
    if not match:
        fail(f"no {name} in {KIT_MISMATCH}")
    return float(match.group(1)) * 1e-6


def device_area(netlist, instance):
    match = re.search(rf"^{re.escape(instance)} .*\bw=(\S+?)u l=(\S+?)u", netlist, flags=re.M)
    if not match:
        fail(f"no {instance} in the schematic netlists")
    return float(match.group(1)) * float(match.group(2)) * 1e-12


def printed(path, name):
    if not path.is_file():
        fail(f"no {path}: run `signoff run signoff/schwa.toml` first")
    match = re.search(rf"^{name} = ({model.NUMBER})", path.read_text(), flags=re.M)
    if not match:
        fail(f"{path} prints no {name}")
    return float(match.group(1))


def seeds(spec, corner):
    folders = sorted(spec.glob(f"calibration/{corner}_sample_*"))
    if len(folders) != 20:
        fail(f"expected 20 calibration seeds at {corner} under {spec}, found {len(folders)}")
    return (np.array([printed(f / "post.log", "pretrim_mv") for f in folders]),
            np.array([printed(f / "post.log", "offset_mv") for f in folders]))


# DRAWS

# The four lower bits steer binary groups of 1 to 8 units. The two upper bits
# steer three segments of 16 units as a thermometer code: code 16 m and up puts
# segments 1 to m on ld1.
WEIGHTS = np.array([1.0, 2.0, 4.0, 8.0, 16.0, 16.0, 16.0])


def steering(codes):
    """Which groups each code puts on ld1, as 0 or 1, lower bits first."""
    binary = (codes[:, None] >> np.arange(4)) & 1
    segments = (codes[:, None] >> 4) >= np.arange(1, 4)
    return np.hstack([binary, segments]).astype(float)


def draw(rng, systematic, sigma_pre, sigma_unit, lsb, half_ratio):
    """One die: its untrimmed offset, its trim transfer with each group's own
    current error, and the search's result. Volts."""
    offset = systematic + rng.normal(0, sigma_pre)
    groups = WEIGHTS * (1 + rng.normal(0, sigma_unit / np.sqrt(WEIGHTS)))
    trim = -lsb * ((steering(np.arange(64)) - 0.5) * groups).sum(axis=1)
    half = lsb * half_ratio * (1 + rng.normal(0, sigma_unit))
    code, residual = model.search(offset, trim, half)
    return offset, code, residual


def record(spec, corner, netlist, rng):
    scalars, devices = model.read_operating_point(spec / "model" / corner / "op.txt")
    figures, _ = model.evaluate(scalars, devices)
    gm1 = figures["gm1_ua_per_v"] * 1e-6
    mirror = next(d for d in devices if d["role"] == "mirror_in")
    unit = next((d for d in devices if d["role"] == "unit_t0"), None)
    if unit is None:
        fail(f"{corner}: the operating point has no trim unit")
    transfer = mirror["gm"] / (1 + (mirror["gm"] + mirror["gmb"] + mirror["gds"]) * scalars["r_degeneration"])

    sigma_pre = model.pretrim_sigma(
        2 * device_area(netlist, "XM1[0]"), device_area(netlist, "XM3"),
        kit_parameter("sg13g2_lv_pmos_delvto_mm"), kit_parameter("sg13g2_lv_nmos_delvto_mm"), transfer, gm1)
    sigma_unit = unit["gm"] / unit["ids"] * kit_parameter("sg13g2_lv_nmos_delvto_mm") / \
        np.sqrt(device_area(netlist, "XMU0"))
    trim_log = spec / "trim" / corner / "run.log"
    lsb = printed(trim_log, "lsb_mv") * 1e-3
    half_ratio = printed(trim_log, "half_step_ratio")

    # the nominal die's own offset, from the calibration testbench at the corner
    systematic = printed(spec / "calibration" / corner / "post.log", "pretrim_mv") * 1e-3
    draws = np.array([draw(rng, systematic, sigma_pre, sigma_unit, lsb, half_ratio) for _ in range(DRAWS)])
    pretrim_seeds, offset_seeds = seeds(spec, corner)
    return {
        "corner": corner, "systematic_mv": systematic * 1e3, "sigma_pre_mv": sigma_pre * 1e3, "sigma_unit_pct": sigma_unit * 100,
        "lsb_mv": lsb * 1e3, "half_ratio": half_ratio,
        "pretrim_mv": draws[:, 0] * 1e3, "codes": draws[:, 1], "offset_mv": draws[:, 2] * 1e3,
        "pretrim_seeds": pretrim_seeds, "offset_seeds": offset_seeds,
    }


# REPORT

def summary_rows(result):
    model_post, seed_post = result["offset_mv"], result["offset_seeds"]
    outside = int(np.sum(np.abs(model_post) > LIMIT_MV))
    edge = int(np.sum((result["codes"] == 0) | (result["codes"] == 63)))
    test = stats.ks_2samp(model_post, seed_post)
    return [
        ("Pre-trim sigma, kit mismatch and device areas", f"{result['sigma_pre_mv']:.3f} mV",
         f"{np.std(result['pretrim_seeds'], ddof=1):.3f} mV"),
        ("Pre-trim mean (model: the nominal die's)", f"{np.mean(result['pretrim_mv']):.3f} mV",
         f"{np.mean(result['pretrim_seeds']):.3f} mV"),
        ("Pre-trim sigma of the draws", f"{np.std(result['pretrim_mv'], ddof=1):.3f} mV", ""),
        ("Trim step (trim testbench) and half step", f"{result['lsb_mv']:.3f} mV, {result['half_ratio']:.3f} step", ""),
        ("Unit current sigma", f"{result['sigma_unit_pct']:.2f} %", ""),
        ("Post-trim mean", f"{np.mean(model_post):.3f} mV", f"{np.mean(seed_post):.3f} mV"),
        ("Post-trim sigma", f"{np.std(model_post, ddof=1):.3f} mV", f"{np.std(seed_post, ddof=1):.3f} mV"),
        ("Post-trim largest magnitude", f"{np.max(np.abs(model_post)):.3f} mV", f"{np.max(np.abs(seed_post)):.3f} mV"),
        ("Draws outside 1 mV", f"{outside} of {DRAWS}", f"{int(np.sum(np.abs(seed_post) > LIMIT_MV))} of 20"),
        ("Draws at code 0 or 63", f"{edge} of {DRAWS}", ""),
        ("Two-sample KS test, post-trim, p", f"{test.pvalue:.2f}", ""),
    ]


def plot(results, path):
    figure, axes = plt.subplots(len(results), 2, figsize=(8, 2.6 * len(results)), squeeze=False)
    for row, result in zip(axes, results):
        for axis, key, title in ((row[0], "pretrim", "before trim"), (row[1], "offset", "after trim")):
            values = result[f"{key}_mv"]
            seed_values = result[f"{key}_seeds"]
            span = max(np.max(np.abs(values)), np.max(np.abs(seed_values)))
            edges = np.linspace(-span, span, 41)
            axis.set_ylabel("draws", fontsize=8)
            counts, _, _ = axis.hist(values, bins=edges, color="0.7", label=f"model, {DRAWS} draws")
            axis.plot(seed_values, np.full_like(seed_values, -0.04 * counts.max()), "|", color="C3",
                      markersize=12, markeredgewidth=1.5, label="transistors, 20 seeds")
            axis.set_title(f"{result['corner']}, {title}", fontsize=9)
            axis.set_xlabel("input offset (mV)", fontsize=8)
            axis.tick_params(labelsize=7)
        row[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", default="build/signoff/schwa/spec", help="spec folder of a whole signoff run")
    parser.add_argument("--out", default="build/model/record", help="folder for the table and the histogram")
    parser.add_argument("--corners", nargs="+", default=["tt", "slow_cold"])
    parser.add_argument("--run", default="the last whole signoff run in this tree", help="words naming that run")
    arguments = parser.parse_args()
    spec, out = pathlib.Path(arguments.spec), pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    netlist = "".join((ROOT / "build" / "netlist" / f"{cell}.spice").read_text()
                      for cell in ("schwa_opamp", "schwa_trimdac"))

    rng = np.random.default_rng(SEED)
    results = [record(spec, corner, netlist, rng) for corner in arguments.corners]
    lines = [f"# Offset before and after trim, model against transistors", "",
             f"Written by model/offset_record.py (`make offset-record`) from {arguments.run}: "
             f"{DRAWS} model draws a corner, seed {SEED}, against the 20 mismatch seeds of the calibration testbench.", ""]
    for result in results:
        lines += [f"### {result['corner']}", "", "| Figure | Model | Transistors, 20 seeds |", "|---|---|---|"]
        lines += [f"| {name} | {mine} | {theirs} |" for name, mine, theirs in summary_rows(result)]
        lines.append("")
    (out / "offset_record.md").write_text("\n".join(lines))
    plot(results, out / "offset_histogram.png")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
