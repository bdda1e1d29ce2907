#!/usr/bin/env bash
# Magic wrapper tests
set -u
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"
pass=0 failed=0
tmp=$(mktemp -d); trap 'rm -rf "$tmp"' EXIT
. tests/slots.sh
slots_in "$tmp/slots"

# Run one case
# A failing case must also print PATTERN, so that a missing tool or file fails for its own reason
# and not for the one under test.
check() {  # check NAME EXPECT(0|1) PATTERN COMMAND...
    local name=$1 want=$2 pattern=$3; shift 3
    local out; out=$(slot "$@" 2>&1); local got=$?
    [ "$got" -ne 0 ] && got=1
    if [ "$got" -ne "$want" ]; then
        failed=$((failed+1)); echo "FAIL $name (exit $got, wanted $( [ "$want" -eq 0 ] && echo 0 || echo non-zero))"
    elif [ -n "$pattern" ] && ! grep -Eq -- "$pattern" <<<"$out"; then
        failed=$((failed+1)); echo "FAIL $name (exit $got as wanted, but no line matches '$pattern')"
    else pass=$((pass+1)); echo "ok   $name"; fi
}

# Check the wrapper on small generators
c=tests/cases/layout
check "good generator passes"              0 '^run_magic: good drawn' layout/run_magic.sh $c/good.tcl good
check "Tcl error before success line fails" 1 'invalid command name "no_such_command_in_magic"' layout/run_magic.sh $c/tcl_error.tcl tcl_error
check "no success line fails"               1 'did not finish \(exit 0\); last line: drawing;' layout/run_magic.sh $c/no_done.tcl no_done
check "success line of another cell fails"  1 'did not finish \(exit 0\); last line: layout: DONE good;' layout/run_magic.sh $c/good.tcl other
check "missing generator fails"             1 '^run_magic: no generator' layout/run_magic.sh $c/absent.tcl absent

# Run pump_stage.tcl without its parameter file
mkdir -p "$tmp/layout" "$tmp/design" "$tmp/tool/kits"
cp layout/run_magic.sh layout/draw.tcl layout/pump_stage.tcl "$tmp/layout/"
cp tool/kits/sky130.tcl "$tmp/tool/kits/"
check "pump_stage without params fails" 1 'no readable design/vpp_pump.params' sh -c "cd '$tmp' && layout/run_magic.sh layout/pump_stage.tcl pump_stage"
# Run the generator without the wrapper
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
check "pump_stage alone without params exits non-zero" 1 'no readable design/vpp_pump.params' sh -c "cd '$tmp' && magic -dnull -noconsole -rcfile '$rc' layout/pump_stage.tcl </dev/null"

# Run pump_stage.tcl on bad parameter files
grep -v 'ms_w' design/vpp_pump.params > "$tmp/design/vpp_pump.params"
check "pump_stage with ms_w missing fails" 1 'pump_stage has no ms_w' sh -c "cd '$tmp' && layout/run_magic.sh layout/pump_stage.tcl pump_stage"
echo "garbled {" > "$tmp/design/vpp_pump.params"
check "pump_stage with garbled params fails" 1 'vpp_pump.params has no entry pump_stage' sh -c "cd '$tmp' && layout/run_magic.sh layout/pump_stage.tcl pump_stage"

grep -v 'sel_w' design/vpp_pump.params > "$tmp/design/vpp_pump.params"
check "pump_stage with sel_w missing fails" 1 'pump_stage has no sel_w' sh -c "cd '$tmp' && layout/run_magic.sh layout/pump_stage.tcl pump_stage"
sed 's/^\( *cap_units *\)2$/\13/' design/vpp_pump.params > "$tmp/design/vpp_pump.params"
check "pump_stage with three capacitor units fails" 1 'cap_units = 3: the stage draws one or two capacitor units' sh -c "cd '$tmp' && layout/run_magic.sh layout/pump_stage.tcl pump_stage"

