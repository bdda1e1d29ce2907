#!/usr/bin/env bash
# Stage bench tests
set -u
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"
. tests/bench_lib.sh
net=$PWD/build/netlist/pump_stage.spice
[ -s "$net" ] || stop "no $net (make netlists)"

# Run the bench on one cell
# PARAMS adds a .param line for a stand-in cell, and vdd (1.2 V unless set) is the supply.
run_bench() {
    local name=$1 cell=$2 iload=$3 params
    params=$(echo ${4:-})
    run_deck "$name" benches/stage.spice \
        ".param vdd=${vdd:-1.2} iload=$iload cload=10e-12 fclk=100e6 vref=0.6" \
        ${params:+".param $params"} ${cell:+".include $cell"}
}

# Name the figures of a run
figs="vms_drop_mv q_rev_fc q_gap_fc q_gate_fc q_prev_fc body_fwd_mv vgs_on_v vgs_off_v"

# Check charge conservation
# The charge drawn from PREV and NEXT in one cycle must equal iload / fclk, which is 450 fC at
# 45 uA. A swapped sign or a missed cycle shows here.
run_bench nominal "$net" 45e-6
charge_sum() {
    if need nominal $figs; then
        local sum; sum=$(awk -v a="$(figure nominal q_prev_fc)" -v b="$(figure nominal q_gate_fc)" 'BEGIN { print a + b }')
        awk -v s="$sum" 'BEGIN { exit !(s > 441 && s < 459) }' \
            && ok "q_prev_fc + q_gate_fc = $sum fC, iload/fclk = 450 fC within 2 %" \
            || bad "q_prev_fc + q_gate_fc = $sum fC, not 450 fC within 2 %"
    else bad "nominal run printed every figure"; fi
}
later charge_sum

# Check body_fwd_mv against the junction maxima
body_greatest() {
    if need nominal body_fwd_mv m_fwd_pw m_fwd_nw m_fwd_dnwell; then
        local want got
        want=$(for f in m_fwd_pw m_fwd_nw m_fwd_dnwell; do figure nominal $f; done \
            | awk 'NR == 1 || $1 + 0 > m { m = $1 + 0 } END { print 1000 * m }')
        got=$(figure nominal body_fwd_mv)
        awk -v a="$got" -v b="$want" 'BEGIN { d = a - b; exit !(d < 0.01 && d > -0.01) }' \
            && ok "body_fwd_mv = $got mV, the greatest junction maximum" \
            || bad "body_fwd_mv = $got mV, but the greatest junction maximum is $want mV"
    else bad "nominal run printed the junction maxima"; fi
}
later body_greatest

# Run a stage with MS's gate tied to GATE
# FIG must come out above FLOOR, or else the measurement has the wrong sense or window.
held() {
    local name=$1 gate=$2 cell=$tmp/cell_$1.spice
    sed "s/^XMS PREV GATE NODE /XMS PREV $gate NODE /" "$net" > "$cell"
    grep -q "^XMS PREV $gate NODE " "$cell" || { bad "$name: stage could not be made"; return; }
    run_bench "$name" "$cell" 45e-6
    later held_above "$@"
}
held_above() {
    local name=$1 fig=$3 floor=$4 why=$5 v; v=$(figure "$name" "$fig")
    awk -v v="$v" -v f="$floor" 'BEGIN { exit !(v + 0 > f) }' && ok "$name: $fig = $v > $floor ($why)" \
        || bad "$name: $fig = '$v', wanted > $floor ($why)"
}

# Hold MS on with its gate at NEXT
# Charge then flows back in the off phase, and the floor is ten times stage_rev's 75 fC.
held always_on NEXT q_rev_fc 750 "MS conducts back while it should be off"

# Hold MS off with its gate at PREV
# Only the native diode then transfers, with a drop above stage_drop's 189 mV.
held always_off PREV vms_drop_mv 189 "MS never turns on"

