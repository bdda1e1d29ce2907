#!/usr/bin/env bash
# Open bench tests on stand-ins that ride their phases
set -u
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"
. tests/bench_lib.sh
use_core

# Pick the cases
# Named cases on the command line run alone (tests/planted.test.sh runs one at a time).
all_cases="mim_stage4 mim_stage5"
wanted=${*:-$all_cases}
for name in $wanted; do
    [[ " $all_cases " == *" $name "* ]] || stop "no case $name (cases: $all_cases)"
done
picked() { [[ " $wanted " == *" $1 "* ]]; }

# Run pump_core on stand-ins at the given levels
# run_levels NAME LEVEL1 ... LEVEL6 [-- LINE...] sets the level of each node over its own phase.
run_levels() {
    local name=$1; shift
    run_deck "$name" benches/open.spice \
        ".param iload=10e-6 cload=10e-12 fclk=100e6 vref=0.6 vdd=1.2" \
        ".param level1=$1 level2=$2 level3=$3 level4=$4 level5=$5 level6=$6 ride=1 gate_above=0
+ stress5=0 stress_from=2000 stress_to=2100 ga_above=0 cx=0.5 cy=0.5 vpp_early=0 vpp_late=0 band_at=2000" \
        ".include $core" ".include $cases/level_stage.spice" ".include $cases/level_out.spice" "${@:7}"
}

# Levels of the stand-ins
# tests/cases/bench/level_stage.spice and level_out.spice put node k at level k over its own
# phase (phi1 for nodes 1, 3 and 5, phi2 for nodes 2, 4 and 6), X and Y 0.5 V over nodes 5 and
# 6, and hold VPP at 0 V. The phases swing from 0 to 1.2 V (in full from 202 T) and are never
# high together, so
#   MIM            |NODE - own phase| = |level k| at every time, CX and CY 0.5 V, and
#                  C_out |VPP - VDD| 1.2 V
#   node pair      |NODE k - NODE k+1| reaches |level k - level k+1| + 1.2 V
#   first diode    |vdd - NODE 1| = |1.2 - level 1 - phi1| reaches 1.2 - level 1 with phi1 low
# Ratings: MIM 5 V, native VDS 5.5 V and VBS -5.5 V.

# Let stage 4's capacitor lead
# Levels -3.0, -2.6, -2.2, -3.6, -2.0 and -1.8 V:
#   mim_margin_v   5 - max(3.0, 2.6, 2.2, 3.6, 2.0, 1.8) = 5 - 3.6               1.4 V
#                  Node 4 against phi1 would reach 3.6 + 1.2 = 4.8 V (0.2 V).
#   nvt_margin_v   VDS first diode 1.2 + 3.0 = 4.2, pairs 1.6, 1.6, 2.6, 2.8;
#                  source worst min(VDD, NODE 1) = -3.0 + 1.2 = -1.8 V,
#                  min(5.5 - 4.2, 1.8 + 5.5) = min(1.3, 7.3)                     1.3 V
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
#   nvt_margin_v   VDS first diode 4.2, pairs 1.6, 1.6, 1.4, 2.8;
#                  source worst -1.8 V as above, min(5.5 - 4.2, 1.8 + 5.5)       1.3 V
if picked mim_stage5; then
    run_levels mim_stage5 -3.0 -2.6 -2.2 -2.0 -3.6 -1.8
    near mim_stage5 mim_margin_v 1.4 0.001
    near mim_stage5 nvt_margin_v 1.3 0.001
fi
finish
