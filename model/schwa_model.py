import math
import pathlib
import re

from scipy.constants import Boltzmann, elementary_charge, zero_Celsius

DEVICE_FIELDS = ("ids", "gm", "gds", "gmb", "sid", "sfl")
REQUIRED_SCALARS = ("temp_c", "cc", "cl", "r_ladder", "r_degeneration", "i_unit", "i_dac")
REQUIRED_ROLES = ("pair_inp", "pair_inn", "mirror_in", "mirror_out", "stage2_top", "stage2_bottom",
                  "stage2_load", "tail")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class OperatingPointError(Exception):
    pass


# OPERATING-POINT FILE
# Scalars are "name = value" lines; every other line is one device:
# path role ids gm gds gmb sid sfl, in SI units, as the model bench writes it.

def read_operating_point(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise OperatingPointError(f"no operating-point file {path}")
    scalars, devices = {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        scalar = re.fullmatch(rf"(\w+)\s*=\s*({NUMBER})", line)
        fields = line.split()
        if scalar:
            scalars[scalar.group(1)] = float(scalar.group(2))
        elif len(fields) == 2 + len(DEVICE_FIELDS) and all(re.fullmatch(NUMBER, f) for f in fields[2:]):
            values = dict(zip(DEVICE_FIELDS, map(float, fields[2:])))
            devices.append({"path": fields[0], "role": fields[1], **values})
        else:
            raise OperatingPointError(f"{path}:{number}: not a scalar or a device line: {line!r}")
    missing = [name for name in REQUIRED_SCALARS if name not in scalars]
    missing += [role for role in REQUIRED_ROLES if not any(d["role"] == role for d in devices)]
    if missing:
        raise OperatingPointError(f"{path}: missing {', '.join(missing)}")
    return scalars, devices


# DEVICE EQUATIONS

def thermal_voltage(temp_k):
    return Boltzmann * temp_k / elementary_charge


def gm_ceiling(ids, n, temp_k):
    return abs(ids) / (n * thermal_voltage(temp_k))


def clamp_gm(gm, ids, n, temp_k):
    """gm held to the weak-inversion ceiling I/(n Ut); the flag says the clamp acted."""
    ceiling = gm_ceiling(ids, n, temp_k)
    return (ceiling, True) if gm > ceiling else (gm, False)


def slope_factor(gm, gmb):
    return 1 + gmb / gm


def stacked_gm(top, bottom):
    """Two devices in series on one gate: the short-circuit transconductance of the pair."""
    return bottom["gm"] + bottom["gds"] * (top["gm"] - bottom["gm"]) / (
        bottom["gds"] + top["gm"] + top["gmb"] + top["gds"])


def stacked_gds(top, bottom):
    return top["gds"] * bottom["gds"] / (bottom["gds"] + top["gm"] + top["gmb"] + top["gds"])


def degenerated_gds(device, resistance):
    return device["gds"] / (1 + (device["gm"] + device["gmb"] + device["gds"]) * resistance)


# AMPLIFIER EQUATIONS

def stage_gain(gm, rout):
    return gm * rout


def dc_gain_db(*stages):
    return 20 * math.log10(math.prod(stage_gain(gm, rout) for gm, rout in stages))


def gbw_hz(gm1, cc):
    return gm1 / (2 * math.pi * cc)


def slew_rate(current, capacitance):
    return current / capacitance


def phase_margin_deg(gm1, gm2, cc, cl):
    return 90 - math.degrees(math.atan(gm1 * cl / (gm2 * cc))) - math.degrees(math.atan(gm1 / gm2))


def gain_error_pct(a0, gain, beta=None):
    """Closed-loop error against the nominal gain, from the loop gain a0 beta."""
    beta = 1 / gain if beta is None else beta
    return 100 * ((1 / beta) / (1 + 1 / (a0 * beta)) / gain - 1)


def trim_step(i_unit, gm1):
    """Moving one unit from ld1 to ld2 changes the difference current by twice the unit."""
    return 2 * i_unit / gm1


def posttrim_sigma(step):
    """Residual of a rounding search with ideal steps: uniform over one step."""
    return step / math.sqrt(12)


def input_noise_density(f, gain, temp_k, gm1, pair, mirror, r_degeneration, i_dac, r_ladder):
    """Input-referred noise in V/rtHz. pair and mirror are one device of each side;
    each side counts once, the DAC's units as shot noise into the load, the ladder
    as the thermal noise of the tap's source resistance. The mirror's bypass
    capacitors are open at audio frequencies and are left out."""
    kt4 = 4 * Boltzmann * temp_k
    pair_current = pair["sid"] + pair["sfl"] / f
    loop = mirror["gm"] * r_degeneration
    mirror_current = ((mirror["sid"] + mirror["sfl"] / f) / (1 + loop) ** 2
                      + kt4 / r_degeneration * (loop / (1 + loop)) ** 2)
    dac_current = 2 * elementary_charge * i_dac
    r_tap = r_ladder * (1 / gain) * (1 - 1 / gain)
    return math.sqrt((2 * pair_current + 2 * mirror_current + dac_current) / gm1 ** 2 + kt4 * r_tap)


# THE AMPLIFIER AT ONE OPERATING POINT

def evaluate(scalars, devices, gain=16, f_noise=10e3):
    temp_k = scalars["temp_c"] + zero_Celsius
    clamps = []

    def clamped(device):
        n = slope_factor(device["gm"], device["gmb"])
        gm, acted = clamp_gm(device["gm"], device["ids"], n, temp_k)
        if acted:
            clamps.append((device["path"], device["role"], device["gm"], gm))
        return {**device, "gm": gm}

    # each role's devices in parallel, every gm clamped once
    side = {role: {field: 0.0 for field in DEVICE_FIELDS} for role in REQUIRED_ROLES}
    for device in map(clamped, (d for d in devices if d["role"] in side)):
        for field in DEVICE_FIELDS:
            side[device["role"]][field] += device[field]

    pair = {k: (side["pair_inp"][k] + side["pair_inn"][k]) / 2 for k in DEVICE_FIELDS}
    gm1 = pair["gm"]
    top, bottom = side["stage2_top"], side["stage2_bottom"]
    gm2 = stacked_gm(top, bottom)
    load = side["stage2_load"]
    i_tail = abs(side["tail"]["ids"])
    i_stage2 = abs(load["ids"])

    # degeneration read from the mirror's own source voltage and current
    r_degeneration = scalars["r_degeneration"]
    rout1 = 1 / (side["pair_inp"]["gds"] + degenerated_gds(side["mirror_out"], r_degeneration))
    rout2 = 1 / (load["gds"] + stacked_gds(top, bottom) + 1 / scalars["r_ladder"])
    a0 = stage_gain(gm1, rout1) * stage_gain(gm2, rout2)
    step = trim_step(scalars["i_unit"], gm1)
    noise = input_noise_density(f_noise, gain, temp_k, gm1, pair, side["mirror_in"],
                                r_degeneration, scalars["i_dac"], scalars["r_ladder"])

    figures = {
        "gm1_ua_per_v": gm1 * 1e6,
        "gm2_ua_per_v": gm2 * 1e6,
        "gm_ratio": gm2 / gm1,
        "gm_over_id_pair": side["pair_inp"]["gm"] / abs(side["pair_inp"]["ids"]),
        "a1_db": 20 * math.log10(stage_gain(gm1, rout1)),
        "a2_db": 20 * math.log10(stage_gain(gm2, rout2)),
        "a0_db": dc_gain_db((gm1, rout1), (gm2, rout2)),
        "gbw_mhz": gbw_hz(gm1, scalars["cc"]) / 1e6,
        "pm_deg": phase_margin_deg(gm1, gm2, scalars["cc"], scalars["cl"]),
        "slew_internal_v_per_us": slew_rate(i_tail, scalars["cc"]) / 1e6,
        "slew_output_v_per_us": slew_rate(i_stage2, scalars["cl"] + scalars["cc"]) / 1e6,
        "gain_error_pct": gain_error_pct(a0, gain),
        "lsb_mv": step * 1e3,
        "posttrim_sigma_mv": posttrim_sigma(step) * 1e3,
        "vn_10k_nv": noise * 1e9,
        "clamped": len(clamps),
    }
    return figures, clamps


# TRIM SEARCH

def search(offset, trim, half_step):
    """The sequencer's search on one die: trim[code] is the offset that each code adds
    with the half step off, and a trial bit is kept while out stays above vcm."""
    code = 0
    for bit in reversed(range(6)):
        trial = code | 1 << bit
        if offset + trim[trial] + half_step > 0:
            code = trial
    return code, offset + trim[code]


def pretrim_sigma(pair_area, mirror_area, pair_avt, mirror_avt, mirror_transfer, gm1):
    """Input-referred sigma of the untrimmed offset from the kit's threshold mismatch:
    both pair devices, and both mirror devices through their degenerated transconductance."""
    pair = pair_avt / math.sqrt(pair_area)
    mirror = mirror_avt / math.sqrt(mirror_area) * mirror_transfer / gm1
    return math.sqrt(2 * pair ** 2 + 2 * mirror ** 2)
