#!/usr/bin/env bash
# Chain bench tests
set -u
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"
. tests/bench_lib.sh
stand_in=$cases/chain_stage.spice

# Run the bench on stand-in cells
# run_chain NAME NAME=VALUE... sets the stand-ins' parameters over these defaults: no kick, and
# the kicks and dips outside both windows on.
defaults="vdd=1.2 step=0.2 step1=0.2 gate_above=0.3 pw_below=0.3 nw_above=0.45
    a_prev=0 a_at=100 a_gate=0 a_pw=0 a_nw=0 b_prev=0 b_at=100 b_gate=0 b_pw=0 b_nw=0
    d_prev=1.6 d_gate=0 d_pw=1.0 d_nw=-1.0 dip_at=100 dip_a=0 dip_d=4.9"
run_chain() {
    local name=$1 kv k line=".param"; shift
    local -A p
    for kv in $defaults "$@"; do p[${kv%%=*}]=${kv#*=}; done
    for k in "${!p[@]}"; do line+=" $k=${p[$k]}"; done
    run_deck "$name" benches/chain.spice \
        ".param iload=10e-6 cload=10e-12 fclk=100e6 vref=0.6" "$line" \
        ${cell:+".include $cell"}
}

# Compare the forward figures of both windows with their hand values
# start_and_steady NAME PW NW DNW SUB NATIVE WORST for the enable window, then the same six for
# the steady window, all in mV.
start_and_steady() {
    local name=$1 kind; shift
    for kind in pw nw dnw sub native; do near "$name" start_fwd_${kind}_mv "$1" 1; shift; done
    near "$name" start_fwd_mv "$1" 1; shift
    for kind in pw nw dnw sub native; do near "$name" fwd_${kind}_mv "$1" 1; shift; done
    near "$name" body_fwd_mv "$1" 1
}

# Run the study stage and output stage at tt
# tests/cases/bench/study_stage.spice passes the well check and prints every figure. Its copy
# with the p-well net named PWELL must not. These two start first, because they are the longest
# runs (about a minute each against 12 s for a stand-in).
well_line="carries only the bench's diodes"
figs="vout_open ripple_open_mv start_fwd_pw_mv start_fwd_nw_mv start_fwd_dnw_mv start_fwd_sub_mv
    start_fwd_native_mv start_fwd_mv fwd_pw_mv fwd_nw_mv fwd_dnw_mv fwd_sub_mv fwd_native_mv
    body_fwd_mv mim_margin_v nvt_margin_v hvn_margin_v hvp_margin_v"
use_output "$cases/study_out.spice"
cell=$cases/study_stage.spice
run_chain study
says_not study "$well_line"
study_figures() {
    if need study $figs; then
        ok "study: printed every figure"
        for f in $figs; do note "     $f = $(figure study $f)"; done
    else bad "study: printed every figure"; fi
}
later study_figures
cell=$tmp/cell_study_misnamed.spice
sed -e '/^X/s/ PW / PWELL /g' -e '/^X/s/ PW / PWELL /g' "$cases/study_stage.spice" > "$cell"
if grep -q "^XMS PREV GATE NODE PWELL " "$cell" && ! grep -q " PW " "$cell"; then
    run_chain study_misnamed
    says study_misnamed "$well_line"
    none study_misnamed body_fwd_mv "study stage with its p-well named PWELL"
else bad "study_misnamed: stage could not be made"; fi

# Return to the stand-ins
use_output "$cases/chain_out.spice"
cell=$stand_in

# Levels of the stand-ins
# tests/cases/bench/chain_stage.spice steps NODE step above PREV and puts GATE gate_above over
# NODE, PW pw_below under min(PREV, NODE) and NW nw_above over max(NODE, NEXT). By default
# (step 0.2 V) stage k has PREV = 1.2 + 0.2 (k - 1) V, NODE = PREV + 0.2, NEXT = PREV + 0.4,
# GATE = PREV + 0.5, PW = PREV - 0.3 and NW = PREV + 0.85, so every stage has
#   p-well     PW - PREV = -0.3,  PW - NODE = -0.5,  PW - GATE = -0.8          worst -300 mV
#   n-well     GATE - NW = -0.35, NODE - NW = -0.65, NEXT - NW = -0.45        worst -350 mV
#   deep well  PW - NW = -0.3 - 0.4 - 0.45                                    -1150 mV
#   substrate  -NW, highest in stage 1: -(1.2 + 0.85)                         -2050 mV
#   native     -NODE of stage 1 = -1.4 V, VPP at 4 V or more                  -1400 mV
# A kick adds its gate, pw and nw values at its peak to one stage's nets, and a dip pulls VPP
# (4 V before 1399 T, 5 V from 1400 T) down by its value.

# Kicks and dips outside the windows
# Every run but sub_worst kicks stage 3 (PREV 1.6 V) by PW +1 V and NW -1 V at 252.5 T, just after
# the enable window (2 + 200 + 50 = 252 T), and at 1399.5 T, just before the steady one (1400 T).
# VPP dips by 4.9 V at both.
#   PW - PREV -0.3 + 1 = 0.7 V, GATE - NW -0.35 + 1 = 0.65 V, PW - NW -1.15 + 2 = 0.85 V,
#   -NW -(1.6 + 0.85) + 1 = -1.45 V, -VPP 4.9 - 4 = 0.9 V at 252.5 T and 4.9 - 4.5 = 0.4 V at 1399.5 T
# Each is above what any window below reads, so a window that takes them in reads too high.

# Kick in the enable window
# Stage 2 (PREV 1.4 V) GATE -1 V at 251.5 T, just inside:
#   PW - GATE -0.8 + 1 = 0.2 V                                                200 mV
# Stage 4 (PREV 1.8 V) NW -0.7 V at 240 T:
#   GATE - NW -0.35 + 0.7 = 0.35 V                                            350 mV
#   PW - NW -1.15 + 0.7 = -0.45 V                                             -450 mV
#   -NW -(1.8 + 0.85) + 0.7 = -1.95 V, above stage 1's -2.05 V               -1950 mV
# VPP dips by 4.1 V at 250 T: -VPP = 4.1 - 4 = 0.1 V                          100 mV
# start_fwd_mv takes the n-well's 350 mV. The steady window reads the levels above and takes the
# p-well's -300 mV.
run_chain enable a_prev=1.4 a_at=251.5 a_gate=-1.0 b_prev=1.8 b_at=240 b_nw=-0.7 dip_at=250 dip_a=4.1
start_and_steady enable 200 350 -450 -1950 100 350  -300 -350 -1150 -2050 -1400 -300

# Kick in the steady window
# Stage 5 (PREV 2.0 V) PW +0.55 V at 1400.5 T, just inside:
#   PW - PREV -0.3 + 0.55 = 0.25 V                                            250 mV
#   PW - NW -1.15 + 0.55 = -0.6 V
# Stage 1 (PREV 1.2 V) NW -0.75 V at 1499 T:
#   GATE - NW -0.35 + 0.75 = 0.4 V                                            400 mV
#   PW - NW -1.15 + 0.75 = -0.4 V                                             -400 mV
#   -NW -2.05 + 0.75 = -1.3 V                                                 -1300 mV
# VPP dips by 5.3 V at 1420 T: -VPP = 5.3 - 5 = 0.3 V                          300 mV
# body_fwd_mv takes the n-well's 400 mV, and the enable window the p-well's -300 mV.
run_chain steady a_prev=2.0 a_at=1400.5 a_pw=0.55 b_prev=1.2 b_at=1499 b_nw=-0.75 dip_at=1420 dip_a=5.3
start_and_steady steady -300 -350 -1150 -2050 -1400 -300  250 400 -400 -1300 300 400

# Let the deep well lead from enable and the native diodes in steady state
# Stage 5 PW +0.9 V and NW -0.9 V at 100 T:
#   PW - PREV -0.3 + 0.9 = 0.6 V                                              600 mV
#   GATE - NW -0.35 + 0.9 = 0.55 V                                            550 mV
#   PW - NW -1.15 + 0.9 + 0.9 = 0.65 V                                        650 mV
#   -NW -(2.0 + 0.85) + 0.9 = -1.95 V                                         -1950 mV
# Stage 2 GATE +0.45 V at 1410 T: GATE - NW -0.35 + 0.45 = 0.1 V               100 mV
# VPP dips by 5.15 V at 1499 T: -VPP = 5.15 - 5 = 0.15 V                       150 mV
run_chain dnw_native a_prev=2.0 a_at=100 a_pw=0.9 a_nw=-0.9 b_prev=1.4 b_at=1410 b_gate=0.45 \
    dip_at=1499 dip_a=5.15
start_and_steady dnw_native 600 550 650 -1950 -1400 650  -300 100 -1150 -2050 150 150

# Let the native diodes lead from enable and the deep well in steady state
# VPP dips by 4.25 V at 10 T: -VPP = 4.25 - 4 = 0.25 V                        250 mV
# Stage 4 GATE -0.7 V at 30 T: PW - GATE -0.8 + 0.7 = -0.1 V                  -100 mV
# Stage 1 PW +0.9 V and NW -0.9 V at 1450 T gives 600, 550 and 650 mV as above, and
#   -NW -2.05 + 0.9 = -1.15 V                                                 -1150 mV
run_chain native_dnw a_prev=1.2 a_at=1450 a_pw=0.9 a_nw=-0.9 b_prev=1.8 b_at=30 b_gate=-0.7 \
    dip_at=10 dip_a=4.25
start_and_steady native_dnw -100 -350 -1150 -2050 250 250  600 550 650 -1150 -1400 650

# Let the substrate lead in both windows
# With vdd 0.1 V, step -0.05 V, gate_above 0 and nw_above -0.1 V, stage k has PREV = 0.15 - 0.05 k,
# NODE = PREV - 0.05, NEXT = PREV - 0.1, GATE = NODE, PW = NODE - 0.3 and NW = NODE - 0.1:
#   p-well     PW - PREV = -0.35, PW - NODE = PW - GATE = -0.3                -300 mV
#   n-well     GATE - NW = NODE - NW = 0.1, NEXT - NW = -0.05                 100 mV
#   deep well  PW - NW = -0.2                                                 -200 mV
#   substrate  -NW, highest in stage 5: -(-0.1 - 0.05 - 0.1) = 0.25           250 mV
#   native     -NODE of pump_out = -(0.1 - 6 x 0.05) = 0.2                    200 mV
# The well check needs NW - PW = 0.2 V to reach vdd/2 = 0.05 V, and it does.
run_chain sub_worst vdd=0.1 step=-0.05 step1=-0.05 gate_above=0 nw_above=-0.1 \
    d_pw=0 d_nw=0 dip_d=0
start_and_steady sub_worst -300 100 -200 250 200 250  -300 100 -200 250 200 250

# Rate a chain just inside and just past its ratings
# With no kick or dip, node k sits at 1.2 + step1 + (k - 1) step, the phases swing from 0 to
# 1.2 V, and VPP stays within 4 to 5.2 V. Ratings: MIM 5 V, native VDS 5.5 V and VBS -5.5 V, HV
# nfet VDS 11 V and VGS 5.5 V.
# step 0.6 V, gate_above 4.92 V: nodes 1.8, 2.4, 3.0, 3.6, 4.2, 4.8 V
#   mim_margin_v   5 - (4.8 - 0)                                              0.2 V
#   nvt_margin_v   VDS worst |4.8 - 4| = 0.8, source worst min(4.8, 5.2) = 4.8,
#                  min(5.5 - 0.8, 5.5 - 4.8) = min(4.7, 0.7)                  0.7 V
#   hvn_margin_v   GATE - PREV = 0.6 + 4.92 = 5.52 as VDS and VGS,
#                  min(11 - 5.52, 5.5 - 5.52) = min(5.48, -0.02)              -0.02 V
# The stand-in holds VPP from 1400 to 1500 T at 5 V with triangles of +0.2 V
# (2 T wide, 1450 T), +30 mV (1 T, 1494 T) and -10 mV (1 T, 1497 T).
#   vout_open      5 + (0.5 x 2 x 0.2 + 0.5 x 1 x 0.03 - 0.5 x 1 x 0.01) / 100 = 5.0021 V
#   ripple_open_mv over 1490 to 1500 T, 5030 - 4990 = 40 mV
#   hvp_margin_v   MP's VDS |GATE - NEXT| = 4.92 - 0.6 = 4.32, VGS NODE - max(GATE, NEXT) = -4.92,
#                  min(11 - 4.32, -4.92 + 5.5) = min(6.68, 0.58)              0.58 V
run_chain hvn_past step=0.6 step1=0.6 gate_above=4.92 d_pw=0 d_nw=0 dip_d=0
near hvn_past mim_margin_v 0.2 0.001
near hvn_past nvt_margin_v 0.7 0.001
near hvn_past hvn_margin_v -0.02 0.001
near hvn_past hvp_margin_v 0.58 0.001
near hvn_past vout_open 5.0021 0.0005
near hvn_past ripple_open_mv 40 1

# step 0.6 V, gate_above 5.52 V: the nodes as above; HV pfet VDS -11 V and VGS -5.5 V
#   hvp_margin_v   VDS |GATE - NEXT| = 5.52 - 0.6 = 4.92, VGS NODE - max(GATE, NEXT) = -5.52,
#                  min(11 - 4.92, -5.52 + 5.5) = min(6.08, -0.02)             -0.02 V
#   hvn_margin_v   GATE - PREV = 0.6 + 5.52 = 6.12, min(11 - 6.12, 5.5 - 6.12)   -0.62 V
run_chain hvp_past step=0.6 step1=0.6 gate_above=5.52 d_pw=0 d_nw=0 dip_d=0
near hvp_past hvp_margin_v -0.02 0.001
near hvp_past hvn_margin_v -0.62 0.001
near hvp_past mim_margin_v 0.2 0.001

# step 0.64 V, gate_above 1 V: nodes 1.84, 2.48, 3.12, 3.76, 4.40, 5.04 V
#   mim_margin_v   5 - 5.04                                                   -0.04 V
#   nvt_margin_v   min(5.5 - |5.04 - 4|, 5.5 - min(5.04, 5.2)) = min(4.46, 0.46)  0.46 V
#   hvn_margin_v   min(11 - 1.64, 5.5 - 1.64) = min(9.36, 3.86)               3.86 V
run_chain mim_past step=0.64 step1=0.64 gate_above=1.0 d_pw=0 d_nw=0 dip_d=0
near mim_past mim_margin_v -0.04 0.001
near mim_past nvt_margin_v 0.46 0.001
near mim_past hvn_margin_v 3.86 0.001

# step 0.87 V, gate_above 0.5 V: nodes 2.07, 2.94, 3.81, 4.68, 5.55, 6.42 V
#   mim_margin_v   5 - 6.42                                                   -1.42 V
#   nvt_margin_v   VDS worst |6.42 - 4| = 2.42, source worst max(min(5.55, 6.42),
#                  min(6.42, 5.2), min(4.68, 5.55)) = 5.55,
#                  min(5.5 - 2.42, 5.5 - 5.55) = min(3.08, -0.05)             -0.05 V
#   hvn_margin_v   min(11 - 1.37, 5.5 - 1.37) = min(9.63, 4.13)               4.13 V
run_chain nvt_past step=0.87 step1=0.87 gate_above=0.5 d_pw=0 d_nw=0 dip_d=0
near nvt_past mim_margin_v -1.42 0.001
near nvt_past nvt_margin_v -0.05 0.001
near nvt_past hvn_margin_v 4.13 0.001

# Let the drain-source terms lead
# step1 -5.9 V, step 0.2 V, gate_above 0, nw_above 4.2 V (to keep every NW above -0.3 V): nodes
# -4.7, -4.5, -4.3, -4.1, -3.9, -3.7 V
#   mim_margin_v   5 - |-4.7 - 1.2|                                           -0.9 V
#   nvt_margin_v   VDS worst |-3.7 - 5.2| = 8.9, source worst min(-3.7, VPP) = -3.7,
#                  min(5.5 - 8.9, 3.7 + 5.5) = min(-3.4, 9.2)                 -3.4 V
#   hvn_margin_v   VDS worst |1.2 - (-4.7)| = 5.9 in stage 1, VGS worst NODE - PREV = 0.2 in
#                  the others, min(11 - 5.9, 5.5 - 0.2) = min(5.1, 5.3)       5.1 V
#   hvp_margin_v   GATE = NODE and NEXT = NODE + 0.2 in every stage: VDS 0.2, VGS -0.2,
#                  min(11 - 0.2, -0.2 + 5.5) = min(10.8, 5.3)                 5.3 V
run_chain vds_worst step1=-5.9 step=0.2 gate_above=0 nw_above=4.2 d_pw=0 d_nw=0 dip_d=0
near vds_worst mim_margin_v -0.9 0.001
near vds_worst nvt_margin_v -3.4 0.001
near vds_worst hvn_margin_v 5.1 0.001
near vds_worst hvp_margin_v 5.3 0.001

# Misname a well net of the stand-in
# The bench's diode then makes its own net, which follows its neighbour through the diode, so
# NW - PW stays far below vdd/2 = 0.6 V and no figure may be printed.
says_not enable "$well_line"
for well in PW NW; do
    cell=$tmp/cell_${well,,}_misnamed.spice
    sed "s/^B${well,,} $well /B${well,,} ${well}ELL /" "$stand_in" > "$cell"
    if grep -q "^B${well,,} ${well}ELL " "$cell"; then
        run_chain ${well,,}_misnamed
        says ${well,,}_misnamed "$well_line"
        none ${well,,}_misnamed vout_open "stand-in without $well"
        none ${well,,}_misnamed body_fwd_mv "stand-in without $well"
    else bad "${well,,}_misnamed: stand-in could not be made"; fi
done

# Run the bench without its cells
use_output ""
cell=""
run_chain nocell
none nocell vout_open
finish
