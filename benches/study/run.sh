#!/bin/bash
# Chain study run
# usage: [ILOAD_UA=45] benches/study/run.sh NAME CORNER RAMP V1..V5 [EDGE_DIV GAP_DIV PERIODS]
# Prints the worst forward bias of each junction kind in mV, from enable (to 50 periods after the
# ramp, and at least 252 periods) and in the last 100 periods, and the average output then. A
# second line gives the time of each kind's enable peak in ns and the worst of them. Each run
# goes to a folder of its own under build/study/.
cd "$(dirname "$0")/../.." || exit 1
name=$1 corner=$2 ramp=$3; shift 3; vars="$1 $2 $3 $4 $5"; shift 5
iload=${ILOAD_UA:-10}
n=${name}_$corner; [ "$iload" = 10 ] || n=${n}_${iload}u
dir=build/study/$n
mkdir -p $dir
rm -f $dir/chain.sp $dir/chain.log

# Write and run the deck
echo "run $n" >&2
tclsh benches/study/chain_study.tcl $corner "$vars" $iload $ramp $dir/chain.sp ${1:-50} ${2:-50} ${3:-700} 2>$dir/chain.gen \
    && ngspice -b $dir/chain.sp > $dir/chain.log 2>&1
[ -s $dir/chain.gen ] && cat $dir/chain.gen >&2

# Print the figures and the peak times
python3 benches/study/figures.py "$name" "$corner" $dir/chain.log
