#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py   Tuning-curve and lock-transient plots from bench runs
# ----------------------------------------------------------------------------
"""Writes doc/plots/tuning_curve.png and doc/plots/lock_transient.png.

Reads the run folders that `signoff sim signoff/colvane.toml delay_line` and
`make loop` (or a whole `signoff run`) leave under build/signoff at the
typical corner. Edges are found by build/bin/colvane-measure.
"""

import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_027C_1v80"
LINE_LOG = ROOT / f"build/signoff/colvane.sim.delay_line/spec/delay_line/{CORNER}/run.log"
# From make loop, the whole transistor acquisition
LOOP_DATA = ROOT / f"build/signoff/colvane.sim.acquisition/spec/acquisition/{CORNER}/loop.txt"
MEASURE = ROOT / "build/bin/colvane-measure"
OUT = ROOT / "doc/plots"


def fail(message):
    sys.exit(f"plots.py: {message}")


# ----------------------------------------------------------------------------
# Tuning curve
# ----------------------------------------------------------------------------
def tuning_curve():
    if not LINE_LOG.is_file():
        fail(f"{LINE_LOG} is missing; run signoff sim signoff/colvane.toml delay_line first")
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", LINE_LOG.read_text()))
    points = sorted({int(key.rsplit("_p", 1)[1]) for key in values if key.startswith("vctrl_mv_p")})
    if not points:
        fail(f"{LINE_LOG} holds no tuning-curve points")
    vctrl = [float(values[f"vctrl_mv_p{point}"]) / 1e3 for point in points]
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for tap in range(1, 11):
        delays = [float(values[f"tap{tap}_delay_ps_p{point}"]) / 1e3 for point in points]
        axes.plot(vctrl, delays, marker=".", label=f"tap {tap}")
    axes.axhline(2.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("delay from line input (ns)")
    axes.set_title(f"Delay line tuning, schematic, {CORNER}, 500 MHz", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "tuning_curve.png")


# ----------------------------------------------------------------------------
# Lock transient
# ----------------------------------------------------------------------------
def edges(vector):
    command = [str(MEASURE), "crossings", str(LOOP_DATA), "--vec", vector, "--threshold", "0.9", "--edge", "rise"]
    text = subprocess.run(command, check=True, capture_output=True, text=True).stdout
    return [float(value) * 1e-12 for value in re.findall(r"(?m)^edge_\d+_ps = (\S+)$", text)]


def lock_transient():
    if not LOOP_DATA.is_file():
        fail(f"{LOOP_DATA} is missing; run make loop first")
    reference, spine = edges("v(ref_in)"), edges("v(spine_fb)")
    count = min(len(reference), len(spine))
    times = [reference[index] * 1e9 for index in range(count)]
    error = [(spine[index] - reference[index] - 2e-9) * 1e12 for index in range(count)]

    lines = LOOP_DATA.read_text().split("\n")
    names = lines[0].split()
    column = names.index("v(xdut.vctrl)")
    samples = [row.split() for row in lines[1::20] if row.strip()]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=110, sharex=True)
    top.plot(times, error, marker=".", markersize=3, linewidth=0.8)
    top.axhline(0, color="grey", linewidth=0.6)
    top.set_ylabel("latency - T (ps)")
    top.set_title(f"Transistor loop at 500 MHz, schematic, {CORNER}", fontsize=9)
    top.grid(alpha=0.3)
    bottom.plot([float(row[0]) * 1e9 for row in samples], [float(row[column]) for row in samples], linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "lock_transient.png")


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    tuning_curve()
    lock_transient()
