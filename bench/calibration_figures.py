#!/usr/bin/env python3
"""Figures of the calibration bench, read from the waveforms that its deck writes."""

import os
import sys

import numpy as np

# gain code on gain[2:0] to closed-loop gain; codes 5 to 7 select 16
GAINS = (1, 2, 4, 8, 16, 16, 16, 16)

SIGNAL_V = 0.020                     # sin above vcm in the gain windows
READY_FRACTION = 1e-3                # t_ready band, of the gain-16 signal
WINDOW_PER_GAIN_V = 1.5e-3           # out tolerance, per unit of gain
AVERAGE_S = 20e-6                    # settled part of a window
PRETRIM_AVERAGE_S = 2e-6             # end of the first follower phase
SHORTEST_WINDOW_S = 40e-6            # shorter runs are input ramps
BALANCED_CODE = 32                   # DAC imbalance is zero here while follow is high

COLUMNS = ("time", "v(out)", "v(vcm)", "v(sin)", "v(vdd)", "v(en)", "v(done)",
           "v(gain2)", "v(gain1)", "v(gain0)", "i(vdd)", "v(xdut.cal)",
           "v(xdut.t5)", "v(xdut.t4)", "v(xdut.t3)", "v(xdut.t2)", "v(xdut.t1)", "v(xdut.t0)")


class BenchError(Exception):
    pass


