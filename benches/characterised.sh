#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# characterised.sh   Corner parameters, characterised once a run
# ----------------------------------------------------------------------------
# The model and loop benches both need the corner's parameters. The first to
# ask runs benches/characterise.sh; the other waits on the lock and copies the
# result. The key covers everything the parameters depend on: the corner's
# header and netlist, the supply, the circuits and the characterisation.
set -euo pipefail

out_file=${1:?usage: benches/characterised.sh OUT_FILE}
root=$(pwd)
header=${SIGNOFF_HEADER:?run through signoff, which sets SIGNOFF_HEADER}
netlist=${SIGNOFF_NETLIST:?run through signoff, which sets SIGNOFF_NETLIST}
work=${SIGNOFF_DIR:?run through signoff, which sets SIGNOFF_DIR}
: "${SIGNOFF_CORNER:?run through signoff, which sets SIGNOFF_CORNER}"
: "${SIGNOFF_VDD:?run through signoff, which sets SIGNOFF_VDD}"

for tool in flock sha256sum; do
    command -v "$tool" > /dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done

key=$({
    echo "$SIGNOFF_CORNER $SIGNOFF_VDD"
    cat "$header" "$netlist" "$root/benches/characterise.sh" \
        "$root"/benches/characterise/*.sp "$root"/circuits/*.sp
} | sha256sum | cut -c1-16)
cache=$root/build/characterised/$SIGNOFF_CORNER-$key
mkdir -p "$root/build/characterised"

# One characterisation a key; a failed one leaves nothing behind
exec 9> "$cache.lock"
flock 9
if [ -s "$cache/params.txt" ]; then
    echo "characterise: parameters taken from $cache, made by an earlier bench of this run"
else
    rm -rf "$cache" "$cache.part"
    mkdir -p "$cache.part"
    if ! SIGNOFF_DIR=$cache.part "$root/benches/characterise.sh" "$cache.part/params.txt"; then
        echo "error: benches/characterise.sh failed, see $cache.part" >&2
        exit 1
    fi
    [ -s "$cache.part/params.txt" ] || { echo "error: benches/characterise.sh wrote no parameters" >&2; exit 1; }
    mv "$cache.part" "$cache"
fi
flock -u 9

cp "$cache/params.txt" "$out_file"
mkdir -p "$work/characterise"
cp -r "$cache/characterise/." "$work/characterise/"
