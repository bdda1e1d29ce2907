#!/usr/bin/env bash
# Native rating tests of the open bench
set -u
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"
. tests/bench_lib.sh
use_core
out=$cases/level_out.spice

# Run the bench on stand-in cells with set node levels
# run_native NAME LEVEL1 ... LEVEL5 holds node k at LEVELk, with the output stage at its
# stand-in's levels.
run_native() {
    local name=$1
    run_deck "$name" benches/open.spice \
        ".param iload=10e-6 cload=10e-12 fclk=100e6 vref=0.6" \
        ".param vdd=1.2 level1=$2 level2=$3 level3=$4 level4=$5 level5=$6 ride=0 gate_above=0.3
+ stress5=0 stress_from=2000 stress_to=2100 level6=2.4 ga_above=0.3 cx=1.0 cy=1.0 vpp_early=2.6
+ vpp_late=2.6 band_at=2000" \
        ".include $core" ".include $cases/level_stage.spice" ${out:+".include $out"}
}

# Compare one figure of two runs, to 1 uV
same() {
    local fig=$1 a b; a=$(figure "$2" "$fig"); b=$(figure "$3" "$fig")
    if is_number "$a" && is_number "$b" &&
        awk -v a="$a" -v b="$b" 'BEGIN { d = a - b; exit !(d <= 1e-6 && d >= -1e-6) }'; then
        ok "$2 and $3: $fig the same ($a, $b)"
    else bad "$2 and $3: $fig differs ($a, $b)"; fi
}

# Levels and ratings
# The stand-ins hold every node at a fixed level. The natives run from VDD to node 1 and from
# node k - 1 to node k. Each native's source is its lower terminal, so the bench takes VBS as
# minus the highest of those lower terminals, and nvt_margin_v = min(5.5 - VDS, 5.5 - source)
# with VDS and VBS rated to 5.5 V and -5.5 V.

# Put stage 5's source at its drain pin, node 4, just past
# Nodes 1.55, 2.55, 3.55, 5.55 and 6.55 V:
#   lower terminals 1.2, 1.55, 2.55, 3.55, 5.55 (node 4)                     5.55 V
#   VDS worst |3.55 - 5.55| = 2.0
#   nvt_margin_v   min(5.5 - 2.0, 5.5 - 5.55) = min(3.5, -0.05)             -0.05 V
run_native source_first 1.55 2.55 3.55 5.55 6.55
near source_first nvt_margin_v -0.05 0.001

# Swap its terminals, source at node 5
# Nodes 1.55, 2.55, 3.55, 6.55 and 5.55 V:
#   lower terminals 1.2, 1.55, 2.55, 3.55, 5.55 (node 5)                     5.55 V
#   VDS worst |3.55 - 6.55| = 3.0
#   nvt_margin_v   min(5.5 - 3.0, 5.5 - 5.55) = min(2.5, -0.05)             -0.05 V
# Against both terminals, either run would read VBS -6.55 V and a margin of -1.05 V.
run_native source_second 1.55 2.55 3.55 6.55 5.55
near source_second nvt_margin_v -0.05 0.001
same nvt_margin_v source_first source_second

# Keep the source just inside
# Nodes 1.55, 2.55, 3.55, 5.45 and 6.45 V:
#   lower terminals up to 5.45 (node 4), VDS worst 1.9
#   nvt_margin_v   min(5.5 - 1.9, 5.5 - 5.45) = min(3.6, 0.05)              0.05 V
run_native source_inside 1.55 2.55 3.55 5.45 6.45
near source_inside nvt_margin_v 0.05 0.001

# Let stage 2's native lead, below stage 5
# Nodes 6.55, 5.55, 4.55, 3.55 and 2.55 V:
#   lower terminals 1.2, 5.55 (node 2), 4.55, 3.55, 2.55                      5.55 V
#   VDS worst |1.2 - 6.55| = 5.35 (stage 1)
#   nvt_margin_v   min(5.5 - 5.35, 5.5 - 5.55) = min(0.15, -0.05)           -0.05 V
# Stage 5's native alone would give a source of 2.55 V and a margin of 0.15 V.
run_native low_stage 6.55 5.55 4.55 3.55 2.55
near low_stage nvt_margin_v -0.05 0.001

# Run the bench without its output stage
out=""
run_native nocell 1.55 2.55 3.55 5.55 6.55
none nocell nvt_margin_v "bench without pump_out"
finish
