#!/usr/bin/env bash
set -euo pipefail

fail() {
    echo "netlist.sh: $*" >&2
    rm -f "$netlist"
    exit 1
}

# xschem's LVS mode writes each symbol's lvs_format (M and R devices) instead of its format.
mode="set lvs_netlist 0"
if [ "${1:-}" = "--lvs" ]; then
    mode="set lvs_netlist 1"
    shift
fi
if [ $# -lt 2 ] || [ $# -gt 3 ]; then
    echo "usage: $0 [--lvs] CELL OUTDIR [FOLDER OF THE SCHEMATIC]" >&2
    exit 2
fi
cell=$1
outdir=$2
here=$(dirname "$0")
schematic=${3:-$here}/$cell.sch
netlist=$outdir/$cell.spice

if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem" ]; then
    echo "netlist.sh: PDK_ROOT must point at the folder holding ihp-sg13g2" >&2
    exit 1
fi
if [ ! -f "$schematic" ]; then
    echo "netlist.sh: no schematic $schematic" >&2
    exit 1
fi

# Without ~/.xschem xschem can exit 1 and write nothing, so make sure it exists.
mkdir -p "$HOME/.xschem" "$outdir"
rm -f "$netlist"

# Keep undo in memory: with undo on disk, some of several runs started in the
# same second exit 1.
log=$(mktemp)
trap 'rm -f "$log"' EXIT
if ! xschem -n -s -q -x -r \
        --rcfile "$here/xschemrc" \
        --tcl "set top_is_subckt 1; set undo_type memory; $mode" \
        -o "$outdir" -N "$cell.spice" "$schematic" >"$log" 2>&1; then
    cat "$log" >&2
    fail "xschem failed on $schematic"
fi

# Checks
if [ ! -s "$netlist" ] || ! grep -qi "^\.subckt $cell " "$netlist"; then
    cat "$log" >&2
    fail "xschem wrote no .subckt $cell to $netlist"
fi

# xschem still exits 0 when a symbol is not found; it only leaves a comment
# in place of the device, which would make LVS compare against a short netlist.
if grep -q "IS MISSING" "$netlist"; then
    grep "IS MISSING" "$netlist" >&2
    fail "unresolved symbols in $cell"
fi
if grep -qiE '^\.(lib|include|control)' "$netlist"; then
    fail "$netlist carries model or testbench code; LVS wants the bare subcircuit"
fi

echo "$netlist"
