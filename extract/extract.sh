#!/usr/bin/env bash
# run from the project root as extract/extract.sh CELL..., with KIT, PYTHON and REFERENCE_CDL optional
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
kit=${KIT:-sky130A}
build=build

fail() {
    echo "extract.sh: $*" >&2
    exit 1
}

# a cell that fails keeps no extracted netlist, so make cannot pick up a stale one
reject() {
    rm -f "$extracted"
    fail "$@"
}

seconds() {
    awk -v start="$1" -v end="$2" 'BEGIN { printf "%.2f", end - start }'
}

[ $# -gt 0 ] || fail "usage: extract/extract.sh CELL..."
command -v magic >/dev/null || fail "magic is not on PATH"
command -v netgen >/dev/null || fail "netgen is not on PATH"

# kit paths
paths=$(PYTHONPATH="$root${PYTHONPATH:+:$PYTHONPATH}" "${PYTHON:-python3}" -c '
import sys
from fewer_nodes.extraction.kit import KitError, kit
try:
    found = kit(sys.argv[1])
except KitError as error:
    sys.exit(str(error))
print(found.magicrc)
print(found.netgen_setup)
print(found.cdl)
for cell in sys.argv[2:]:
    name = found.cell_name(cell)
    print(name, found.mag(name))
' "$kit" "$@") || fail "kit $kit cannot be read"

magicrc=$(sed -n 1p <<<"$paths")
netgen_setup=$(sed -n 2p <<<"$paths")
cdl=${REFERENCE_CDL:-$(sed -n 3p <<<"$paths")}
for file in "$magicrc" "$netgen_setup" "$cdl"; do
    [ -f "$file" ] || fail "kit $kit has no $file"
done

mkdir -p "$build/extracted" "$build/lvs" "$build/magic"

while read -r cell mag; do
    extracted=$build/extracted/$cell.spice
    raw=$build/magic/$cell/$cell.rc.spice
    lvs_netlist=$build/lvs/$cell.spice
    report=$build/lvs/$cell.out
    rm -f "$extracted" "$lvs_netlist" "$report"

    # extraction
    start=$(date +%s.%N)
    if ! CELL=$cell MAG=$mag CDL=$cdl BUILD=$build \
        magic -dnull -noconsole -rcfile "$magicrc" "$here/extract.tcl" \
        </dev/null >"$build/magic/$cell.log" 2>&1; then
        grep '^extract: ' "$build/magic/$cell.log" >&2 || true
        reject "$cell: extraction failed, see $build/magic/$cell.log"
    fi
    for file in "$raw" "$lvs_netlist"; do
        [ -s "$file" ] || reject "$cell: magic wrote no $file, see $build/magic/$cell.log"
    done

    # extresist counts written coupling capacitors twice
    coupled=$build/magic/$cell/$cell.coupled.spice
    PYTHONPATH="$root${PYTHONPATH:+:$PYTHONPATH}" "${PYTHON:-python3}" -m fewer_nodes.extraction.coupling "$raw" "$coupled" \
        || reject "$cell: the coupling of $raw could not be counted once"

    # the models' access resistance and length of diffusion, as the layout has them
    PYTHONPATH="$root${PYTHONPATH:+:$PYTHONPATH}" "${PYTHON:-python3}" -m fewer_nodes.extraction.devices \
        "$coupled" "$mag" "$build/magic/$cell/$cell.res.ext" "$extracted" \
        || reject "$cell: the device parameters of $coupled could not be taken from $mag"
    end=$(date +%s.%N)
    devices=$(grep -c '^X' "$extracted" || true)
    resistors=$(grep -c '^R' "$extracted" || true)
    capacitors=$(grep -c '^C' "$extracted" || true)
    echo "$cell extract $(seconds "$start" "$end") s, $devices devices, $resistors R, $capacitors C"

    # lvs
    start=$end
    if ! CELL=$cell BUILD=$build CDL=$cdl NETGEN_SETUP=$netgen_setup \
        netgen -batch source "$here/lvs.tcl" </dev/null >"$build/lvs/$cell.log" 2>&1; then
        reject "$cell: netgen failed, see $build/lvs/$cell.log"
    fi
    [ -s "$report" ] || reject "$cell: netgen wrote no $report, see $build/lvs/$cell.log"

    # netgen exits 0 on a mismatch, so the report's final result is the verdict
    result=$(sed -n '/^Final result:/,$p' "$report" | grep -v '^[[:space:].]*$' || true)
    if [ "$result" != "Final result: Circuits match uniquely." ]; then
        summary=$(head -n 3 <<<"${result:-no final result}" | tr '\n' ' ')
        reject "$cell: LVS mismatch against $cdl: ${summary% }, see $report"
    fi
    end=$(date +%s.%N)
    echo "$cell lvs $(seconds "$start" "$end") s, circuits match uniquely"
done <<<"$(sed -n '4,$p' <<<"$paths")"
