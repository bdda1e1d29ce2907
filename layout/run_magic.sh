#!/bin/sh
# Magic generator wrapper
set -u
gen=$1 cell=$2

# Check the inputs
[ -f "$gen" ] || { echo "run_magic: no generator $gen" >&2; exit 1; }
: "${PDK_ROOT:?run_magic: PDK_ROOT is not set}"
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
[ -f "$rc" ] || { echo "run_magic: no Magic rc file $rc" >&2; exit 1; }

# Run Magic headless
mkdir -p build/layout
log=build/layout/$cell.magic.log
magic -dnull -noconsole -rcfile "$rc" "$gen" </dev/null >"$log" 2>&1
status=$?

# Require the success line as well as exit 0, because magic -dnull exits 0 after a Tcl error.
last=$(grep -v '^[[:space:]]*$' "$log" | tail -n 1)
if [ "$status" -ne 0 ] || [ "$last" != "layout: DONE $cell" ]; then
    echo "run_magic: $gen did not finish (exit $status); last line: $last; log: $log" >&2
    tail -n 20 "$log" >&2
    exit 1
fi
echo "run_magic: $cell drawn ($log)"
