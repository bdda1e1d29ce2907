#!/usr/bin/env bash
# Chain bench tests
set -u
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"
lib=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
cases=$PWD/tests/cases/bench
pass=0 failed=0
ok()  { pass=$((pass+1)); echo "ok   $1"; }
bad() { failed=$((failed+1)); echo "FAIL $1"; }

# Check the inputs
command -v ngspice > /dev/null || { echo "FAIL no ngspice"; echo "0 passed, 1 failed"; exit 1; }
[ -f "$lib" ] || { echo "FAIL no kit library $lib"; echo "0 passed, 1 failed"; exit 1; }

tmp=$(mktemp -d); trap 'rm -rf "$tmp"' EXIT

# Run the bench on one cell file at tt
run_bench() {
    local name=$1 cells=$2
    { echo "chain bench test $name"
      echo ".lib $lib tt"
      echo ".param vdd=1.2 iload=10e-6 cload=10e-12 fclk=100e6 vref=0.6 cout=1.8e-12"
      [ -n "$cells" ] && echo ".include $cells"
      tail -n +2 benches/chain.spice; } > "$tmp/$name.spice"
    (cd "$tmp" && ngspice -b "$name.spice" > "$name.out" 2>&1)
}

# Read one printed figure
figure() { awk -v f="$2" '$1 == f && $2 == "=" { print $3; exit }' "$tmp/$1.out"; }

# Compare one figure with its hand value
near() {
    local name=$1 fig=$2 want=$3 tol=$4 v; v=$(figure "$name" "$fig")
    if [[ ! "$v" =~ ^-?[0-9.]+(e[-+]?[0-9]+)?$ ]]; then bad "$name: $fig = '$v', not a number"
    elif awk -v v="$v" -v w="$want" -v t="$tol" 'BEGIN { d = v - w; exit !(d <= t && d >= -t) }'; then
        ok "$name: $fig = $v, hand value $want within $tol"
    else bad "$name: $fig = $v, hand value $want within $tol"; fi
}

# Run stand-in cells with a known output
# tests/cases/bench/chain_cells.spice holds VPP at 5 V from 600 T to 700 T, apart from three
# triangles: +0.2 V, 2 T wide, at 650 T, +30 mV, 1 T wide, at 694 T and -10 mV, 1 T wide, at
# 697 T. Before 599 T it sits at 4 V.
#   vout_open over 600 to 700 T    5 + (0.5 x 2 x 0.2 + 0.5 x 1 x 0.03 - 0.5 x 1 x 0.01) / 100
#                                  = 5 + 0.21 / 100 = 5.0021 V
#   ripple_open_mv over 690 to 700 T   5030 - 4990 = 40 mV
# From 600 T the ripple would be 5200 - 4990 = 210 mV.
run_bench known "$cases/chain_cells.spice"
near known vout_open 5.0021 0.0005
near known ripple_open_mv 40 1

# Run the bench without its cells
run_bench nocell ""
v=$(figure nocell vout_open)
[ -z "$v" ] && ok "bench without its cells prints no vout_open" \
    || bad "bench without its cells printed vout_open = $v"

echo "$pass passed, $failed failed"
[ "$failed" -eq 0 ]
