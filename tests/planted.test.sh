#!/usr/bin/env bash
# Planted bug tests
set -u
cd "$(dirname "$0")/.."
pass=0 failed=0
tmp=$(mktemp -d)
trap 'wait; rm -rf "$tmp"' EXIT
. tests/slots.sh
slots_in "$tmp/slots"

# List each planted bug with the case that must catch it
# A row gives the patch in tests/faults/, the failure line that the case must print on the
# patched copy, and the case's command.
plants=(
    "open_twide_one_edge|FAIL mim_stage4: phi1_gap1 = |tests/core_phase.test.sh mim_stage4"
    "open_mim_node4_phase|FAIL mim_stage4: mim_margin_v = |tests/core_phase.test.sh mim_stage4"
    "open_mim_node5_node4|FAIL mim_stage5: mim_margin_v = |tests/core_phase.test.sh mim_stage5"
    "open_nvt_vds_min|FAIL mim_stage4: nvt_margin_v = |tests/core_phase.test.sh mim_stage4"
    "junction_ps2dn_cta_ctp|FAIL models_120: c_ps2dn = |tests/junctions.test.sh"
    "junction_pd2nw_cta_sign|FAIL models_120: c_pd2nw = |tests/junctions.test.sh"
    "bench_lib_pass_down|FAIL two passes count two|tests/bench_lib.test.sh"
    "bench_lib_need_first|FAIL need fails on a missing first name|tests/bench_lib.test.sh"
)

# Copy what the cases read
# Every patch touches benches/ or tests/, and the copies hold nothing else but pump_core's
# netlist, so the working tree is never patched.
clean=$tmp/clean
net=build/netlist/pump_core.spice
if [ ! -s "$net" ]; then
    echo "FAIL no $net (make netlists)"
    exit 1
fi
mkdir -p "$clean/build/netlist"
cp -r benches tests "$clean/"
cp "$net" "$clean/build/netlist/"

# Start a case in a copy
# start_case DIR LOG COMMAND... runs COMMAND from DIR in the background. The case's own runs take
# their slots from the shared folder.
start_case() {
    local dir=$1 log=$2; shift 2
    echo "run $* in ${dir#$tmp/}"
    (cd "$dir" && "$@" > "$log" 2>&1 < /dev/null; echo $? > "$log.status") &
}

# Start each case on the clean copy once
declare -A clean_log=()
clean_commands=()
for row in "${plants[@]}"; do
    command=${row##*|}
    [ -n "${clean_log[$command]:-}" ] && continue
    clean_log[$command]=$tmp/clean_${#clean_commands[@]}.log
    clean_commands+=("$command")
    start_case "$clean" "${clean_log[$command]}" $command
done

# Patch a copy for each bug and start its case
for row in "${plants[@]}"; do
    name=${row%%|*}
    patch=tests/faults/$name.patch
    copy=$tmp/$name
    cp -r "$clean" "$copy"
    if ! head -n 1 "$patch" 2> /dev/null | grep -q '^Deliberate test bug'; then
        echo "its first line is not 'Deliberate test bug...'" > "$tmp/$name.log"
        echo unpatched > "$tmp/$name.log.status"
    elif grep '^+++ ' "$patch" | grep -qv '^+++ b/\(benches\|tests\)/'; then
        echo "it touches a file outside benches/ and tests/" > "$tmp/$name.log"
        echo unpatched > "$tmp/$name.log.status"
    elif ! patch -p1 -s -F 0 --no-backup-if-mismatch -d "$copy" < "$patch" > "$tmp/$name.log" 2>&1; then
        echo unpatched > "$tmp/$name.log.status"
    else
        start_case "$copy" "$tmp/$name.log" ${row##*|}
    fi
done
wait

# Check the clean cases
for command in "${clean_commands[@]}"; do
    log=${clean_log[$command]}
    if [ "$(cat "$log.status")" = 0 ]; then
        pass=$((pass+1)); echo "ok   clean copy: $command passes"
    else
        failed=$((failed+1)); echo "FAIL clean copy: $command exits $(cat "$log.status")"
        sed 's/^/     /' "$log"
    fi
done

# Check that each case catches its bug
# A patch that does not apply, a crash or a failure for another reason is no catch.
for row in "${plants[@]}"; do
    name=${row%%|*}
    line=${row#*|}; line=${line%%|*}
    command=${row##*|}
    log=$tmp/$name.log status=$(cat "$tmp/$name.log.status")
    if [ "$status" = unpatched ]; then
        failed=$((failed+1)); echo "FAIL $name: tests/faults/$name.patch could not be applied"
        sed 's/^/     /' "$log"
    elif [ "$status" = 0 ]; then
        failed=$((failed+1)); echo "FAIL $name: $command passes on the patched copy"
    elif ! grep -qF -- "$line" "$log"; then
        failed=$((failed+1)); echo "FAIL $name: $command fails without '$line'"
        sed 's/^/     /' "$log"
    else
        pass=$((pass+1)); echo "ok   $name: $command fails ($(grep -F -m 1 -- "$line" "$log"))"
    fi
done

# Fail a run in which nothing passed
echo "$pass passed, $failed failed"
[ "$pass" -gt 0 ] || echo "FAIL no check passed"
[ "$failed" -eq 0 ] && [ "$pass" -gt 0 ]
