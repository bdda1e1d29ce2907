#!/usr/bin/env bash
# Chain bench tests on stand-ins that ride their phases
set -u
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"
. tests/bench_lib.sh

# Pick the cases
# Named cases on the command line run alone (tests/planted.test.sh runs one at a time).
all_cases="mim_stage4 mim_stage5"
wanted=${*:-$all_cases}
for name in $wanted; do
    [[ " $all_cases " == *" $name "* ]] || stop "no case $name (cases: $all_cases)"
done
picked() { [[ " $wanted " == *" $1 "* ]]; }

# Run the chain on stand-ins at the given levels
# run_levels NAME LEVEL1 ... LEVEL6 [-- LINE...] sets the level of each node over its own phase.
run_levels() {
    local name=$1; shift
    run_deck "$name" benches/chain.spice \
        ".param iload=10e-6 cload=10e-12 fclk=100e6 vref=0.6 vdd=1.2" \
        ".param level1=$1 level2=$2 level3=$3 level4=$4 level5=$5 level6=$6" \
        ".include $cases/chain_phase_stage.spice" "${@:7}"
}
use_output "$cases/chain_phase_out.spice"

# Levels of the stand-ins
# tests/cases/bench/chain_phase_stage.spice and chain_phase_out.spice put node k at level k over
# its own phase (phi1 for nodes 1, 3 and 5, phi2 for nodes 2, 4 and 6) and hold VPP at 0 V. The
# phases swing from 0 to 1.2 V (in full from 202 T) and are never high together, so
#   MIM            |NODE - own phase| = |level k| at every time
#   node pair      |NODE k - NODE k+1| reaches |level k - level k+1| + 1.2 V
#   first diode    |vdd - NODE 1| = |1.2 - level 1 - phi1| reaches 1.2 - level 1 with phi1 low
#   output diode   |NODE 6 - VPP| = |level 6 + phi2| reaches |level 6| with phi2 low
# Ratings: MIM 5 V, native VDS 5.5 V and VBS -5.5 V.

# Let stage 4's capacitor lead
# Levels -3.0, -2.6, -2.2, -3.6, -2.0 and -1.8 V:
#   mim_margin_v   5 - max(3.0, 2.6, 2.2, 3.6, 2.0, 1.8) = 5 - 3.6               1.4 V
#                  Node 4 against phi1 would reach 3.6 + 1.2 = 4.8 V (0.2 V).
#   nvt_margin_v   VDS first diode 1.2 + 3.0 = 4.2, pairs 1.6, 1.6, 2.6, 2.8, 1.4, output 1.8;
#                  source worst min(NODE 6, VPP) = -1.8 + 1.2 = -0.6 V,
#                  min(5.5 - 4.2, 0.6 + 5.5) = min(1.3, 6.1)                     1.3 V
#                  A minimum in place of any maximum of VDS loses the first diode and reads
#                  2.8 V or less (2.7 V).
# The phases are read in the two gaps of period 1450 after the start at 2 T (per 10 ns, edge and
# gap 0.2 ns). phi1 has fallen by 20 + 14500 + 5 = 14525 ns and phi2 rises from 14525.2 ns, and
# phi2 has fallen by 14530 ns and phi1 rises from 14530.2 ns. In the middle of each gap both
# phases sit at 0 V. A high phase one edge too wide would be halfway down its fall there (0.6 V).
if picked mim_stage4; then
    run_levels mim_stage4 -3.0 -2.6 -2.2 -3.6 -2.0 -1.8 -- ".control" \
        "meas tran phi1_gap1 find v(phi1) at=14525.1n" "meas tran phi2_gap1 find v(phi2) at=14525.1n" \
        "meas tran phi1_gap2 find v(phi1) at=14530.1n" "meas tran phi2_gap2 find v(phi2) at=14530.1n" \
        ".endc"
    near mim_stage4 mim_margin_v 1.4 0.001
    near mim_stage4 nvt_margin_v 1.3 0.001
    for fig in phi1_gap1 phi2_gap1 phi1_gap2 phi2_gap2; do near mim_stage4 $fig 0 0.001; done
fi

# Let stage 5's capacitor lead
# Levels -3.0, -2.6, -2.2, -2.0, -3.6 and -1.8 V, stages 4 and 5 swapped:
#   mim_margin_v   5 - max(3.0, 2.6, 2.2, 2.0, 3.6, 1.8) = 5 - 3.6               1.4 V
#                  Node 5 against node 4 would reach 1.6 + 1.2 = 2.8 V, and stage 1's 3.0 V
#                  would lead (2.0 V).
#   nvt_margin_v   VDS first diode 4.2, pairs 1.6, 1.6, 1.4, 2.8, 3.0, output 1.8;
#                  source worst -0.6 V as above, min(5.5 - 4.2, 0.6 + 5.5)       1.3 V
if picked mim_stage5; then
    run_levels mim_stage5 -3.0 -2.6 -2.2 -2.0 -3.6 -1.8
    near mim_stage5 mim_margin_v 1.4 0.001
    near mim_stage5 nvt_margin_v 1.3 0.001
fi
finish
