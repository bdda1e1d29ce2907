#!/usr/bin/env bash
# Chain bench tests
set -u
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"
. tests/bench_lib.sh

# Run the bench on one cell file
run_bench() {
    run_deck "$1" benches/chain.spice \
        ".param vdd=1.2 iload=10e-6 cload=10e-12 fclk=100e6 vref=0.6 cout=1.8e-12" \
        ${2:+".include $2"}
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
none nocell vout_open
finish
