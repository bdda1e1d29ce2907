#!/bin/bash
# Stage study run
# usage: benches/study/stage_run.sh CANDIDATE CORNER
# Runs benches/stage.spice at 45 uA on one candidate of benches/study/candidates.spice, renamed
# pump_stage, and prints its drop, returned charge and junction figure.
set -e
cand=$1 corner=$2
cd "$(dirname "$0")/../.." && mkdir -p build/study
deck=build/study/stage_$cand.$corner.sp
{ tclsh <<TCL
source tool/lib/ngspice.tcl
array set C {tt_27 {tt 27 nom nom} ss_120 {ss 120 high high} ff_m40 {ff -40 low low}}
lassign \$C($corner) p t r c
puts "stage study $cand $corner"
puts [ngspice::header [dict create name $corner process \$p temp \$t res \$r cap \$c]]
puts ".param vdd=1.2 iload=45e-6 cload=10e-12 fclk=100e6 vref=0.6"
TCL
  awk -v c="$cand" '/^\.param ext/ { print } $1 == ".subckt" && $2 == c { on = 1; $2 = "pump_stage" } on { print } on && $1 == ".ends" { on = 0 }' benches/study/candidates.spice
  tail -n +2 benches/stage.spice | sed "s#\$ROOT#$PWD#"; } > $deck
ngspice -b $deck > ${deck%.sp}.log 2>&1
echo "$cand $corner $(grep -a '^q_rev_fc\|^q_gap_fc\|^vms_drop_mv\|^body_fwd_mv' ${deck%.sp}.log | awk '{printf "%s=%.1f ", $1, $3}')"
