#!/bin/bash
# Chain study run
# usage: benches/study/run.sh NAME CORNER RAMP V1..V5 [EDGE_DIV GAP_DIV PERIODS]
# Prints the worst forward bias of each junction kind in mV, from enable (to 1.02 us) and in the
# last 100 periods, and the average output then. Runs go to build/study/.
cd "$(dirname "$0")/../.." && mkdir -p build/study
name=$1 corner=$2 ramp=$3; shift 3; vars="$1 $2 $3 $4 $5"; shift 5
n=${name}_$corner
tclsh benches/study/chain_study.tcl $corner "$vars" 10 $ramp build/study/$n.sp ${1:-50} ${2:-50} ${3:-700} 2>build/study/$n.gen && ngspice -b build/study/$n.sp > build/study/$n.log 2>&1
line=$(printf "%-4s %-7s" $name $corner)
for k in pw nw dnw sub native; do for w in enable steady; do
  v=$(grep -a "^${k}_$w " build/study/$n.log | awk '{print $3}'); line="$line $(python3 -c "print('%5.0f' % (float('${v:-nan}')*1000))")"; done; done
echo "$line $(grep -a '^vout ' build/study/$n.log | awk '{print $3}')"
