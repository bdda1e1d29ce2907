#!/usr/bin/env bash
# Open bench rating tests
set -u
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"
. tests/bench_lib.sh
use_core

# Run the open bench on stand-ins at set levels
# run_levels NAME NAME=VALUE... sets the stand-ins' parameters over these defaults.
defaults="vdd=1.2 ride=0 gate_above=0.3 level1=1.4 level2=1.6 level3=1.8 level4=2.0 level5=2.2
    stress5=0 stress_from=2000 stress_to=2100 level6=2.4 ga_above=0.3 cx=1.0 cy=1.0
    vpp_early=2.6 vpp_late=2.6 band_at=2000"
run_levels() {
    local name=$1 kv k line=".param"; shift
    local -A p
    for kv in $defaults "$@"; do p[${kv%%=*}]=${kv#*=}; done
    for k in "${!p[@]}"; do line+=" $k=${p[$k]}"; done
    run_deck "$name" benches/open.spice ".param iload=10e-6 cload=10e-12 fclk=100e6 vref=0.6" "$line" \
        ".include $core" ".include $cases/level_stage.spice" ".include $cases/level_out.spice"
}

# Compare the four margins with their hand values, in V
# margins NAME MIM NVT HVN HVP checks the judged margins, and the whole run's are the same while
# VPP stays at most band_vpp_max.
margins() {
    local name=$1 kind; shift
    for kind in mim nvt hvn hvp; do
        near "$name" ${kind}_margin_v "$1" 0.001
        near "$name" ${kind}_margin_open_v "$1" 0.001
        shift
    done
}

# Levels and ratings
# tests/cases/bench/level_stage.spice holds node k at level k (1.4, 1.6, 1.8, 2.0 and 2.2 V by
# default) and GATE gate_above over it. tests/cases/bench/level_out.spice holds node 6 at level6
# (2.4 V), GA ga_above over node 6 (2.7 V), X cx over node 5 (3.2 V), Y cy over node 6 (3.4 V)
# and VPP at 2.6 V. The phases swing from 0 to VDD, so a node's capacitor sees the larger of
# |level| and |level - VDD|. Every device is judged in its own frame: the source of an NMOS is
# the lower of its channel terminals and that of a PMOS the higher. The tests' ratings are MIM
# 5 V, native VDS 5.5 V and VBS -5.5 V, HV nfet VDS 11 V and VGS 5.5 V, HV pfet VDS -11 V and
# VGS -5.5 V, judged while VPP is at most 5.6 V. Every run below keeps VPP under 5.6 V.
# By default the least margins are
#   mim   5 - node 6's 2.4                                                    2.6 V
#   nvt   5.5 - the highest source, min(n4, n5) = 2.0                         3.5 V
#   hvn   5.5 - MXA's VGS, Y - min(VPP, X) = 3.4 - 2.6 = 0.8                  4.7 V
#   hvp   MP6's VGS n6 - max(GA, X) = 2.4 - 3.2 = -0.8, + 5.5                 4.7 V
# Where a case names a runner-up, the margin would fall back to it without the leading term.

# Rate the stages just inside and just past their ratings
# Nodes 1.8 to 4.2 V in steps of 0.6 V, node 6 at 4.8 V, VPP at 5.0 V, GATE 4.92 V over NODE:
#   mim   5 - node 6's 4.8 (node 5's 4.2: 0.8 V)                              0.2 V
#   nvt   5.5 - min(3.6, 4.2), the VDS being 0.6                              1.9 V
#   hvn   MS's VGS GATE - PREV = 0.6 + 4.92 = 5.52 in every stage             -0.02 V
#   hvp   MP's VDS |GATE - NEXT| = 4.32, VGS -4.92: min(11 - 4.32, 5.5 - 4.92)  0.58 V
stage_levels="level1=1.8 level2=2.4 level3=3.0 level4=3.6 level5=4.2 level6=4.8 vpp_early=5.0 vpp_late=5.0"
run_levels hvn_past $stage_levels gate_above=4.92
margins hvn_past 0.2 1.9 -0.02 0.58

# GATE 5.52 V over NODE:
#   hvp   MP's VGS NODE - max(GATE, NEXT) = -5.52                             -0.02 V
#   hvn   MS's VGS 0.6 + 5.52 = 6.12                                          -0.62 V
run_levels hvp_past $stage_levels gate_above=5.52
margins hvp_past 0.2 1.9 -0.62 -0.02

# Nodes 1.84 to 4.40 V in steps of 0.64 V, node 6 at 5.04 V, GATE 1 V over NODE:
#   mim   5 - node 6's 5.04 (node 5's 4.40: 0.6 V)                            -0.04 V
#   nvt   5.5 - min(3.76, 4.40)                                               1.74 V
#   hvn   5.5 - MS's VGS 0.64 + 1.0                                           3.86 V
#   hvp   MP's VGS -max(1.0, 0.64) in stages 1 to 4, + 5.5                    4.5 V
run_levels mim_past level1=1.84 level2=2.48 level3=3.12 level4=3.76 level5=4.40 level6=5.04 \
    gate_above=1.0 vpp_early=5.0 vpp_late=5.0
margins mim_past -0.04 1.74 3.86 4.5

# Nodes 2.94 to 6.42 V in steps of 0.87 V, node 6 at 6.0 V, GATE 0.5 V over NODE, X and Y
# 0.3 V over nodes 5 and 6, VPP at 5.5 V:
#   mim   5 - node 5's 6.42 (node 6's 6.0: -1.0 V)                            -1.42 V
#   nvt   5.5 - stage 5's source min(5.55, 6.42) (stage 4's 4.68: 0.82 V),
#         the VDS |1.2 - 2.94| = 1.74 giving 3.76                             -0.05 V
#   hvn   5.5 - stage 1's MS VGS 1.74 + 0.5                                   3.26 V
#   hvp   MP's VGS -0.87 in stages 1 to 4, + 5.5                              4.63 V
run_levels nvt_past level1=2.94 level2=3.81 level3=4.68 level4=5.55 level5=6.42 level6=6.0 \
    gate_above=0.5 cx=0.3 cy=0.3 vpp_early=5.5 vpp_late=5.5
margins nvt_past -1.42 -0.05 3.26 4.63

# Let the drain-source terms lead
# Nodes -4.7 to -3.9 V in steps of 0.2 V, node 6 at -3.7 V, GATE on NODE, GA on node 6, X and Y
# 0.2 V over nodes 5 and 6, VPP at -3.7 V:
#   mim   5 - |-4.7 - 1.2| (node 2's 5.7: -0.7 V)                             -0.9 V
#   nvt   5.5 - the first native's VDS |1.2 + 4.7| (the next, 0.2: 5.3 V)     -0.4 V
#   hvn   11 - stage 1's MS VDS 5.9, below 5.5 - the VGS of 0.2               5.1 V
#   hvp   MP's VDS 0.2 and VGS -0.2: min(10.8, 5.3)                           5.3 V
run_levels vds_worst level1=-4.7 level2=-4.5 level3=-4.3 level4=-4.1 level5=-3.9 level6=-3.7 \
    gate_above=0 ga_above=0 cx=0.2 cy=0.2 vpp_early=-3.7 vpp_late=-3.7
margins vds_worst -0.9 -0.4 5.1 5.3

# Take each capacitor of the output stage just past
# Node 6's capacitor, node 6 at 5.02 V (node 5's 2.2 V: 2.8 V):
#   mim   5 - 5.02                                                            -0.02 V
#   hvn   5.5 - MXA's VGS Y - min(VPP, X) = 6.02 - 2.6                        2.08 V
#   hvp   MP5's VGS 2.2 - max(2.5, 5.02) = -2.82, + 5.5                       2.68 V
run_levels node6_cap level6=5.02
margins node6_cap -0.02 3.5 2.08 2.68

# CX = X - n5 at 5.02 V (node 6's 2.4 V: 2.6 V):
#   mim   5 - 5.02                                                            -0.02 V
#   hvn   5.5 - MXB's VGS X - min(VPP, Y) = 7.22 - 2.6                        0.88 V
#   hvp   MP6's VGS 2.4 - max(2.7, 7.22) = -4.82, + 5.5                       0.68 V
run_levels cx_cap cx=5.02
margins cx_cap -0.02 3.5 0.88 0.68

# CY = Y - n6 at 5.02 V (2.6 V):
#   mim   5 - 5.02                                                            -0.02 V
#   hvn   5.5 - MXA's VGS 7.42 - min(2.6, 3.2)                                0.68 V
run_levels cy_cap cy=5.02
margins cy_cap -0.02 3.5 0.68 4.7

# C_out = VPP - VDD, VDD 0.48 V and VPP 5.5 V (2.6 V):
#   mim   5 - |5.5 - 0.48|                                                    -0.02 V
#   hvn   5.5 - MS's VGS 0.2 + 0.3 in stage 2 to 5, and stage 1's
#         1.4 + 0.3 - 0.48 = 1.22                                             4.28 V
#   hvp   MO's VGS GA - max(n6, VPP) = 2.7 - 5.5 = -2.8, + 5.5                2.7 V
run_levels cout_cap vdd=0.48 vpp_early=5.5 vpp_late=5.5
margins cout_cap -0.02 3.5 4.28 2.7

# Take each HV nfet of the output stage just past
# MS6's VGS, GA 5.32 V over node 6 (MXA's 0.8 V: 4.7 V):
#   hvn   5.5 - (GA - min(n5, n6)) = 5.5 - (7.72 - 2.2)                       -0.02 V
#   hvp   MP6's VGS 2.4 - max(7.72, 3.2) = -5.32, + 5.5                       0.18 V
run_levels ms6 ga_above=5.32
margins ms6 2.6 3.5 -0.02 0.18

# MN6's VGS, GA 5.52 V under node 6 (4.7 V):
#   hvn   5.5 - (n6 - min(GA, n5)) = 5.5 - (2.4 + 3.12)                       -0.02 V
#   hvp   MO's VGS GA - max(n6, VPP) = -3.12 - 2.6, + 5.5                     -0.22 V
run_levels mn6 ga_above=-5.52
margins mn6 2.6 3.5 -0.02 -0.22

# MD's VGS, node 6 at -3.32 V, X 1.0 V under node 5 (1.2 V), Y 4.52 V over node 6 (1.2 V),
# VPP 1.2 V. MD's gate sits on its drain, node 5 (stage 2's MS VGS 0.5 V: 5.0 V):
#   hvn   5.5 - (n5 - min(n5, n6)) = 5.5 - 5.52                               -0.02 V
#   mim   5 - node 6's |-3.32 - 1.2| and CY's 4.52                            0.48 V
#   hvp   MP6's VGS -3.32 - max(-3.02, 1.2) = -4.52, + 5.5                    0.98 V
run_levels md level6=-3.32 cx=-1.0 cy=4.52 vpp_early=1.2 vpp_late=1.2
margins md 0.48 3.5 -0.02 0.98

# MDO's VGS, VPP at -3.12 V, X and Y at -0.5 V (MXA's VGS 2.62 V: 2.88 V). MDO's gate sits on
# node 6:
#   hvn   5.5 - (n6 - min(n6, VPP)) = 5.5 - 5.52                              -0.02 V
#   mim   5 - |VPP - VDD| = 5 - 4.32                                          0.68 V
#   hvp   stage MP's VGS -0.3, + 5.5                                          5.2 V
run_levels mdo_vgs vpp_early=-3.12 vpp_late=-3.12 cx=-2.7 cy=-2.9
margins mdo_vgs 0.68 3.5 -0.02 5.2

# MDO's and MO's VDS, VPP at 5.5 V over node 6 at -5.6 V, node 5 at -0.2 V, GA 5.55 V over
# node 6, X at -0.1 V and Y at -0.1 V:
#   hvn   11 - |n6 - VPP| = 11 - 11.1 (MS6's VGS -0.05 + 5.6: -0.05 V)        -0.1 V
#   hvp   11 - 11.1 (MP6's VGS -5.6 - max(-0.05, -0.1): -0.05 V)              -0.1 V
#   mim   5 - node 6's |-5.6 - 1.2|                                           -1.8 V
#   nvt   5.5 - stage 5's VDS |2.0 + 0.2|                                     3.3 V
run_levels mdo_vds level5=-0.2 level6=-5.6 ga_above=5.55 cx=0.1 cy=5.5 vpp_early=5.5 vpp_late=5.5
margins mdo_vds -1.8 3.3 -0.1 -0.1

# MXA's VGS, X 0.5 V under node 5 (1.7 V), Y 4.82 V over node 6 (7.22 V) (5.0 V):
#   hvn   5.5 - (Y - min(VPP, X)) = 5.5 - (7.22 - 1.7)                        -0.02 V
#   mim   5 - CY's 4.82                                                       0.18 V
run_levels mxa_vgs cx=-0.5 cy=4.82
margins mxa_vgs 0.18 3.5 -0.02 5.2

# MXB's VGS, X 4.72 V over node 5 (6.92 V), Y 1.0 V under node 6 (1.4 V) (5.0 V):
#   hvn   5.5 - (X - min(VPP, Y)) = 5.5 - (6.92 - 1.4)                        -0.02 V
#   mim   5 - CX's 4.72                                                       0.28 V
#   hvp   MP6's VGS 2.4 - 6.92, + 5.5                                         0.98 V
run_levels mxb_vgs cx=4.72 cy=-1.0
margins mxb_vgs 0.28 3.5 -0.02 0.98

# MXA's VDS, node 5 at -0.6 V, node 6 at -0.4 V, X at -8.5 V and Y at -8.2 V (MXB's 10.8 V:
# 0.2 V):
#   hvn   11 - |VPP - X| = 11 - 11.1, MXA's VGS 0.3                           -0.1 V
#   mim   5 - CX's 7.9                                                        -2.9 V
#   nvt   5.5 - stage 5's VDS |2.0 + 0.6|                                     2.9 V
#   hvp   11 - MP6's VDS |GA - X| = 11 - 8.4                                  2.6 V
run_levels mxa_vds level5=-0.6 level6=-0.4 cx=-7.9 cy=-7.8
margins mxa_vds -2.9 2.9 -0.1 2.6

# MXB's VDS, the same with X at -8.2 V and Y at -8.5 V (MXA's 10.8 V: 0.2 V):
#   hvn   11 - |VPP - Y| = 11 - 11.1                                          -0.1 V
#   mim   5 - CY's 8.1                                                        -3.1 V
#   hvp   MO's VGS -0.1 - 2.6 = -2.7, + 5.5                                   2.8 V
run_levels mxb_vds level5=-0.6 level6=-0.4 cx=-7.6 cy=-8.1
margins mxb_vds -3.1 2.9 -0.1 2.8

# Take each HV pfet of the output stage just past
# MP6's VGS, node 5 at 3.0 V, X 4.92 V over it (7.92 V), Y 0.3 V over node 6 (MP4's -1.0 V:
# 4.5 V):
#   hvp   n6 - max(GA, X) = 2.4 - 7.92, + 5.5                                 -0.02 V
#   mim   5 - CX's 4.92                                                       0.08 V
#   hvn   5.5 - MXB's VGS 7.92 - min(2.6, 2.7)                                0.18 V
run_levels mp6_vgs level5=3.0 cx=4.92 cy=0.3
margins mp6_vgs 0.08 3.5 0.18 -0.02

# MP6's VDS, nodes 5 and 6 at 2.4 V, GA 5.4 V over them, X 5.7 V and Y 5.5 V under them, VPP at
# 2.4 V (MP4's VGS: 5.1 V):
#   hvp   11 - |GA - X| = 11 - 11.1, MP6's VGS -5.4                           -0.1 V
#   hvn   5.5 - MS6's VGS 5.4                                                 0.1 V
#   mim   5 - CX's 5.7                                                        -0.7 V
run_levels mp6_vds level5=2.4 ga_above=5.4 cx=-5.7 cy=-5.5 vpp_early=2.4 vpp_late=2.4
margins mp6_vds -0.7 3.5 0.1 -0.1

# MO's VGS, GA 2.4 V under node 6 (0 V), VPP at 5.52 V (MP6's VGS: 4.7 V):
#   hvp   GA - max(n6, VPP) = -5.52, + 5.5                                    -0.02 V
#   mim   5 - |5.52 - 1.2|                                                    0.68 V
#   hvn   5.5 - MN6's VGS 2.4 - min(0, 2.2)                                   3.1 V
run_levels mo_vgs ga_above=-2.4 vpp_early=5.52 vpp_late=5.52
margins mo_vgs 0.68 3.5 3.1 -0.02

# Judge the ratings only while VPP is at most band_vpp_max
# Node 4 sits at -0.5 V and GATE on NODE, node 6 at 4.5 V, and VPP steps from 5.59 V to 5.61 V
# at 1000 T, 20 mV either side of 5.6 V. From 300 to 400 T (band_in) or from 1100 to 1200 T
# (band_out), node 5 rises by 2.82 V from 2.2 V to 5.02 V, 5.52 V over node 4:
#   mim   5 - node 5's 5.02                                                   -0.02 V
#   nvt   5.5 - stage 5's VDS 5.52                                            -0.02 V
#   hvn   5.5 - stage 5's MS VGS GATE - min(n4, n5) = 5.52                    -0.02 V
#   hvp   stage 4's MP VGS n4 - max(GATE, n5) = -5.52, + 5.5                  -0.02 V
# Without the stress the margins are
#   mim   5 - node 6's 4.5                                                    0.5 V
#   nvt   5.5 - stage 5's VDS 2.7                                             2.8 V
#   hvn   5.5 - stage 5's MS VGS 2.7                                          2.8 V
#   hvp   stage 4's MP VGS -2.7, + 5.5                                        2.8 V
# so band_out's judged margins must stay there while its whole run's fall to -0.02 V.
band="level4=-0.5 level6=4.5 gate_above=0 stress5=2.82 vpp_early=5.59 vpp_late=5.61 band_at=1000"
run_levels band_in $band stress_from=300 stress_to=400
margins band_in -0.02 -0.02 -0.02 -0.02
run_levels band_out $band stress_from=1100 stress_to=1200
for kind in mim nvt hvn hvp; do near band_out ${kind}_margin_open_v -0.02 0.001; done
near band_out mim_margin_v 0.5 0.001
for kind in nvt hvn hvp; do near band_out ${kind}_margin_v 2.8 0.001; done
finish
