#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py   Tuning, lock-map and lock-transient plots of the datasheet
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT              = Path(__file__).resolve().parent.parent
MEASURE           = ROOT / "build/bin/colvane-measure"
MODEL             = ROOT / "build/bin/colvane-model"
MAX_BYTES         = 150_000
PERIOD_NS         = 2.0
LOCK_LIMIT_CYCLES = 500
STATES            = ["SETUP", "DETECT", "VERIFY", "RELEASE", "LOCKED"]
CORNER_COLOURS    = {"tt_027C_1v80": "#1f77b4", "ss_125C_1v71": "#d62728", "ff_n40C_1v89": "#2ca02c"}

USAGE = """usage: plots.py tuning PNG LINE_RUN...        delay_line runs (signoff sim --out)
       plots.py map PNG PARAMS...             parameter files or characterise runs
       plots.py transient PNG RUN_FOLDER...   acquisition or settling run folders
A run folder made by make plots holds commit.txt, the commit it ran on."""


def shown(path):
    path = path.resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def fail(message):
    sys.exit(f"plots.py: error: {message}")


def only(paths, what):
    found = sorted(paths)
    if len(found) != 1:
        fail(f"expected one {what}, found {len(found)}")
    return found[0]


def run_commit(folder):
    stamp = folder / "commit.txt"
    if not stamp.is_file():
        fail(f"{stamp} is missing; make plots writes it beside each run it makes")
    commit = stamp.read_text().strip()
    if not commit:
        fail(f"{stamp} is empty")
    return commit


def save(figure, png, description):
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, metadata={"Software": "scripts/plots.py (make plots)", "Description": description})
    plt.close(figure)
    size = png.stat().st_size
    if size > MAX_BYTES:
        fail(f"{png} is {size} bytes, over {MAX_BYTES}")
    print(f"{shown(png)}: {size} bytes, {description}")


def figures(text):
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))


# ----------------------------------------------------------------------------
# Tuning curves
# ----------------------------------------------------------------------------
def line_run(folder):
    log = only(folder.glob("spec/delay_line/*/run.log"), f"delay_line run.log in {folder}")
    corner = log.parent.name
    cells = (log.parent / "cells.spice").read_text() if (log.parent / "cells.spice").is_file() else ""
    if "* delay_line, extracted by Magic" not in cells:
        fail(f"{log.parent}/cells.spice does not hold the extracted delay line")
    values = figures(log.read_text())
    points = sorted(int(key.rsplit("_p", 1)[1]) for key in values if key.startswith("vctrl_mv_p"))
    if len(points) < 3:
        fail(f"{log} holds {len(points)} tuning points, fewer than three")
    vctrl = [float(values[f"vctrl_mv_p{point}"]) / 1e3 for point in points]
    taps = []
    for tap in range(1, 11):
        try:
            taps.append([float(values[f"tap{tap}_delay_ps_p{point}"]) / 1e3 for point in points])
        except KeyError as missing:
            fail(f"{log} lacks {missing}")
    for name in ("t_min_ps", "vtop_mv"):
        if name not in values:
            fail(f"{log} lacks {name}")
    return {"corner": corner, "commit": run_commit(folder), "vctrl": vctrl, "taps": taps,
            "t_min_ps": float(values["t_min_ps"]), "vtop_mv": float(values["vtop_mv"])}


