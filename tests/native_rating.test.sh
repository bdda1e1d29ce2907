#!/usr/bin/env bash
# Native rating tests of the chain bench
set -u
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"
. tests/bench_lib.sh
use_output "$cases/native_out.spice"
cell=$cases/chain_stage.spice

# Run the bench on stand-in cells with set node levels
# run_native NAME STEP1 STEP OUT_STEP VPP puts node 1 at 1.2 + STEP1, nodes 2 to 5 STEP apart,
# node 6 OUT_STEP above node 5 and VPP at VPP, with no kick or dip.
run_native() {
    local name=$1
    echo "run $name"
    run_deck "$name" benches/chain.spice \
        ".param iload=10e-6 cload=10e-12 fclk=100e6 vref=0.6" \
        ".param vdd=1.2 step1=$2 step=$3 out_step=$4 vpp_level=$5 gate_above=0.3 pw_below=0.3
+ nw_above=0.45 a_prev=0 a_at=100 a_gate=0 a_pw=0 a_nw=0 b_prev=0 b_at=100 b_gate=0 b_pw=0
+ b_nw=0 d_prev=1.6 d_gate=0 d_pw=0 d_nw=0 dip_at=100 dip_a=0 dip_d=0" \
        ".include $cell"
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
# The stand-ins hold every node at a fixed level. The natives run from VDD to node 1, node k - 1
# to node k, node 5 to node 6 (MD of pump_out) and node 6 to VPP (MO). Each native's source is
# its lower terminal, so the bench takes VBS as minus the highest of those lower terminals, and
# nvt_margin_v = min(5.5 - VDS, 5.5 - source) with VDS and VBS rated to 5.5 V and -5.5 V.

# Put MD of pump_out's source at node 5, just past
# step1 0.35, step 1.0, out_step 1.0, VPP 5.0 V: nodes 1.55, 2.55, 3.55, 4.55, 5.55, 6.55 V
#   lower terminals 1.2, 1.55, 2.55, 3.55, 4.55, 5.55 (node 5), 5.0 (VPP)    5.55 V
#   VDS worst |6.55 - 5.0| = 1.55 (MO)
#   nvt_margin_v   min(5.5 - 1.55, 5.5 - 5.55) = min(3.95, -0.05)           -0.05 V
run_native source_first 0.35 1.0 1.0 5.0
near source_first nvt_margin_v -0.05 0.001

# Swap its terminals, source at node 6
# step1 0.55, step 1.2, out_step -1.0, VPP 5.0 V: nodes 1.75, 2.95, 4.15, 5.35, 6.55, 5.55 V
#   lower terminals 1.2, 1.75, 2.95, 4.15, 5.35, 5.55 (node 6), 5.0 (VPP)    5.55 V
#   VDS worst 1.2 (nodes 1 to 5)
#   nvt_margin_v   min(5.5 - 1.2, 5.5 - 5.55) = min(4.3, -0.05)             -0.05 V
# Against both terminals, either run would read VBS -6.55 V and a margin of -1.05 V.
run_native source_second 0.55 1.2 -1.0 5.0
near source_second nvt_margin_v -0.05 0.001
same nvt_margin_v source_first source_second

# Keep the source just inside
# step1 0.25, step 1.0, out_step 1.0, VPP 5.0 V: nodes 1.45, 2.45, 3.45, 4.45, 5.45, 6.45 V
#   lower terminals up to 5.45 (node 5), VDS worst |6.45 - 5.0| = 1.45
#   nvt_margin_v   min(5.5 - 1.45, 5.5 - 5.45) = min(4.05, 0.05)             0.05 V
run_native source_inside 0.25 1.0 1.0 5.0
near source_inside nvt_margin_v 0.05 0.001

# Let stage 2's native lead, below the output stage
# step1 5.35, step -1.0, out_step 1.0, VPP 3.0 V: nodes 6.55, 5.55, 4.55, 3.55, 2.55, 3.55 V
#   lower terminals 1.2, 5.55 (node 2), 4.55, 3.55, 2.55, 2.55, 3.0           5.55 V
#   VDS worst |1.2 - 6.55| = 5.35 (stage 1)
#   nvt_margin_v   min(5.5 - 5.35, 5.5 - 5.55) = min(0.15, -0.05)           -0.05 V
# The top three natives alone would give a source of 3.0 V and a margin of 0.15 V.
run_native low_stage 5.35 -1.0 1.0 3.0
near low_stage nvt_margin_v -0.05 0.001

# Run the bench without its output stage
use_output ""
run_native nocell 0.35 1.0 1.0 5.0
none nocell nvt_margin_v "bench without pump_out"
finish
