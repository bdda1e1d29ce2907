#!/usr/bin/env bash
# Magic wrapper tests
set -u
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"
pass=0 failed=0
check() {  # check NAME EXPECT(0|1) COMMAND...
    local name=$1 want=$2; shift 2
    "$@" >/dev/null 2>&1; local got=$?
    [ "$got" -ne 0 ] && got=1
    if [ "$got" -eq "$want" ]; then pass=$((pass+1)); echo "ok   $name"
    else failed=$((failed+1)); echo "FAIL $name (exit $got, wanted $( [ "$want" -eq 0 ] && echo 0 || echo non-zero))"; fi
}

# Check the wrapper on small generators
c=tests/cases/layout
check "good generator passes"              0 layout/run_magic.sh $c/good.tcl good
check "Tcl error before success line fails" 1 layout/run_magic.sh $c/tcl_error.tcl tcl_error
check "no success line fails"               1 layout/run_magic.sh $c/no_done.tcl no_done
check "success line of another cell fails"  1 layout/run_magic.sh $c/good.tcl other
check "missing generator fails"             1 layout/run_magic.sh $c/absent.tcl absent

# Run pump_stage.tcl without its parameter file
tmp=$(mktemp -d); trap 'rm -rf "$tmp"' EXIT
mkdir -p "$tmp/layout" "$tmp/design"
cp layout/run_magic.sh layout/pump_stage.tcl "$tmp/layout/"
check "pump_stage without params fails" 1 sh -c "cd '$tmp' && layout/run_magic.sh layout/pump_stage.tcl pump_stage"
# Run the generator without the wrapper
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
check "pump_stage alone without params exits non-zero" 1 sh -c "cd '$tmp' && magic -dnull -noconsole -rcfile '$rc' layout/pump_stage.tcl </dev/null"

# Run pump_stage.tcl on bad parameter files
grep -v 'ms_w' design/vpp_pump.params > "$tmp/design/vpp_pump.params"
check "pump_stage with ms_w missing fails" 1 sh -c "cd '$tmp' && layout/run_magic.sh layout/pump_stage.tcl pump_stage"
echo "garbled {" > "$tmp/design/vpp_pump.params"
check "pump_stage with garbled params fails" 1 sh -c "cd '$tmp' && layout/run_magic.sh layout/pump_stage.tcl pump_stage"

echo "$pass passed, $failed failed"
[ "$failed" -eq 0 ]