def tuning(png, folders):
    runs = [line_run(Path(folder)) for folder in folders]
    figure, axes = plt.subplots(1, len(runs), figsize=(9.6, 3.8), dpi=100, sharex=True, sharey=True,
                               squeeze=False)
    for axis, run in zip(axes[0], runs):
        for tap, delays in enumerate(run["taps"], start=1):
            axis.plot(run["vctrl"], delays, marker=".", markersize=3, linewidth=0.8, label=f"tap {tap}")
        axis.axhline(PERIOD_NS, color="grey", linestyle="--", linewidth=0.8)
        axis.set_title(f"{run['corner']}\nvtop {run['vtop_mv']:.0f} mV, cell {run['t_min_ps']:.0f} ps at vtop",
                       fontsize=8)
        axis.set_xlabel("vctrl (V)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("delay from line input (ns)")
    axes[0][-1].legend(fontsize=6, ncol=2, loc="upper right")
    commits = sorted({run["commit"] for run in runs})
    figure.suptitle(f"Delay line tuning at 500 MHz, extracted line, bench delay_line at commit {', '.join(commits)}",
                    fontsize=9)
    figure.tight_layout()
    save(figure, png, f"bench delay_line on the extracted line at {', '.join(run['corner'] for run in runs)}, "
                      f"commit {', '.join(commits)}")


# ----------------------------------------------------------------------------
# Model lock map
# ----------------------------------------------------------------------------
# A committed parameter file names its commit in its header; a characterise
# run folder holds params.txt and commit.txt.
def parameter_set(argument):
    path = Path(argument)
    if path.is_dir():
        params = only(path.glob("spec/characterise/*/params.txt"), f"characterise params.txt in {path}")
        source = f"characterise, {run_commit(path)}"
    elif path.is_file():
        params = path
        header = re.search(r"commit ([0-9a-f]{7,40})", path.read_text())
        if not header:
            fail(f"{path} names no commit in its header")
        source = f"{shown(path)}, {header.group(1)}"
    else:
        fail(f"{path} is missing")
    corner = re.search(r"(?m)^# Colvane loop model parameters at (\S+) ", params.read_text())
    if not corner:
        fail(f"{params} names no corner")
    return corner.group(1), source, params


def lock_map(params):
    result = subprocess.run([str(MODEL), "map", str(params)], capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"colvane-model map {params} failed: {result.stderr.strip()}")
    row = re.compile(r"^freq_mhz (\S+) tap (\d+) code (\d+) lock_cycles (\d+) ok ([01])$")
    rows = []
    for line in result.stdout.splitlines():
        match = row.match(line)
        if not match:
            fail(f"colvane-model map {params} printed an unknown line: {line}")
        rows.append((float(match[1]), int(match[2]), int(match[4]), match[5] == "1"))
    if not rows:
        fail(f"colvane-model map {params} printed no cold start")
    return rows


def model_map(png, arguments):
    figure, (taps, cycles) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    described = []
    for offset, argument in enumerate(arguments):
        corner, source, params = parameter_set(argument)
        rows = lock_map(params)
        colour = CORNER_COLOURS.get(corner)
        mhz = [row[0] for row in rows]
        # corners drawn a little apart so that equal taps stay visible
        shift = 0.08 * (offset - (len(arguments) - 1) / 2)
        taps.step(mhz, [row[1] + shift for row in rows], where="mid", color=colour, linewidth=1.2,
                  label=f"{corner} ({source})")
        cycles.plot(mhz, [row[2] for row in rows], color=colour, linewidth=1.0)
        failed = [row for row in rows if not row[3]]
        if failed:
            cycles.plot([row[0] for row in failed], [row[2] for row in failed], "x", color=colour)
        described.append(f"{corner} from {source}")
    taps.set_ylabel("tap chosen")
    taps.set_yticks(range(3, 11))
    taps.set_ylim(2.5, 10.5)
    taps.legend(fontsize=7, loc="lower left")
    taps.grid(alpha=0.3)
    cycles.axhline(LOCK_LIMIT_CYCLES, color="grey", linestyle="--", linewidth=0.8)
    cycles.set_ylabel("lock (cycles from reset)")
    cycles.set_xlabel("reference (MHz)")
    cycles.set_ylim(0, LOCK_LIMIT_CYCLES * 1.1)
    cycles.grid(alpha=0.3)
    taps.set_title("Model lock map, a cold start from reset every 1 MHz (colvane-model map)", fontsize=9)
    figure.tight_layout()
    save(figure, png, "colvane-model map, " + "; ".join(described))


# ----------------------------------------------------------------------------
# Lock transient
# ----------------------------------------------------------------------------
# The acquisition bench writes loop.txt and loop.log, the loop bench's
# settling run settling.txt and settling.log, each with the logic's trace.
def transient_run(folder):
    for name, bench in (("loop", "acquisition (the whole macro on transistors)"),
                        ("settling", "loop, settling run (line, converters and div8 behavioural)")):
        data, log = folder / f"{name}.txt", folder / f"{name}.log"
        if data.is_file() and log.is_file():
            return data, log, bench
    return None


def read_wrdata(path):
    with path.open() as source:
        names = source.readline().split()
        columns = [[] for _ in names]
        for line in source:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                fail(f"{path}: a row of {len(fields)} fields under {len(names)} names")
            for column, field in zip(columns, fields):
                column.append(float(field))
    return dict(zip(names, columns))


def edges(data, vector, threshold, direction="rise"):
    command = [str(MEASURE), "crossings", str(data), "--vec", vector, "--threshold", f"{threshold:.4f}",
               "--edge", direction]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        if f"no {direction} crossings of" in result.stderr + result.stdout:
            return []
        fail(f"colvane-measure crossings {vector} failed: {result.stderr.strip()}")
    return [float(value) * 1e-12 for value in re.findall(r"(?m)^edge_\d+_ps = (\S+)$", result.stdout)]


def logic_trace(log):
    line = re.compile(r"^cosim: ([0-9.]+) ns: state (\w+) tap (\d+) code (\d+) locked ([01x]) no_fit ([01x]) "
                      r"soft ([01x])$")
    trace = [(float(match[1]), match[2]) for match in map(line.match, log.read_text().splitlines()) if match]
    if not trace:
        fail(f"{log} holds no state trace of the logic")
    unknown = {state for _, state in trace} - set(STATES)
    if unknown:
        fail(f"{log}: unknown states {sorted(unknown)}")
    return trace


# The spine edge that a reference edge launches is the first one more than
# half a period after it, as the loop benches pair them.
def phase_error(reference, spine, period):
    errors = []
    index = 0
    for edge in reference:
        while index < len(spine) and spine[index] <= edge + period / 2:
            index += 1
        if index == len(spine):
            break
        errors.append((edge * 1e9, (spine[index] - edge - period) * 1e12))
    return errors


def transient(png, folders):
    found = [(Path(folder), transient_run(Path(folder))) for folder in folders]
    found = [(folder, run) for folder, run in found if run]
    if not found:
        print(f"{shown(png)}: kept as it is, no acquisition or settling run in: {' '.join(folders)}")
        return
    folder, (data, log, bench) = found[0]
    waves = read_wrdata(data)
    for vector in ("time", "v(ref_in)", "v(spine_fb)", "v(xdut.vctrl)", "v(soft)", "v(locked)", "v(startb)"):
        if vector not in waves:
            fail(f"{data} holds no {vector}")
    threshold = max(waves["v(ref_in)"]) / 2
    corner = folder.name if folder.name != "settling" else folder.parent.name

    releases = edges(data, "v(startb)", threshold)
    if not releases:
        fail(f"{data}: startb never rises")
    locks = [edge for edge in edges(data, "v(locked)", threshold) if edge > releases[0]]
    release = max(edge for edge in releases if edge < locks[0]) if locks else releases[0]
    handovers = [edge for edge in edges(data, "v(soft)", threshold, "fall") if edge > release]
    reference = edges(data, "v(ref_in)", threshold)
    spacing = sorted(b - a for a, b in zip(reference, reference[1:]))
    period = spacing[len(spacing) // 2]
    spine = edges(data, "v(spine_fb)", threshold)
    errors = phase_error([edge for edge in reference if edge >= release], spine, period)
    trace = logic_trace(log)

    time_ns = [t * 1e9 for t in waves["time"]]
    step = max(1, len(time_ns) // 4000)
    figure, (logic, lanes, vctrl, spine_error) = plt.subplots(
        4, 1, figsize=(6.4, 6.4), dpi=100, sharex=True, gridspec_kw={"height_ratios": [1.3, 0.8, 1.4, 1.6]})

    # logic
    levels = [STATES.index(state) for _, state in trace]
    logic.step([t for t, _ in trace] + [time_ns[-1]], levels + levels[-1:], where="post", color="black",
               linewidth=1.0)
    logic.set_yticks(range(len(STATES)))
    logic.set_yticklabels(STATES, fontsize=7)
    logic.set_ylim(-0.5, len(STATES) - 0.5)
    for offset, vector, colour in ((0.0, "v(soft)", "#ff7f0e"), (1.5, "v(locked)", "#2ca02c")):
        lanes.plot(time_ns[::step], [offset + value / (2 * threshold) for value in waves[vector][::step]],
                   color=colour, linewidth=1.0)
    lanes.set_yticks([0.5, 2.0])
    lanes.set_yticklabels(["soft", "locked"], fontsize=7)
    lanes.set_ylim(-0.3, 2.8)

    # loop
    vctrl.plot(time_ns[::step], waves["v(xdut.vctrl)"][::step], linewidth=0.8)
    vctrl.set_ylabel("vctrl (V)")
    spine_error.plot([t for t, _ in errors], [e for _, e in errors], marker=".", markersize=3, linewidth=0.8)
    spine_error.axhline(0, color="grey", linewidth=0.6)
    spine_error.set_ylabel("latency - T (ps)")
    spine_error.set_xlabel("time (ns)")

    marks = [("release", release)]
    if handovers:
        marks.append(("handover", handovers[0]))
    if locks:
        marks.append(("lock", locks[0]))
    for axis in (logic, lanes, vctrl, spine_error):
        axis.grid(alpha=0.3)
        for _, at in marks:
            axis.axvline(at * 1e9, color="grey", linestyle=":", linewidth=0.8)
    for name, at in marks:
        logic.annotate(name, (at * 1e9, len(STATES) - 0.5), fontsize=6, rotation=90, va="top", ha="right")
    logic.set_title(f"Lock transient at 500 MHz, {corner}\nbench {bench}", fontsize=8)
    figure.tight_layout()
    save(figure, png, f"bench {bench}, {corner}, from {data}")


if __name__ == "__main__":
    commands = {"tuning": tuning, "map": model_map, "transient": transient}
    if len(sys.argv) < 4 or sys.argv[1] not in commands:
        sys.exit(USAGE)
    commands[sys.argv[1]](Path(sys.argv[2]).resolve(), sys.argv[3:])