def load(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise BenchError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        names = [name.lower() for name in header]
        missing = [name for name in COLUMNS if name not in names]
        if missing:
            raise BenchError(f"{path}: columns missing: {' '.join(missing)}")
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path}: unreadable row: {error}") from None
    if table.shape[0] < 10 or table.shape[1] != len(names):
        raise BenchError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: a value is not finite")
    waves = {name: table[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(waves["time"]) < 0):
        raise BenchError(f"{path}: time runs backwards")
    return waves


def analysis_seconds(path):
    """Analysis time that ngspice's `rusage time` wrote beside the waveforms."""
    if not os.path.isfile(path):
        raise BenchError(f"no analysis time file {path}")
    with open(path) as handle:
        for line in handle:
            label, _, value = line.partition("=")
            if label.strip() == "Total analysis time (seconds)":
                try:
                    return float(value)
                except ValueError:
                    break
    raise BenchError(f"{path}: no analysis time")


def rising_edges(time, wave, threshold):
    high = wave > threshold
    index = np.nonzero(~high[:-1] & high[1:])[0]
    return time[index + 1]


def level_at(time, wave, instant):
    return float(np.interp(instant, time, wave))


def mean_over(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        return float(np.interp(0.5 * (start + stop), time, wave))
    return float(np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def trim_code(waves, instant, threshold):
    code = 0
    for bit in range(5, -1, -1):
        if level_at(waves["time"], waves[f"v(xdut.t{bit})"], instant) > threshold:
            code += 1 << bit
    return code


def windows(waves, start, threshold):
    """Runs of constant gain code and sin level after start, as (gain, sin_mv, t0, t1)."""
    time = waves["time"]
    after = time >= start
    code = ((waves["v(gain2)"] > threshold).astype(int) * 4
            + (waves["v(gain1)"] > threshold).astype(int) * 2
            + (waves["v(gain0)"] > threshold).astype(int))
    sin_mv = np.rint((waves["v(sin)"] - waves["v(vcm)"]) * 1e3).astype(int)
    key = code * 100000 + sin_mv
    index = np.nonzero(after)[0]
    runs = []
    first = index[0]
    for position in range(index[0] + 1, index[-1] + 2):
        if position > index[-1] or key[position] != key[first]:
            t0, t1 = time[first], time[position - 1]
            if t1 - t0 >= SHORTEST_WINDOW_S:
                runs.append((GAINS[code[first]], int(sin_mv[first]), t0, t1))
            first = position
    return runs


def figures(waves):
    """(name, value) pairs and notes, in the order they are printed."""
    time = waves["time"]
    out, vcm = waves["v(out)"], waves["v(vcm)"]
    vdd = float(np.median(waves["v(vdd)"]))
    threshold = 0.5 * vdd
    results, notes = [], []

    enables = rising_edges(time, waves["v(en)"], threshold)
    if enables.size == 0:
        raise BenchError("en never rose")
    t_en = enables[0]

    # first follower phase ends where cal first rises
    cal_edges = rising_edges(time, waves["v(xdut.cal)"], threshold)
    cal_edges = cal_edges[cal_edges > t_en]
    if cal_edges.size:
        t_cal = cal_edges[0]
        trial = trim_code(waves, t_cal - PRETRIM_AVERAGE_S, threshold)
        if trial == BALANCED_CODE:
            pretrim = mean_over(time, out - vcm, t_cal - PRETRIM_AVERAGE_S, t_cal)
            results.append(("pretrim_mv", pretrim * 1e3))
        else:
            notes.append(f"trial code {trial} in the first follower phase, not {BALANCED_CODE}: no pretrim_mv")
    else:
        notes.append("cal never rose: no pretrim_mv")

    dones = rising_edges(time, waves["v(done)"], threshold)
    dones = dones[dones > t_en]
    if dones.size == 0:
        notes.append("done never rose: no figures after calibration")
        return results, notes
    t_done = dones[0]
    results.append(("t_done_ms", (t_done - t_en) * 1e3))
    results.append(("final_code", trim_code(waves, time[-1], threshold)))

    runs = windows(waves, t_done, threshold)
    if not runs:
        notes.append("no window after done")
        return results, notes

    # READY TIME, FIRST WINDOW
    gain, sin_mv, t0, t1 = runs[0]
    if gain != 16 or sin_mv != round(SIGNAL_V * 1e3):
        notes.append(f"first window after done is gain {gain} at {sin_mv} mV, not gain 16 at 20 mV")
    else:
        final = mean_over(time, out, t1 - AVERAGE_S, t1)
        expected = mean_over(time, vcm, t1 - AVERAGE_S, t1) + 16 * SIGNAL_V
        band = READY_FRACTION * 16 * SIGNAL_V
        if abs(final - expected) > 16 * WINDOW_PER_GAIN_V:
            notes.append(f"gain 16 output {final:.5f} V is {1e3 * (final - expected):.2f} mV from "
                         f"{expected:.5f} V: no t_ready_ms")
        else:
            span = (time >= t_en) & (time <= t1)
            outside = np.nonzero(span & (np.abs(out - final) > band))[0]
            if outside.size == 0:
                t_ready = t_en
            else:
                last = outside[-1]
                t_ready = time[min(last + 1, time.size - 1)]
            results.append(("t_ready_ms", (t_ready - t_en) * 1e3))

    # OFFSET, GAIN 16 WITH SIN ON VCM
    offset = None
    for gain, sin_mv, t0, t1 in runs:
        if gain == 16 and sin_mv == 0:
            offset = mean_over(time, out - vcm, t1 - AVERAGE_S, t1) / 16
            results.append(("offset_mv", offset * 1e3))
            break
    else:
        notes.append("no gain-16 window with sin on vcm: no offset_mv")

    # GAIN ERROR AT 16, OFFSET TAKEN OUT
    signal_runs = [run for run in runs if run[0] == 16 and run[1] == round(SIGNAL_V * 1e3)]
    if offset is None or not signal_runs:
        notes.append("no gain-16 windows at both sin levels: no gain_error_pct")
    else:
        t0, t1 = signal_runs[0][2:]
        signal = mean_over(time, out - vcm, t1 - AVERAGE_S, t1) - 16 * offset
        results.append(("gain_error_pct", (signal / (16 * SIGNAL_V) - 1) * 100))

    # POWER, EVERY GAIN WITH SIN ABOVE VCM
    current = -waves["i(vdd)"]
    delivered = set()
    for gain, sin_mv, t0, t1 in runs:
        if sin_mv != round(SIGNAL_V * 1e3):
            continue
        level = mean_over(time, out - vcm, t1 - AVERAGE_S, t1)
        error = level - gain * SIGNAL_V
        results.append((f"out_error_g{gain}_mv", error * 1e3))
        if abs(error) > gain * WINDOW_PER_GAIN_V:
            notes.append(f"gain {gain}: out is {1e3 * error:.2f} mV from vcm + {gain} x 20 mV: no power_uw")
            continue
        delivered.add(gain)
        results.append(("power_uw", vdd * mean_over(time, current, t1 - AVERAGE_S, t1) * 1e6))

    # a gain with no window, or outside its window, counts as not delivered
    results.append(("gains_not_delivered", len(set(GAINS) - delivered)))
    return results, notes


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        results, notes = figures(load(os.path.join(folder, "calibration.dat")))
        results.append(("analysis_s", analysis_seconds(os.path.join(folder, "rusage.txt"))))
    except BenchError as error:
        print(f"calibration figures failed: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
