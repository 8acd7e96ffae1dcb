#!/usr/bin/env python3
"""Plots loop gain and phase at every gain, and the input noise spectrum at every corner,
from a signoff run: usage plot_loop_noise.py SPEC_FOLDER LOOP.png NOISE.png"""

import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

GAINS = (1, 2, 4, 8, 16)
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot", "fast_hot_slow_passives")


def load(path):
    if not path.is_file():
        sys.exit(f"plot_loop_noise: no {path}")
    return np.loadtxt(path)


def plot_loop(spec, corner, target):
    fig, (magnitude, phase) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for gain in GAINS:
        data = load(spec / "loop" / f"{corner}_gain_{gain}" / "loop.dat")
        frequency, loop_db, loop_phase = data[:, 0], data[:, 1], data[:, 3]
        magnitude.semilogx(frequency, loop_db, lw=0.9, label=f"gain {gain}")
        phase.semilogx(frequency, loop_phase, lw=0.9)
    magnitude.axhline(0, color="0.5", lw=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-40, 100)
    magnitude.legend(fontsize=8)
    phase.axhline(-180 + 55, color="0.5", lw=0.6, ls="--")
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    fig.suptitle(f"Loop gain at {corner}, broken at the pair's inverting gate, extracted core and ladder", fontsize=9)
    fig.tight_layout()
    fig.savefig(target, dpi=80)


def plot_noise(spec, target):
    fig, axis = plt.subplots(figsize=(7, 3.8))
    for corner in CORNERS:
        data = load(spec / "noise" / corner / "noise_spectrum.dat")
        axis.loglog(data[:, 0], data[:, 1] * 1e9, lw=0.9, label=corner)
    axis.axvline(10e3, color="0.5", lw=0.6, ls="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.legend(fontsize=8)
    axis.set_title("Input noise at gain 16 from .noise, referred to the source behind 10 kOhm", fontsize=9)
    fig.tight_layout()
    fig.savefig(target, dpi=80)


if __name__ == "__main__":
    folder = pathlib.Path(sys.argv[1])
    plot_loop(folder, "tt", sys.argv[2])
    plot_noise(folder, sys.argv[3])
