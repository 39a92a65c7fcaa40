#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   Stock OpenROAD flow of the logic on sky130hd
# ----------------------------------------------------------------------------
# Runs under signoff as bench flow, with no corner, and from make flow. Takes
# an optional work folder (build/flow, or flow/ in SIGNOFF_DIR under signoff)
# and prints slack_slow_ns, slack_fast_ns and violations as "name = number".
# The flow's make lvs is not run, because its deck cannot read a resistor of
# the cells' CDL as installed.
set -euo pipefail
shopt -s inherit_errexit

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
default_work=$root/build/flow
[ -n "${SIGNOFF_DIR:-}" ] && default_work=$SIGNOFF_DIR/flow
work=$(mkdir -p "${1:-$default_work}" && cd "${1:-$default_work}" && pwd)

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder of the process kits}"

for tool in make yosys openroad klayout python3 /usr/bin/time; do
    command -v "$tool" > /dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done
[ -r "$FLOW_HOME/Makefile" ] || { echo "error: $FLOW_HOME/Makefile is missing" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Flow, from synthesis to the final report
# ----------------------------------------------------------------------------

# abc hangs under a long TMPDIR. CI shares the machine with the analog
# benches, so the flow gets two cores.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
if ! (cd "$work" && TMPDIR=/tmp /usr/bin/time -v -o "$work/time.txt" \
        make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 finish) > "$work/flow.log" 2>&1; then
    echo "error: the flow failed, see $work/flow.log" >&2
    tail -n 30 "$work/flow.log" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
# Figures, from the flow's own reports and metrics
# ----------------------------------------------------------------------------

design=sky130hd/colvane_logic/base

python3 - "$work" "$design" <<'EOF'
import json
import re
import sys
from pathlib import Path

work, design = Path(sys.argv[1]), sys.argv[2]
logs = work / "logs" / design
reports = work / "reports" / design


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def metrics(name):
    path = logs / name
    if not path.is_file():
        fail(f"{path} is missing")
    return json.loads(path.read_text())


def number(table, key, source):
    value = table.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        fail(f"no number for {key} in {source}")
    return value


# Worst slack of each corner and check over every path group
slack_path = reports / "6_corner_slack.rpt"
if not slack_path.is_file():
    fail(f"{slack_path} is missing")
slacks = {}
block = None
for line in slack_path.read_text().splitlines():
    header = re.fullmatch(r"corner (\w+) (setup|hold)", line.strip())
    if header:
        block = header.groups()
        slacks[block] = []
        continue
    if not line.strip() or line.startswith("Group") or set(line.strip()) == {"-"}:
        continue
    row = re.fullmatch(r"\S+\s+(-?\d+\.\d+)", line.strip())
    if not block or not row:
        fail(f"unread line in {slack_path}: {line.strip()}")
    slacks[block].append(float(row.group(1)))

worst = {}
for corner in ("slow", "fast"):
    for check in ("setup", "hold"):
        values = slacks.get((corner, check))
        if not values:
            fail(f"no {check} slack for corner {corner} in {slack_path}")
        worst[corner, check] = min(values)

# Routing and antenna violations of the routed block
route = metrics("5_2_route.json")
drc = number(route, "detailedroute__route__drc_errors", "5_2_route.json")
antenna = number(route, "detailedroute__antenna__violating__nets", "5_2_route.json")
drc_path = reports / "5_route_drc.rpt"
if not drc_path.is_file():
    fail(f"{drc_path} is missing")
listed = sum(1 for line in drc_path.read_text().splitlines() if line.startswith("violation type:"))
if listed != drc:
    fail(f"{drc_path} lists {listed} violations against {drc} in 5_2_route.json")

# Size of the finished block
final = metrics("6_report.json")
cells = number(final, "finish__design__instance__count__stdcell", "6_report.json")
taps = number(final, "finish__design__instance__count__class:tap_cell", "6_report.json")
area = number(final, "finish__design__instance__area__stdcell", "6_report.json")
core = number(final, "finish__design__core__area", "6_report.json")

print(f"flow: {int(cells)} cells, {int(taps)} of them taps, {area:.1f} um2 of cells in a core of {core:.1f} um2")
for corner in ("slow", "fast"):
    print(f"flow: {corner} corner worst setup slack {worst[corner, 'setup']:.4f} ns, "
          f"worst hold slack {worst[corner, 'hold']:.4f} ns")
print(f"flow: {int(drc)} routing violations, {int(antenna)} antenna violations")
print(f"slack_slow_ns = {min(worst['slow', 'setup'], worst['slow', 'hold']):.4f}")
print(f"slack_fast_ns = {min(worst['fast', 'setup'], worst['fast', 'hold']):.4f}")
print(f"violations = {int(drc + antenna)}")
EOF

# ----------------------------------------------------------------------------
# Run time of the whole flow
# ----------------------------------------------------------------------------

wall=$(sed -n 's/^\s*Elapsed (wall clock) time (h:mm:ss or m:ss): //p' "$work/time.txt")
user=$(sed -n 's/^\s*User time (seconds): //p' "$work/time.txt")
system=$(sed -n 's/^\s*System time (seconds): //p' "$work/time.txt")
[ -n "$wall" ] && [ -n "$user" ] && [ -n "$system" ] || {
    echo "error: no run time in $work/time.txt" >&2
    exit 1
}
echo "flow: wall time $wall, CPU time $(python3 -c "print(f'{$user + $system:.1f}')") s on NUM_CORES=2"