# Run pump_stage.tcl on bad kit files
# The generator reads the source and drain extent from the kit file beside it, as the schematic
# writer does, and stops if the kit's generator draws another.
stage() { sh -c "cd '$tmp' && layout/run_magic.sh layout/pump_stage.tcl pump_stage && grep '^pump_stage: width_um' build/layout/pump_stage.magic.log"; }
kits=tests/cases/kit
cp design/vpp_pump.params "$tmp/design/"
rm "$tmp/tool/kits/sky130.tcl"
check "pump_stage without the kit file fails" 1 'no readable kit file .*/tool/kits/sky130\.tcl' stage
cp $kits/no_extent.tcl "$tmp/tool/kits/sky130.tcl"
check "pump_stage with no sd_extent_um fails" 1 'sky130\.tcl gives no sd_extent_um' stage
cp $kits/garbled_extent.tcl "$tmp/tool/kits/sky130.tcl"
check "pump_stage with a garbled sd_extent_um fails" 1 "gives sd_extent_um as '0\.29um', no positive number" stage
cp $kits/just_past_extent.tcl "$tmp/tool/kits/sky130.tcl"
check "pump_stage with sd_extent_um 0.2 nm off the drawn 0.29 fails" 1 \
    'nfet_g5v0d10v5: source/drain diffusion drawn 0\.290, 0\.290 um past the gate, not the sd_extent_um = 0\.2902' stage
cp $kits/within_extent.tcl "$tmp/tool/kits/sky130.tcl"
check "pump_stage with sd_extent_um 0.05 nm off the drawn 0.29 passes" 0 '^pump_stage: width_um' stage
cp tool/kits/sky130.tcl "$tmp/tool/kits/"

# Draw MS with three fingers, whose inner regions are checked too, and refuse two
# Three fingers of 2.705 um fit under the PREV jumper, where 4.055 / 3 would not.
sed -e 's/^\( *ms_w *\).*$/\18.115/' -e 's/^\( *ms_nf *\).*$/\13/' design/vpp_pump.params > "$tmp/design/vpp_pump.params"
check "pump_stage with MS of three fingers passes" 0 '^pump_stage: width_um' stage
cp $kits/just_past_extent.tcl "$tmp/tool/kits/sky130.tcl"
check "pump_stage with MS of three fingers at 0.2 nm off fails on all three regions" 1 \
    'drawn 0\.290, 0\.290, 0\.290 um past the gate, not the sd_extent_um = 0\.2902' stage
cp tool/kits/sky130.tcl "$tmp/tool/kits/"
sed -e 's/^\( *ms_w *\).*$/\18.110/' -e 's/^\( *ms_nf *\).*$/\12/' design/vpp_pump.params > "$tmp/design/vpp_pump.params"
check "pump_stage with MS of two fingers fails" 1 'ms_nf = 2: an even MS would put nf/2 \+ 1 regions on PREV' stage

# Draw one capacitor unit
# One unit is half the width of two (the second unit's met3 abuts the first's) at the same
# height, and the wells are the same. The two-unit figures come from the committed sizes.
cp design/vpp_pump.params "$tmp/design/"
two=$(slot sh -c "cd '$tmp' && layout/run_magic.sh layout/pump_stage.tcl pump_stage >/dev/null && grep '^pump_stage: width_um' build/layout/pump_stage.magic.log")
read -r w2 h2 < <(sed -n 's/^pump_stage: width_um = \([0-9.]*\) height_um = \([0-9.]*\) .*/\1 \2/p' <<<"$two")
w1=$(awk -v w="${w2:-}" 'BEGIN { if (w == "") print "none"; else printf "%.3f", w / 2 }')
sed 's/^\( *cap_units *\)2$/\11/' design/vpp_pump.params > "$tmp/design/vpp_pump.params"
check "pump_stage with one capacitor unit is half as wide as with two ($w1 um)" 0 "pump_stage: width_um = ${w1//./\\.} height_um = ${h2//./\\.}" \
    sh -c "cd '$tmp' && layout/run_magic.sh layout/pump_stage.tcl pump_stage && grep '^pump_stage:' build/layout/pump_stage.magic.log"

# Check the wells file against a hand calculation
# The p-well hole runs from the deep n-well's left edge X0 = 3.315 plus nwell.6's 1.03 (4.345)
# through MS (0.34 in, 1.08 wide), MWA (0.30 on, 1.08), the tap (0.37, 0.41), MWB (0.37, 1.08)
# and MN (0.30, 1.08) to 0.34 past MN: 4.345 + 0.34 + 1.08 + 0.30 + 1.08 + 0.37 + 0.41 + 0.37 +
# 1.08 + 0.30 + 1.08 + 0.34 = 11.095, so 6.750 um wide. It is the deep n-well's height
# 12.125 - 1.275 = 10.85 less 2 x 1.03, so 8.790 um tall: 6.75 x 8.79 = 59.3325 um2 and
# 2 x (6.75 + 8.79) = 31.08 um. The n-well band holds MP and two selectors (0.33 in, 1.08 + 0.30 +
# 1.08 + 0.30 + 1.08) and the ring tap (0.27 + 0.205 + 0.315), so X1 = 11.095 + 4.96 = 16.055.
# The ring reaches 0.40 outside the deep n-well: 2.915 to 16.455 (13.54 um) by 0.875 to 12.525
# (11.65 um), so 157.741 um2 and 50.38 um.
# The run is made in the copy, because the other test scripts read build/layout meanwhile.
cp design/vpp_pump.params "$tmp/design/"
wells=build/layout/pump_stage.wells.spice
check "pump_stage writes its wells as the hand calculation gives them" 0 \
    '^\.param pw_area=5\.933250e-11 pw_perim=3\.108000e-05 dnw_area=1\.577410e-10 dnw_perim=5\.038000e-05$' \
    sh -c "cd '$tmp' && layout/run_magic.sh layout/pump_stage.tcl pump_stage >/dev/null && head -n 1 $wells | grep -q '^\* generated by layout/pump_stage.tcl' && cat $wells"

