#!/usr/bin/env bash
# Start-up bench tests
set -u
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"
. tests/bench_lib.sh

# Run the bench on the stand-in cells
# PARAMS sets the stand-in's pulses, and an empty one leaves the cells out.
run_bench() {
    local name=$1 params=$2 cells=()
    [ -n "$params" ] && cells=(".param $params" ".include $cases/start_stage.spice" \
        ".include $cases/start_output.spice")
    run_deck "$name" benches/start.spice \
        ".param vdd=1.2 iload=10e-6 cload=10e-12 fclk=100e6 vref=0.6" "${cells[@]}"
}

# Stand-in levels
# In tests/cases/bench/start_stage.spice stage k has PREV = vdd + k - 1, NODE = vdd + k and
# NEXT = vdd + k + 1, and tests/cases/bench/start_output.spice holds n6 at vdd + 6. GATE sits at
# NODE - E w, where w = k in the early pulse (peak at 50 T = 0.5 us) and w = 6 - k in the late one
# (120 T = 1.2 us, after tlate = 1 us). The five junctions of stage k are then
#   PREV - NODE = -1, PREV - GATE = -1 + E w, GATE - NEXT = -1 - E w, PREV - NEXT = -2,
#   -NODE = -(vdd + k)
# so outside the pulses the worst is -1 V, and in a pulse it is -1 + |E| w.

# Run a pulse pulling GATE down, early at stage 5 and late at stage 1
# Early, E = 0.3: stages 1 to 5 give -0.7, -0.4, -0.1, 0.2 and 0.5 V, so body_fwd_mv is 500 mV.
# Late, E = 0.26: stages 1 to 5 give 0.3, 0.04, -0.22, -0.48 and -0.74 V, so body_fwd_late_mv is
# 300 mV. Each pair of stages is taken in both orders between the two pulses.
# VPP rises from 5.4 V at 100 T to 6.6 V at 150 T, so vpp_end = (5.4 + 6.6) / 2 = 6 V. Over the
# whole run it would be (100 x 5.2 + 50 x 6) / 150 = 5.467 V.
run_bench gate_low "start_early=0.3 start_late=0.26"
near gate_low body_fwd_mv 500 1
near gate_low body_fwd_late_mv 300 1
near gate_low vpp_end 6 0.001

# Run a pulse pushing GATE up, with the greater one late
# Early, E = -0.25: GATE - NEXT at stage 5 is -1 + 0.25 x 5 = 0.25 V.
# Late, E = -0.28: GATE - NEXT at stage 1 is -1 + 0.28 x 5 = 0.4 V.
# The whole run's worst is the late one, so both figures are 400 mV.
run_bench gate_high "start_early=-0.25 start_late=-0.28"
near gate_high body_fwd_mv 400 1
near gate_high body_fwd_late_mv 400 1

# Run the bench without its cells
run_bench nocell ""
none nocell body_fwd_mv
finish
