#!/usr/bin/env bash
# Usage: scripts/check_extract.sh CELL
# Extracts CELL afresh and compares it with tests/cases/CELL.spice.
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: $0 CELL" >&2
    exit 2
fi
: "${PDK_ROOT:?PDK_ROOT is not set}"

cell=$1
case $cell in
    sky130_fd_sc_hd__*) ;;
    *) cell=sky130_fd_sc_hd__$cell ;;
esac

root=$(cd "$(dirname "$0")/.." && pwd)
committed=$root/tests/cases/$cell.spice
if [ ! -f "$committed" ]; then
    echo "$committed: no committed netlist" >&2
    exit 1
fi

work=$(mktemp -d "${TMPDIR:-/tmp}/uxtc-check-extract.XXXXXX")
trap 'rm -rf "$work"' EXIT

# Extraction
if ! (cd "$work" && CELL=$cell OUT=$work magic -dnull -noconsole \
        -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
        "$root/scripts/extract.tcl" </dev/null >"$work/magic.log" 2>&1); then
    cat "$work/magic.log" >&2
    echo "$cell: extraction failed" >&2
    exit 1
fi

# Comparison
if ! diff -u "$committed" "$work/$cell.spice"; then
    echo "$cell: extracted netlist differs from $committed" >&2
    exit 1
fi
echo "$cell: matches $committed"
