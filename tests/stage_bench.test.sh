#!/usr/bin/env bash
# Stage bench tests
set -u
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"
lib=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
net=$PWD/build/netlist/pump_stage.spice
pass=0 failed=0
ok()  { pass=$((pass+1)); echo "ok   $1"; }
bad() { failed=$((failed+1)); echo "FAIL $1"; }

# Check the inputs
[ -f "$lib" ] || { echo "FAIL no kit library $lib"; echo "0 passed, 1 failed"; exit 1; }
[ -s "$net" ] || { echo "FAIL no $net (make netlists)"; echo "0 passed, 1 failed"; exit 1; }

tmp=$(mktemp -d); trap 'rm -rf "$tmp"' EXIT

# Run the bench on one cell at tt
run_bench() {
    local name=$1 cell=$2 iload=$3
    { echo "stage bench test $name"
      echo ".lib $lib tt"
      echo ".param vdd=1.2 iload=$iload cload=10e-12 fclk=100e6 vref=0.6"
      [ -n "$cell" ] && echo ".include $cell"
      tail -n +2 benches/stage.spice; } > "$tmp/$name.spice"
    (cd "$tmp" && ngspice -b "$name.spice" > "$name.out" 2>&1)
}

# Read one printed figure
figure() { awk -v f="$2" '$1 == f && $2 == "=" { print $3; exit }' "$tmp/$1.out"; }

# Check that each figure is a number
need() {
    local name=$1; shift
    for f in "$@"; do
        local v; v=$(figure "$name" "$f")
        [[ "$v" =~ ^-?[0-9.]+(e[-+]?[0-9]+)?$ ]] || return 1
    done
}
figs="vms_drop_mv q_rev_fc q_gap_fc q_gate_fc q_prev_fc body_fwd_mv vgs_on_v vgs_off_v"

# Check charge conservation
# The charge drawn from PREV and NEXT in one cycle must equal iload / fclk, which is 450 fC at
# 45 uA. A swapped sign or a missed cycle shows here.
run_bench nominal "$net" 45e-6
if need nominal $figs; then
    sum=$(awk -v a="$(figure nominal q_prev_fc)" -v b="$(figure nominal q_gate_fc)" 'BEGIN { print a + b }')
    awk -v s="$sum" 'BEGIN { exit !(s > 441 && s < 459) }' \
        && ok "q_prev_fc + q_gate_fc = $sum fC, iload/fclk = 450 fC within 2 %" \
        || bad "q_prev_fc + q_gate_fc = $sum fC, not 450 fC within 2 %"
else bad "nominal run printed every figure"; fi

# Check body_fwd_mv against the junction maxima
if need nominal body_fwd_mv m_fwd_ms_source m_fwd_mn_drain m_fwd_mp_drain m_fwd_dnwell; then
    want=$(for f in m_fwd_ms_source m_fwd_mn_drain m_fwd_mp_drain m_fwd_dnwell; do figure nominal $f; done \
        | awk 'NR == 1 || $1 + 0 > m { m = $1 + 0 } END { print 1000 * m }')
    got=$(figure nominal body_fwd_mv)
    awk -v a="$got" -v b="$want" 'BEGIN { d = a - b; exit !(d < 0.01 && d > -0.01) }' \
        && ok "body_fwd_mv = $got mV, the greatest junction maximum" \
        || bad "body_fwd_mv = $got mV, but the greatest junction maximum is $want mV"
else bad "nominal run printed the junction maxima"; fi

# Run a stage with MS's gate tied to GATE
# FIG must come out above FLOOR, or else the measurement has the wrong sense or window.
held() {
    local name=$1 gate=$2 fig=$3 floor=$4 why=$5 cell=$tmp/cell_$1.spice
    sed "s/^XMS PREV GATE NODE PREV/XMS PREV $gate NODE PREV/" "$net" > "$cell"
    grep -q "^XMS PREV $gate NODE PREV" "$cell" || { bad "$name: stage could not be made"; return; }
    run_bench "$name" "$cell" 45e-6
    local v; v=$(figure "$name" "$fig")
    awk -v v="$v" -v f="$floor" 'BEGIN { exit !(v + 0 > f) }' && ok "$name: $fig = $v > $floor ($why)" \
        || bad "$name: $fig = '$v', wanted > $floor ($why)"
}

# Hold MS on with its gate at NEXT
# Charge then flows back in the off phase, and the floor is ten times stage_rev's 75 fC.
held always_on NEXT q_rev_fc 750 "MS conducts back while it should be off"

# Hold MS off with its gate at PREV
# Only the native diode then transfers, with a drop above stage_drop's 189 mV.
held always_off PREV vms_drop_mv 189 "MS never turns on"

# Run the bench without its cell
run_bench nocell "" 45e-6
if need nocell vms_drop_mv; then bad "bench without its cell printed vms_drop_mv"; else ok "bench without its cell prints no figure"; fi

echo "$pass passed, $failed failed"
[ "$failed" -eq 0 ]