# Run a stand-in cell of known charges
# tests/cases/bench/stage_charge.spice passes each current for 0.01 T = 100 ps in an edge or gap
# and for 0.4 T = 4 ns in a flat phase, so a pulse carries I x 100 ps or I x 4 ns:
#   PREV rise (0 to 0.02 T), drawn            0.4 mA x 100 ps =  40 fC
#   transfer (0.02 to 0.46 T), drawn          200 uA x 4 ns   = 800 fC
#   PREV fall (0.46 to 0.48 T), returned      0.7 mA x 100 ps =  70 fC
#   gap 1 (0.48 to 0.5 T), returned           1 mA x 100 ps   = 100 fC
#   CLK rise (0.5 to 0.52 T), returned        0.2 mA x 100 ps =  20 fC
#   off phase (0.52 to 0.96 T), returned      10 uA x 4 ns    =  40 fC
#   CLK fall (0.96 to 0.98 T), returned       0.5 mA x 100 ps =  50 fC
#   gap 2 (0.98 to 1 T), returned             0.3 mA x 100 ps =  30 fC
#   from NEXT, drawn                          25 uA x 4 ns + 5 uA x 4 ns = 100 + 20 = 120 fC
# q_rev_fc counts from the end of PREV's fall: 100 + 20 + 40 + 50 + 30 = 240 fC.
# q_gap_fc is both gaps: 100 + 30 = 130 fC.
# q_prev_fc is all drawn less all returned: 40 + 800 - (70 + 100 + 20 + 40 + 50 + 30) = 530 fC.
# The smallest term is 20 fC, so 2 fC catches a dropped term, a factor of 2, a sign or a window.
run_bench charge "$cases/stage_charge.spice" 45e-6
near charge q_rev_fc 240 2
near charge q_gap_fc 130 2
near charge q_prev_fc 530 2
near charge q_gate_fc 120 2

# Run a stand-in cell of known levels
# tests/cases/bench/stage_levels.spice sets PREV - NODE to 50 mV at 0.46 T of each period and
# 400 mV at 0.44 T and 0.48 T, plus a ramp of 0.1 V over 20 T. GATE - PREV is 2 V at 0.46 T,
# -0.25 V at 0.96 T and 1 V at 0.44, 0.48, 0.94 and 0.98 T.
#   vms_drop_mv at 19.46 T         50 + 100 x 19.46 / 20 = 50 + 97.3 = 147.3 mV
#   the same at 18.46 T            50 + 100 x 18.46 / 20 = 50 + 92.3 = 142.3 mV
#   vms_drop_drift_mv              147.3 - 142.3 = 5.0 mV
#   vgs_on_v = GATE - NODE         (GATE - PREV) + (PREV - NODE) = 2 + 0.1473 = 2.1473 V
#   vgs_off_v at 19.96 T           -0.25 V
run_bench levels "$cases/stage_levels.spice" 45e-6
near levels vms_drop_mv 147.3 0.5
near levels vms_drop_drift_mv 5.0 0.2
near levels vgs_on_v 2.1473 0.001
near levels vgs_off_v -0.25 0.001

# Run stand-in cells of known junction peaks
# tests/cases/bench/stage_junctions.spice sets PREV - NODE from drop_base to a peak drop_peak
# (0.25 T) and PREV - GATE from gate_base to a peak gate_peak (0.65 T) and a trough gate_trough
# (0.85 T). PW sits pw_below under PREV and NW nw_above over NEXT, and they rise by pw_kick at
# 0.45 T and nw_kick at 0.15 T. With PREV - NEXT = -2 vdd = -2.4 V throughout, the terms are
#   p-well     PW - PREV = -pw_below, PW - NODE = (PREV - NODE) - pw_below,
#              PW - GATE = (PREV - GATE) - pw_below, each + pw_kick at 0.45 T
#   n-well     GATE - NW = -2.4 - (PREV - GATE) - nw_above, NODE - NW = -2.4 - (PREV - NODE) - nw_above,
#              NEXT - NW = -nw_above, each - nw_kick at 0.15 T
#   deep well  PW - NW = -2.4 - pw_below - nw_above + pw_kick (0.45 T) - nw_kick (0.15 T)
# Each run checks the three maxima (m_fwd_pw, m_fwd_nw, m_fwd_dnwell) and body_fwd_mv.
junctions() {
    local name=$1 params=$2 pw=$3 nw=$4 dnw=$5 body=$6
    run_bench "$name" "$cases/stage_junctions.spice" 45e-6 "$params"
    near "$name" m_fwd_pw "$pw" 0.001
    near "$name" m_fwd_nw "$nw" 0.001
    near "$name" m_fwd_dnwell "$dnw" 0.001
    near "$name" body_fwd_mv "$(awk -v b="$body" 'BEGIN { print 1000 * b }')" 1
}