# Leave out the n-well band beside the p-well
# The wells check must then refuse to measure the p-well, and no wells file may be left behind.
cp design/vpp_pump.params "$tmp/design/"
sed '/rect nwell \$hole_x2 \$hy1/d' layout/pump_stage.tcl > "$tmp/layout/pump_stage.tcl"
check "pump_stage without the n-well band fails its wells check" 1 'is not closed by n-well along' \
    sh -c "cd '$tmp' && layout/run_magic.sh layout/pump_stage.tcl pump_stage || { test ! -e build/layout/pump_stage.wells.spice && exit 1; echo 'a stale wells file is left'; }"
cp layout/pump_stage.tcl "$tmp/layout/"

# Run pump_stage.tcl without the shared procedures
cp design/vpp_pump.params "$tmp/design/"
rm "$tmp/layout/draw.tcl"
check "pump_stage without draw.tcl fails" 1 'couldn.t read file ".*/draw\.tcl"' \
    sh -c "cd '$tmp' && layout/run_magic.sh layout/pump_stage.tcl pump_stage"
check "pump_stage alone without draw.tcl exits non-zero" 1 'couldn.t read file ".*/draw\.tcl"' \
    sh -c "cd '$tmp' && magic -dnull -noconsole -rcfile '$rc' layout/pump_stage.tcl </dev/null"
cp layout/draw.tcl "$tmp/layout/"

# Run pump_out.tcl on its own sizes
# The sizes are the test's own (tests/cases/layout/pump_out.params), so that the wells' hand
# calculation below holds whatever make size writes.
po=$tmp/pump_out
mkdir -p "$po/layout" "$po/design" "$po/tool/kits"
cp layout/run_magic.sh layout/draw.tcl layout/pump_out.tcl "$po/layout/"
cp tool/kits/sky130.tcl "$po/tool/kits/"
sizes=tests/cases/layout/pump_out.params
size() {  # size KEY VALUE: the test's sizes with one value replaced
    sed "s/^\( *$1 *\).*$/\1$2/" $sizes > "$po/design/vpp_pump.params"
}
draw_out() { sh -c "cd '$po' && layout/run_magic.sh layout/pump_out.tcl pump_out && grep '^pump_out: width_um' build/layout/pump_out.magic.log"; }

cp $sizes "$po/design/vpp_pump.params"
check "pump_out is 76.720 x 31.965 um" 0 'pump_out: width_um = 76\.720 height_um = 31\.965' draw_out
grep -v 'boost_w' $sizes > "$po/design/vpp_pump.params"
check "pump_out with boost_w missing fails" 1 'pump_out has no boost_w' draw_out
sed 's/^\( *mx_w *\).*$/\1two/' $sizes > "$po/design/vpp_pump.params"
check "pump_out with a garbled mx_w fails" 1 'pump_out mx_w is no number' draw_out
size cap_units 3
check "pump_out with three capacitor units fails" 1 'cap_units = 3: the output stage draws one or two capacitor units' draw_out
size cap_units 1
check "pump_out with one capacitor unit is 44.860 um wide" 0 'pump_out: width_um = 44\.860 height_um = 31\.965' draw_out

