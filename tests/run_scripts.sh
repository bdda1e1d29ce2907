#!/usr/bin/env bash
# Test script runner
# tests/run_scripts.sh SCRIPT... runs the scripts side by side on JOBS shared slots. The shell
# scripts take a slot for each simulator or tool run of their own. A script named *.tcl runs
# under tclsh and holds four slots while it runs, because the tool's ngspice runner
# (tool/lib/ngspice.tcl) keeps four workers.
set -u
cd "$(dirname "$0")/.."
[ "$#" -gt 0 ] || { echo "run_scripts: no script given" >&2; exit 1; }
command -v flock > /dev/null || { echo "run_scripts: no flock" >&2; exit 1; }
logs=$(mktemp -d)
trap 'wait; rm -rf "$logs"' EXIT
. tests/slots.sh
slots_in "$logs/slots"

# Start every script
echo "run_scripts: ${#} scripts on $JOBS slots"
declare -A script_of=() started=()
index=0
for script in "$@"; do
    index=$((index+1))
    log=$logs/$index.log
    if [ ! -f "$script" ]; then
        echo "no such script: $script" > "$log"
        (exit 127) &
    elif [[ "$script" == *.tcl ]]; then
        slots 4 tclsh "$script" > "$log" 2>&1 < /dev/null &
    else
        "$script" > "$log" 2>&1 < /dev/null &
    fi
    script_of[$!]=$index:$script
    started[$!]=$SECONDS
done

# Print each script whole as it ends
failed=() results=()
while [ "${#script_of[@]}" -gt 0 ]; do
    wait -n -p pid
    status=$?
    [ -n "${pid:-}" ] || { echo "run_scripts: lost track of a script" >&2; exit 1; }
    index=${script_of[$pid]%%:*}
    script=${script_of[$pid]#*:}
    unset "script_of[$pid]"
    if [ "$status" -eq 0 ]; then word=passed; else word=FAILED; failed+=("$script"); fi
    results+=("$(printf '%-6s %4d s  %s' "$word" "$((SECONDS - ${started[$pid]}))" "$script")")
    echo "==== $script $word (exit $status, $((SECONDS - ${started[$pid]})) s)"
    cat "$logs/$index.log"
done

# Sum up
echo "==== summary"
printf '%s\n' "${results[@]}"
if [ "${#failed[@]}" -gt 0 ]; then
    echo "run_scripts: ${#failed[@]} of $# scripts failed: ${failed[*]}"
    exit 1
fi
echo "run_scripts: all $# scripts passed"
