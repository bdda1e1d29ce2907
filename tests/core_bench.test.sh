#!/usr/bin/env bash
# Open and start bench tests
set -u
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"
. tests/bench_lib.sh
use_core
net=$PWD/build/netlist/pump_core.spice

# Run both benches on stand-in cells
# run_both NAME NAME=VALUE... starts NAME_start and NAME_open with the stand-ins' parameters set
# over these defaults: no kick, and the kicks and the dip outside both windows on. The cells are
# pump_core's wiring, $stage and $out, or none when cells is empty.
defaults="vdd=1.2 step=0.2 step1=0.2 gate_above=0.3 pw_below=0.3 nw_above=0.45
    a_prev=0 a_at=100 a_gate=0 a_pw=0 a_nw=0 b_prev=0 b_at=100 b_gate=0 b_pw=0 b_nw=0
    d_prev=1.6 d_gate=0 d_pw=1.0 d_nw=-1.0 n_at=100 n_drop=0
    out_step=0.2 ga_above=0.3 out_pw_below=0.4 x_above=0.5 y_above=0.7 out_nw_above=1.3
    o_at=150 o_node=0 o_ga=0 o_x=0 o_y=0 o_pw=0 o_nw=0 o_vpp=0
    p_at=1460 p_node=0 p_ga=0 p_x=0 p_y=0 p_pw=0 p_nw=0 p_vpp=0 dip_d=4.9"