# Split only MO, into the fingers that mo_nf gives
size mn_w 10.000
check "pump_out with MN at 10.000 um (one finger) passes" 0 '^pump_out: width_um' draw_out
size mn_w 10.005
check "pump_out with MN at 10.005 um fails" 1 'mn_w = 10\.005 is wider than the 10\.0 um finger, and only MO is split' draw_out
size ms_w 10.005
check "pump_out with MS at 10.005 um fails, one finger in the schematic" 1 'ms_w = 10\.005 is wider than the 10\.0 um finger, and only MO is split' draw_out
size mo_w 14.005
check "pump_out with MO at 14.005 um fails, two fingers off the grid" 1 'mo_w / mo_nf = 7\.0025 is off the 5 nm grid' draw_out
size mo_nf 1
check "pump_out with MO of 14 um in one finger fails" 1 'mo_w / mo_nf = 14\.000 um is wider than the 10\.0 um finger' draw_out
grep -v 'mo_nf' $sizes > "$po/design/vpp_pump.params"
check "pump_out with mo_nf missing fails" 1 'pump_out has no mo_nf' draw_out
size mo_nf 0
check "pump_out with no MO finger fails" 1 'mo_nf = 0 is no finger count' draw_out
size mo_nf 1.5
check "pump_out with half a finger fails" 1 'mo_nf = 1\.5 is no finger count' draw_out
sed -e 's/^\( *mo_w *\).*$/\113.500/' -e 's/^\( *mo_nf *\).*$/\13/' $sizes > "$po/design/vpp_pump.params"
check "pump_out with MO in three fingers of 4.5 um passes" 0 '^pump_out: width_um' draw_out

# Land the PREV jumper (y = 4.675) on CX's bottom plate
# CX's met3 reaches 0.2 um past the MIM, whose bottom is at 1.765 um, so the via2's met3
# (0.165 um above the jumper) fits in a CX 2.875 um tall and not in one 5 nm shorter.
size boost_l 2.875
check "pump_out with CX 2.875 um tall passes" 0 '^pump_out: width_um' draw_out
size boost_l 2.870
check "pump_out with CX 2.870 um tall fails" 1 'the PREV jumper \(y = 4\.675\) misses CX.s bottom plate' draw_out

# Move the PREV/VPP track 5 nm closer to NODE than met2.2 allows
cp $sizes "$po/design/vpp_pump.params"
sed 's/set y_low \[grid \[expr {$y_node + $track}\]\]/set y_low [grid [expr {$y_node + $track - 0.005}]]/' \
    layout/pump_out.tcl > "$po/layout/pump_out.tcl"
check "pump_out with PREV 5 nm too close to NODE fails" 1 'the met2 tracks NODE \(y = 1\.975\) and PREV \(y = 2\.470\) run too close' draw_out
cp layout/pump_out.tcl "$po/layout/"

# Check the wells file against a hand calculation
# The deep n-well runs from X0 = 1.275 to X1 = 23.295 and from Y0 = 1.275 to Y1 = 12.125, as in
# pump_stage, and the holes from Y0 + 1.03 = 2.305 to Y1 - 1.03 = 11.095 (8.790 um). PW runs from
# 2.305 through MD, MS, MWA, the tap, MWB, MN and MDO (0.34 + 1.08 + 0.30 + 1.08 + 0.30 + 1.08 +
# 0.37 + 0.41 + 0.37 + 1.08 + 0.30 + 1.08 + 0.30 + 1.08 + 0.34 = 9.51) to 11.815, so 83.5929 um2
# and 36.60 um. The band holds MP and MO of two 7 um fingers (0.33 + 1.08 + 0.30 + 1.87 + 0.33),
# so PWX starts at 15.725 and holds MXA, its tap and MXB (0.34 + 1.08 + 0.37 + 0.41 + 0.37 +
# 1.08 + 0.34 = 3.99): 35.0721 um2 and 25.56 um. The ring reaches 0.40 outside the deep n-well,
# 22.82 x 11.65 um, so 265.853 um2 and 68.94 um.
wells=build/layout/pump_out.wells.spice
check "pump_out writes its wells as the hand calculation gives them" 0 \
    '^\.param out_pw_area=8\.359290e-11 out_pw_perim=3\.660000e-05 out_pwx_area=3\.507210e-11 out_pwx_perim=2\.556000e-05 out_dnw_area=2\.658530e-10 out_dnw_perim=6\.894000e-05$' \
    sh -c "cd '$po' && layout/run_magic.sh layout/pump_out.tcl pump_out >/dev/null && head -n 1 $wells | grep -q '^\* generated by layout/pump_out.tcl' && cat $wells"

# Leave out the n-well band between the two p-well holes
sed '/rect nwell \$hole_x2 \$hy1 \$holex_x1 \$hy2/d' layout/pump_out.tcl > "$po/layout/pump_out.tcl"
check "pump_out without the band between PW and PWX fails its wells check" 1 'is not closed by n-well along' \
    sh -c "cd '$po' && layout/run_magic.sh layout/pump_out.tcl pump_out || { test ! -e $wells && exit 1; echo 'a stale wells file is left'; }"
cp layout/pump_out.tcl "$po/layout/"

