#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# loop_250_ff.sh   Loop at 250 MHz at ff as a settling and a transistor run
# ----------------------------------------------------------------------------
# Runs under signoff as bench loop_250_ff. Prints figures as "name = number".
set -euo pipefail
shopt -s inherit_errexit

root=$(pwd)
header=${SIGNOFF_HEADER:?run through signoff, which sets SIGNOFF_HEADER}
netlist=${SIGNOFF_NETLIST:?run through signoff, which sets SIGNOFF_NETLIST}
work=${SIGNOFF_DIR:?run through signoff, which sets SIGNOFF_DIR}
[ "${SIGNOFF_CORNER:-}" = ff_n40C_1v89 ] ||
    { echo "error: loop_250_ff runs at ff_n40C_1v89 only, not at ${SIGNOFF_CORNER:-no corner}" >&2; exit 1; }
measure=$root/build/bin/colvane-measure
model=$root/build/bin/colvane-model
for tool in "$measure" "$model"; do
    [ -x "$tool" ] || { echo "error: $tool is missing; run make first" >&2; exit 1; }
done
command -v iverilog >/dev/null || { echo "error: iverilog is not installed" >&2; exit 1; }
for part in transistor settling; do
    [ -f "$root/benches/loop/$part.sh" ] || { echo "error: benches/loop/$part.sh is missing" >&2; exit 1; }
    source "$root/benches/loop/$part.sh"
done

# ----------------------------------------------------------------------------
# Timing of the runs
# ----------------------------------------------------------------------------
period=4e-9           # 250 MHz
first_edge=2e-9       # reference starts after the bias has settled
edge=100e-12          # reference and logic output edges
lead=25e-12           # latency file starts this long before its first reference edge
max_step=20p          # 200 steps a cycle
logic_delay=400p      # the logic's outputs follow clk_div8 by about a flip-flop's clock to output
input_delay=1p
threshold=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
vvp=colvane_loop_cosim.vvp

# ----------------------------------------------------------------------------
# DETECT and VERIFY at 250 MHz
# ----------------------------------------------------------------------------
# The tries keep the 500 MHz decks' place among the reference edges (arm 1.5
# periods after the first edge, read 5.5 periods after it). A tap that VERIFY
# accepts leaves every shorter tap accepted, so the logic's search ends on
# the largest accepted tap whichever tap it starts from. The search therefore
# starts on the detected tap itself (verify_offset 0): at ff the line
# detects tap 10, and an accepted top tap ends the search after DETECT and
# one VERIFY.
try_arm=8e-9
try_read=24e-9
try_stop=24.1e-9
verify_offset=0

loop_bench