stage=$cases/kick_stage.spice
out=$cases/kick_out.spice
cells=yes
run_both() {
    local name=$1 kv k bench line=".param"; shift
    local -A p
    for kv in $defaults "$@"; do p[${kv%%=*}]=${kv#*=}; done
    for k in "${!p[@]}"; do line+=" $k=${p[$k]}"; done
    for bench in start open; do
        run_deck "${name}_$bench" benches/$bench.spice \
            ".param iload=10e-6 cload=10e-12 fclk=100e6 vref=0.6" "$line" \
            ${cells:+".include $core" ".include $stage" ".include $out"}
    done
}

# Compare the forward figures of both windows with their hand values
# start_and_steady NAME PW NW DNW SUB NATIVE WORST for the start bench, then the same six for the
# open bench's steady window, all in mV.
start_and_steady() {
    local name=$1 kind; shift
    for kind in pw nw dnw sub native; do near ${name}_start start_fwd_${kind}_mv "$1" 1; shift; done
    near ${name}_start start_fwd_mv "$1" 1; shift
    for kind in pw nw dnw sub native; do near ${name}_open fwd_${kind}_mv "$1" 1; shift; done
    near ${name}_open body_fwd_mv "$1" 1
}

# Run the schematic's pump_core at tt
# It must pass the well check and print every figure. Its copy with pump_out's p-well net named
# PWELL must not. The open run starts first, because it is the longest (about 90 s against 15 s
# for stand-ins).
well_line="carries only the bench's diodes"
open_figures="vout_open ripple_open_mv fwd_pw_mv fwd_nw_mv fwd_dnw_mv fwd_sub_mv fwd_native_mv
    body_fwd_mv mim_margin_v nvt_margin_v hvn_margin_v hvp_margin_v mim_margin_open_v
    nvt_margin_open_v hvn_margin_open_v hvp_margin_open_v"
start_figures="vout_start start_fwd_pw_mv start_fwd_nw_mv start_fwd_dnw_mv start_fwd_sub_mv
    start_fwd_native_mv start_fwd_mv"
for bench in open start; do
    run_deck schematic_$bench benches/$bench.spice \
        ".param vdd=1.2 iload=10e-6 cload=10e-12 fclk=100e6 vref=0.6" ".include $net"
    says_not schematic_$bench "$well_line"
done
every_figure() {
    local name=$1 figs=$2 f
    if need "$name" $figs; then
        ok "$name: printed every figure"
        for f in $figs; do note "     $f = $(figure "$name" $f)"; done
    else bad "$name: printed every figure"; fi
}
later every_figure schematic_open "$open_figures"
later every_figure schematic_start "$start_figures"
misnamed=$tmp/pump_core_pwell.spice
sed -e '/^\.subckt pump_out /,/^\.ends/ { s/ PW / PWELL /g; s/ PW / PWELL /g }' "$net" > "$misnamed"
if grep -q "^XMS PREV GA NODE PWELL " "$misnamed" && ! sed -n '/^\.subckt pump_out /,/^\.ends/p' "$misnamed" | grep -q " PW "; then
    run_deck schematic_pwell benches/start.spice \
        ".param vdd=1.2 iload=10e-6 cload=10e-12 fclk=100e6 vref=0.6" ".include $misnamed"
    says schematic_pwell "$well_line"
    none schematic_pwell start_fwd_mv "pump_out with its p-well named PWELL"
else bad "schematic_pwell: pump_core could not be made"; fi

# Levels of the stand-ins
# tests/cases/bench/kick_stage.spice steps NODE step above PREV and puts GATE gate_above over
# NODE, PW pw_below under min(PREV, NODE) and NW nw_above over max(NODE, NEXT). By default
# (step 0.2 V) stage k has PREV = 1.2 + 0.2 (k - 1) V, NODE = PREV + 0.2, NEXT = PREV + 0.4,
# GATE = PREV + 0.5, PW = PREV - 0.3 and NW = PREV + 0.85, so every stage has
#   p-well     PW - PREV = -0.3,  PW - NODE = -0.5,  PW - GATE = -0.8          worst -300 mV
#   n-well     GATE - NW = -0.35, NODE - NW = -0.65, NEXT - NW = -0.45        worst -350 mV
#   deep well  PW - NW = -0.3 - 0.4 - 0.45                                    -1150 mV
#   substrate  -NW, highest in stage 1: -(1.2 + 0.85)                         -2050 mV
#   native     -NODE of stage 1                                               -1400 mV
# tests/cases/bench/kick_out.spice puts node 6 at n5 + 0.2 = 2.4 V, GA 0.3 V over it (2.7 V) and
# its PW 0.4 V under n5 (1.8 V). VPP's level L is 4 V to 1399 T and 5 V from 1400 T, and X, Y
# and its NW sit 0.5, 0.7 and 1.3 V over L. Its terms are then
#   p-well     PW - n5 = -0.4, PW - n6 = -0.6, PW - GA = -0.9, PW - VPP = 1.8 - L,
#              VPP - X = -0.5, VPP - Y = -0.7
#   n-well     GA - NW = 1.4 - L, X - NW = -0.8, Y - NW = -0.6, n6 - NW = 1.1 - L, VPP - NW = -1.3
#   deep well  PW - NW = 0.5 - L, VPP - NW = -1.3
#   substrate  -NW = -1.3 - L
# all below the stages' own. A kick adds its values at its peak: the stage's to the nets of the
# stage whose PREV sits at a_prev or b_prev, stage 1's node drop to node 1 and every later node,
# and the output stage's o_ kick (at 150 T, L = 4 V) or p_ kick (1460 T, L = 5 V) to its nets.
# While node 1 sits below VDD, stage 1's PW and NW follow it, and stage 1 gives
#   native -n1, deep well PW - NW = -(0.3 + 0.2 + 0.45) = -0.95 V, substrate -NW = -(n1 + 0.65).

# Kicks and dips outside the windows
# Every run but sub_worst kicks stage 3 (PREV 1.6 V) by PW +1 V and NW -1 V at 252.5 T, just after
# the start bench's run (2 + 200 + 50 = 252 T), and at 1399.5 T, just before the open bench's
# steady window (1400 T). VPP dips by 4.9 V at both.
#   PW - PREV -0.3 + 1 = 0.7 V, GATE - NW -0.35 + 1 = 0.65 V, PW - NW -1.15 + 2 = 0.85 V,
#   -NW -(1.6 + 0.85) + 1 = -1.45 V, PW - VPP 1.8 - 4 + 4.9 = 2.7 V at 252.5 T and
#   1.8 - 4.5 + 4.9 = 2.2 V at 1399.5 T
# Each is above what the ported cases below read, so a window that takes them in reads too high.

# Kick in the start bench's window
# Stage 2 (PREV 1.4 V) GATE -1 V at 251.5 T, just inside:
#   PW - GATE -0.8 + 1 = 0.2 V                                                200 mV
# Stage 4 (PREV 1.8 V) NW -0.7 V at 240 T:
#   GATE - NW -0.35 + 0.7 = 0.35 V                                            350 mV
#   PW - NW -1.15 + 0.7 = -0.45 V                                             -450 mV
# Node 1 drops by 1.5 V at 250 T: native -(1.4 - 1.5) = 0.1 V                 100 mV
#   substrate -(-0.1 + 0.65) = -0.55 V, above stage 4's -(1.8 + 0.85) + 0.7   -550 mV
# start_fwd_mv takes the n-well's 350 mV. The steady window reads the levels above and takes the
# p-well's -300 mV.
# VPP rises by 0.2 V at 251.75 T, half of it at the run's end (252 T), so vout_start is 4.1 V.
# The steady window holds VPP at 5 V from 1400 to 1500 T with triangles of +0.2 V (2 T wide,
# 1450 T), +30 mV (1 T, 1494 T) and -10 mV (1 T, 1497 T):
#   vout_open      5 + (0.5 x 2 x 0.2 + 0.5 x 1 x 0.03 - 0.5 x 1 x 0.01) / 100 = 5.0021 V
#   ripple_open_mv over 1490 to 1500 T, 5030 - 4990 = 40 mV
run_both enable a_prev=1.4 a_at=251.5 a_gate=-1.0 b_prev=1.8 b_at=240 b_nw=-0.7 n_at=250 n_drop=1.5 \
    o_at=251.75 o_vpp=0.2
start_and_steady enable 200 350 -450 -550 100 350  -300 -350 -1150 -2050 -1400 -300
near enable_start vout_start 4.1 0.002
near enable_open vout_open 5.0021 0.0005
near enable_open ripple_open_mv 40 1

# Kick in the steady window
# Stage 5 (PREV 2.0 V) PW +0.55 V at 1400.5 T, just inside:
#   PW - PREV -0.3 + 0.55 = 0.25 V                                            250 mV
# Stage 1 (PREV 1.2 V) NW -0.75 V at 1499 T:
#   GATE - NW -0.35 + 0.75 = 0.4 V                                            400 mV
#   PW - NW -1.15 + 0.75 = -0.4 V                                             -400 mV
# Node 1 drops by 1.7 V at 1420 T: native -(1.4 - 1.7) = 0.3 V                300 mV
#   substrate -(-0.3 + 0.65) = -0.35 V                                        -350 mV
# body_fwd_mv takes the n-well's 400 mV, and the start bench the p-well's -300 mV.
run_both steady a_prev=2.0 a_at=1400.5 a_pw=0.55 b_prev=1.2 b_at=1499 b_nw=-0.75 n_at=1420 n_drop=1.7
start_and_steady steady -300 -350 -1150 -2050 -1400 -300  250 400 -400 -350 300 400

# Let the deep well lead in the start bench and the native diodes in steady state
# Stage 5 PW +0.9 V and NW -0.9 V at 100 T:
#   PW - PREV -0.3 + 0.9 = 0.6 V                                              600 mV
#   GATE - NW -0.35 + 0.9 = 0.55 V                                            550 mV
#   PW - NW -1.15 + 0.9 + 0.9 = 0.65 V                                        650 mV
#   -NW -(2.0 + 0.85) + 0.9 = -1.95 V                                         -1950 mV
# Stage 2 GATE +0.45 V at 1410 T: GATE - NW -0.35 + 0.45 = 0.1 V               100 mV
# Node 1 drops by 1.55 V at 1499 T: native 0.15 V, deep well -0.95 V and
#   substrate -(-0.15 + 0.65) = -0.5 V                                        150, -950, -500 mV
run_both dnw_native a_prev=2.0 a_at=100 a_pw=0.9 a_nw=-0.9 b_prev=1.4 b_at=1410 b_gate=0.45 \
    n_at=1499 n_drop=1.55
start_and_steady dnw_native 600 550 650 -1950 -1400 650  -300 100 -950 -500 150 150

# Let the native diodes lead in the start bench and the deep well in steady state
# Node 1 drops by 1.65 V at 10 T: native 0.25 V, deep well -0.95 V and
#   substrate -(-0.25 + 0.65) = -0.4 V                                        250, -950, -400 mV
# Stage 4 GATE -0.7 V at 30 T: PW - GATE -0.8 + 0.7 = -0.1 V                  -100 mV
# Stage 1 PW +0.9 V and NW -0.9 V at 1450 T gives 600, 550 and 650 mV as above, and
#   -NW -2.05 + 0.9 = -1.15 V                                                 -1150 mV
run_both native_dnw a_prev=1.2 a_at=1450 a_pw=0.9 a_nw=-0.9 b_prev=1.8 b_at=30 b_gate=-0.7 \
    n_at=10 n_drop=1.65
start_and_steady native_dnw -100 -350 -950 -400 250 250  600 550 650 -1150 -1400 650

# Let the substrate lead in both windows
# With vdd 0.1 V, step -0.05 V, gate_above 0 and nw_above -0.1 V, stage k has PREV = 0.15 - 0.05 k,
# NODE = PREV - 0.05, NEXT = PREV - 0.1, GATE = NODE, PW = NODE - 0.3 and NW = NODE - 0.1:
#   p-well     PW - PREV = -0.35, PW - NODE = PW - GATE = -0.3                -300 mV
#   n-well     GATE - NW = NODE - NW = 0.1, NEXT - NW = -0.05                 100 mV
#   deep well  PW - NW = -0.2                                                 -200 mV
#   substrate  -NW, highest in stage 5: -(-0.15 - 0.1) = 0.25                 250 mV
#   native     -NODE of stage 5 = -(0.1 - 5 x 0.05) = 0.15                    150 mV
# The output stage steps by -0.05 V as well (node 6 at -0.2 V), so its terms stay below: PW - n6
# = -0.4 V, VPP - NW = -1.3 V. The well check needs NW - PW = 0.2 V to reach vdd/2 = 0.05 V,
# and it does.
run_both sub_worst vdd=0.1 step=-0.05 step1=-0.05 gate_above=0 nw_above=-0.1 out_step=-0.05 \
    d_pw=0 d_nw=0 dip_d=0
start_and_steady sub_worst -300 100 -200 250 150 250  -300 100 -200 250 150 250

# Let each of the output stage's terms lead its kind in both windows
# Each run kicks one set of nets at 150 T (L = 4 V) and another at 1460 T (L = 5 V). Without the
# leading term, the figure would fall to the runner-up named in brackets.
# PW +2.6 V and GA +2.9 V at 150 T:
#   PW - n5 -0.4 + 2.6 = 2.2 V (PW - n6 2.0 V)                                2200 mV
#   GA - NW -2.6 + 2.9 = 0.3 V (stages -0.35 V)                               300 mV
#   PW - NW -3.5 + 2.6 = -0.9 V (stages -1.15 V)                              -900 mV
# VPP -3.5 V and Y +0.8 V at 1460 T:
#   PW - VPP 1.8 - 5 + 3.5 = 0.3 V (stages -0.3 V)                            300 mV
#   Y - NW -0.6 + 0.8 = 0.2 V (stages -0.35 V)                                200 mV
run_both pw_ga o_pw=2.6 o_ga=2.9 p_vpp=-3.5 p_y=0.8
start_and_steady pw_ga 2200 300 -900 -2050 -1400 2200  300 200 -1150 -2050 -1400 300

# GA -1.4 V and X +1.2 V at 150 T:
#   PW - GA -0.9 + 1.4 = 0.5 V (stages -0.3 V)                                500 mV
#   X - NW -0.8 + 1.2 = 0.4 V (stages -0.35 V)                                400 mV
# PW +3.6 V and GA +3.9 V at 1460 T:
#   PW - n5 -0.4 + 3.6 = 3.2 V (PW - n6 3.0 V)                                3200 mV
#   GA - NW -3.6 + 3.9 = 0.3 V (stages -0.35 V)                               300 mV
#   PW - NW -4.5 + 3.6 = -0.9 V (stages -1.15 V)                              -900 mV
run_both ga_x o_ga=-1.4 o_x=1.2 p_pw=3.6 p_ga=3.9
start_and_steady ga_x 500 400 -1150 -2050 -1400 500  3200 300 -900 -2050 -1400 3200

# VPP -2.5 V and Y +0.8 V at 150 T:
#   PW - VPP 1.8 - 4 + 2.5 = 0.3 V (stages -0.3 V)                            300 mV
#   Y - NW -0.6 + 0.8 = 0.2 V (stages -0.35 V)                                200 mV
# GA -1.4 V and X +1.2 V at 1460 T give 500 and 400 mV as above.
run_both vpp_y o_vpp=-2.5 o_y=0.8 p_ga=-1.4 p_x=1.2
start_and_steady vpp_y 300 200 -1150 -2050 -1400 300  500 400 -1150 -2050 -1400 500

# Node 6 +3.2 V and Y -1.2 V at 150 T:
#   n6 - NW 1.1 - 4 + 3.2 = 0.3 V (stages -0.35 V; stage 5's NW follows n6)   300 mV
#   VPP - Y -0.7 + 1.2 = 0.5 V (stages -0.3 V)                                500 mV
# VPP +1.5 V at 1460 T:
#   VPP - X -0.5 + 1.5 = 1.0 V (VPP - Y 0.8 V)                                1000 mV
#   VPP - NW -1.3 + 1.5 = 0.2 V, both n-well and deep well (stages -0.35 V
#   and -1.15 V)                                                              200 mV
run_both node_y o_node=3.2 o_y=-1.2 p_vpp=1.5
start_and_steady node_y 500 300 -1150 -2050 -1400 500  1000 200 200 -2050 -1400 1000

# VPP +1.5 V at 150 T gives 1000, 200 and 200 mV as above.
# NW -4.5 V and node 6 -0.8 V at 1460 T:
#   -NW -6.3 + 4.5 = -1.8 V (stages -2.05 V)                                  -1800 mV
#   Y - NW -0.6 + 4.5 = 3.9 V (X - NW 3.7 V)                                  3900 mV
#   VPP - NW -1.3 + 4.5 = 3.2 V (PW - NW 0 V)                                 3200 mV
#   PW - n6 -0.6 + 0.8 = 0.2 V (stages -0.3 V)                                200 mV
#   Node 6 at 1.6 V puts stage 5's NW at n5 + 0.45 (GATE - NW -0.15 V, PW - NW -0.95 V).
run_both vpp_nw o_vpp=1.5 p_nw=-4.5 p_node=-0.8
start_and_steady vpp_nw 1000 200 200 -2050 -1400 1000  200 3900 3200 -1800 -1400 3900

# NW -3.5 V and node 6 -0.8 V at 150 T:
#   -NW -5.3 + 3.5 = -1.8 V, Y - NW -0.6 + 3.5 = 2.9 V, VPP - NW -1.3 + 3.5 = 2.2 V and
#   PW - n6 0.2 V                                                             -1800, 2900, 2200, 200 mV
# Node 6 +4.2 V and Y -1.2 V at 1460 T:
#   n6 - NW 1.1 - 5 + 4.2 = 0.3 V and VPP - Y 0.5 V                           300, 500 mV
run_both nw_node o_nw=-3.5 o_node=-0.8 p_node=4.2 p_y=-1.2
start_and_steady nw_node 200 2900 2200 -1800 -1400 2900  500 300 -1150 -2050 -1400 500

# Misname a well net of a stand-in
# The bench's diode then makes its own net, which follows its neighbour through the diode, so
# NW - PW stays far below vdd/2 = 0.6 V and no figure may be printed. The output stage's NW
# floats up to VPP through the diode of its second p-well, so the check must hold it to VPP too.
# These runs leave out VPP's dips, after which a floating NW would sit high over VPP for a while.
says_not enable_open "$well_line"
says_not enable_start "$well_line"
for cell in stage out; do
    for well in PW NW; do
        name=${cell}_${well,,}_misnamed
        eval "from=\$$cell"
        sed "s/^B${well,,} $well /B${well,,} ${well}ELL /" "$from" > "$tmp/$name.spice"
        if grep -q "^B${well,,} ${well}ELL " "$tmp/$name.spice"; then
            eval "$cell=\$tmp/\$name.spice"
            run_both $name dip_d=0
            eval "$cell=\$from"
            says ${name}_open "$well_line"
            says ${name}_start "$well_line"
            none ${name}_open vout_open "$cell stand-in without $well"
            none ${name}_open body_fwd_mv "$cell stand-in without $well"
            none ${name}_start start_fwd_mv "$cell stand-in without $well"
            none ${name}_start vout_start "$cell stand-in without $well"
        else bad "$name: stand-in could not be made"; fi
    done
done

# Run the benches without their cells
cells=""
run_both nocell
none nocell_open vout_open
none nocell_start vout_start
finish