# Run pump_core.tcl on bad parameter files
# The sizes are read before any subcell, so these cases need no GDS.
core() { sh -c "cd '$tmp' && layout/run_magic.sh layout/pump_core.tcl pump_core"; }
core_log() { core && grep '^pump_core: C_out' "$tmp/build/layout/pump_core.magic.log"; }
cp layout/pump_core.tcl "$tmp/layout/"
grep -v 'cout_units' design/vpp_pump.params > "$tmp/design/vpp_pump.params"
check "pump_core with cout_units missing fails" 1 'pump_core has no cout_units' core
sed 's/^\( *cout_units *\).*$/\10/' design/vpp_pump.params > "$tmp/design/vpp_pump.params"
check "pump_core with no output capacitor unit fails" 1 'cout_units = 0 is no unit count' core
sed 's/^\( *cout_units *\).*$/\12.5/' design/vpp_pump.params > "$tmp/design/vpp_pump.params"
check "pump_core with half a unit fails" 1 'cout_units = 2\.5 is no unit count' core
sed 's/^\( *cout_w *\).*$/\130.005/' design/vpp_pump.params > "$tmp/design/vpp_pump.params"
check "pump_core with cout_w 5 nm past the kit's 30 um fails" 1 "cout_w = 30\.005 is outside the kit's" core
sed 's/^\( *cout_l *\).*$/\11.995/' design/vpp_pump.params > "$tmp/design/vpp_pump.params"
check "pump_core with cout_l 5 nm under the kit's 2 um fails" 1 "cout_l = 1\.995 is outside the kit's" core
sed 's/^\( *cout_plate *\).*$/\1vss/' design/vpp_pump.params > "$tmp/design/vpp_pump.params"
check "pump_core with the plate on vss fails" 1 'cout_plate = vss: only a bottom plate on vdd is drawn' core
grep -v 'cout_plate' design/vpp_pump.params > "$tmp/design/vpp_pump.params"
check "pump_core with cout_plate missing fails" 1 'pump_core has no cout_plate' core

# Run pump_core.tcl without its subcells, and with a GDS that holds another cell
cp design/vpp_pump.params "$tmp/design/"
rm -f "$tmp/build/layout/pump_stage.gds" "$tmp/build/layout/pump_out.gds"
check "pump_core without pump_stage.gds fails" 1 'no readable build/layout/pump_stage\.gds' core
mkdir -p "$tmp/build/layout"
cp build/layout/pump_stage.gds "$tmp/build/layout/"
check "pump_core without pump_out.gds fails" 1 'no readable build/layout/pump_out\.gds' core
cp build/layout/pump_stage.gds "$tmp/build/layout/pump_out.gds"
check "pump_core with a pump_out.gds of another cell fails" 1 'build/layout/pump_out\.gds holds no cell pump_out' core
rm -f "$tmp/build/layout/pump_out.gds"

# Count the units inside the block either side of its room
cp build/layout/pump_stage.gds build/layout/pump_out.gds "$tmp/build/layout/"
sed 's/^\( *cout_units *\).*$/\121/' design/vpp_pump.params > "$tmp/design/vpp_pump.params"
check "pump_core with 21 units puts none below the block" 0 'C_out 21 units, room for 21 in the block, 0 below it' core_log
sed 's/^\( *cout_units *\).*$/\122/' design/vpp_pump.params > "$tmp/design/vpp_pump.params"
check "pump_core with 22 units puts one below the block" 0 'C_out 22 units, room for 21 in the block, 1 below it' core_log

# Place a pump_out whose VPP is still the met2 track
cp design/vpp_pump.params "$tmp/design/"
sed 's/^\( *VPP  \)metal4 \[list .*$/\1metal2 [list [expr {$W - $tag}] [expr {$y_low - $v1_m2_y}] $W [expr {$y_low + $v1_m2_y}]] \\/' \
    layout/pump_out.tcl > "$po/layout/pump_out.tcl"
cp design/vpp_pump.params "$po/design/"
sh -c "cd '$po' && layout/run_magic.sh layout/pump_out.tcl pump_out" > /dev/null 2>&1 &&
    cp "$po/build/layout/pump_out.gds" "$tmp/build/layout/"
check "pump_core with pump_out's VPP on met2 fails" 1 'pump_out labels VPP on metal2, not on metal4' core
cp layout/pump_out.tcl "$po/layout/"

# Fail a run in which nothing passed
echo "$pass passed, $failed failed"
[ "$pass" -gt 0 ] || echo "FAIL no check passed"
[ "$failed" -eq 0 ] && [ "$pass" -gt 0 ]