# Let PW - NODE lead
#   p-well     max(-0.1, 0.5 - 0.1, 0.2 - 0.1) = 0.4
#   n-well     max(-2.4 + 0.5 - 0.2, -2.4 - 0.1 - 0.2, -0.2) = -0.2
#   deep well  -2.4 - 0.1 - 0.2 = -2.7
#   body       0.4 V
junctions pw_node "drop_base=0.1 drop_peak=0.5 gate_base=0 gate_peak=0.2 gate_trough=-0.5
    pw_below=0.1 nw_above=0.2 pw_kick=0 nw_kick=0" 0.4 -0.2 -2.7 0.4

# Let GATE - NW lead
#   p-well     max(-0.2, 0.1 - 0.2, 0.25 - 0.2) = 0.05
#   n-well     max(-2.4 + 2.75 - 0, -2.4 - 0 - 0, 0) = 0.35
#   deep well  -2.4 - 0.2 - 0 = -2.6
#   body       0.35 V
junctions nw_gate "drop_base=0 drop_peak=0.1 gate_base=0 gate_peak=0.25 gate_trough=-2.75
    pw_below=0.2 nw_above=0 pw_kick=0 nw_kick=0" 0.05 0.35 -2.6 0.35

# Let NEXT - NW lead, with NW pulled down by 0.45 V at 0.15 T
#   p-well     max(-0.25, 0.1 - 0.25, 0.1 - 0.25) = -0.15
#   n-well     NEXT - NW -0.15 + 0.45 = 0.3, GATE - NW and NODE - NW -2.4 - 0.15 + 0.45 = -2.1
#   deep well  -2.4 - 0.25 - 0.15 + 0.45 = -2.35
#   body       0.3 V
junctions nw_next "drop_base=0 drop_peak=0.1 gate_base=0 gate_peak=0.1 gate_trough=-0.1
    pw_below=0.25 nw_above=0.15 pw_kick=0 nw_kick=-0.45" -0.15 0.3 -2.35 0.3

# Give PW - NW a peak and a trough
# PW rises by 0.3 V at 0.45 T and NW by 0.5 V at 0.15 T, with PREV - NODE 0.05 V at 0.45 T:
#   p-well     PW - NODE 0.05 - 0.1 + 0.3 = 0.25 at 0.45 T, above PW - PREV 0.2 and PW - GATE 0.2
#   n-well     NEXT - NW = -0.2
#   deep well  peak -2.4 - 0.1 - 0.2 + 0.3 = -2.4 at 0.45 T, trough -2.7 - 0.5 = -3.2 at 0.15 T
#   body       0.25 V
# A minimum would read -3.2 V and NW - PW 3.2 V.
junctions dnw_peak "drop_base=0.05 drop_peak=0.1 gate_base=0 gate_peak=0.15 gate_trough=-0.1
    pw_below=0.1 nw_above=0.2 pw_kick=0.3 nw_kick=0.5" 0.25 -0.2 -2.4 0.25

# Let the deep well lead
# At vdd 0.1 V, PREV - NEXT = -0.2 V, and PW sits 0.3 V over PREV and NW 0.3 V under NEXT. NW
# rises by 0.5 V at 0.15 T, so that it passes PW by 0.1 V, more than the vdd/2 that the bench's
# well check asks of a stage's own wells:
#   p-well     max(0.3, 0.05 + 0.3, 0.05 + 0.3) = 0.35
#   n-well     max(-0.2 + 0.05 + 0.3, -0.2 - 0 + 0.3, 0.3) = 0.3, and 0.3 - 0.5 at 0.15 T
#   deep well  -0.2 + 0.3 + 0.3 = 0.4, and 0.4 - 0.5 at 0.15 T
#   body       0.4 V
vdd=0.1 junctions dnw_worst "drop_base=0 drop_peak=0.05 gate_base=0 gate_peak=0.05 gate_trough=-0.05
    pw_below=-0.3 nw_above=-0.3 pw_kick=0 nw_kick=0.5" 0.35 0.3 0.4 0.4

# Run a stand-in whose wells never part
# A stage whose NW never rises vdd/2 above PW has a p-well or n-well net that is not its own, so
# the bench prints no figure.
junctions_none() {
    local name=$1 params=$2
    run_bench "$name" "$cases/stage_junctions.spice" 45e-6 "$params"
    none "$name" body_fwd_mv "stage whose wells never part"
    says "$name" "carries only the bench's diodes"
}
vdd=0.1 junctions_none wells_shut "drop_base=0 drop_peak=0.05 gate_base=0 gate_peak=0.05 gate_trough=-0.05
    pw_below=-0.3 nw_above=-0.3 pw_kick=0 nw_kick=0"

# Run the bench without its cell
run_bench nocell "" 45e-6
none nocell vms_drop_mv
finish
