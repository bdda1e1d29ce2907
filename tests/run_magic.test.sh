#!/usr/bin/env bash
# Magic wrapper tests
set -u
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"
pass=0 failed=0
# Run one case
# A failing case must also print PATTERN, so that a missing tool or file fails for its own reason
# and not for the one under test.
check() {  # check NAME EXPECT(0|1) PATTERN COMMAND...
    local name=$1 want=$2 pattern=$3; shift 3
    local out; out=$("$@" 2>&1); local got=$?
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
tmp=$(mktemp -d); trap 'rm -rf "$tmp"' EXIT
mkdir -p "$tmp/layout" "$tmp/design"
cp layout/run_magic.sh layout/pump_stage.tcl "$tmp/layout/"
check "pump_stage without params fails" 1 'no readable design/vpp_pump.params' sh -c "cd '$tmp' && layout/run_magic.sh layout/pump_stage.tcl pump_stage"
# Run the generator without the wrapper
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
check "pump_stage alone without params exits non-zero" 1 'no readable design/vpp_pump.params' sh -c "cd '$tmp' && magic -dnull -noconsole -rcfile '$rc' layout/pump_stage.tcl </dev/null"

# Run pump_stage.tcl on bad parameter files
grep -v 'ms_w' design/vpp_pump.params > "$tmp/design/vpp_pump.params"
check "pump_stage with ms_w missing fails" 1 'pump_stage has no ms_w' sh -c "cd '$tmp' && layout/run_magic.sh layout/pump_stage.tcl pump_stage"
echo "garbled {" > "$tmp/design/vpp_pump.params"
check "pump_stage with garbled params fails" 1 'vpp_pump.params has no entry pump_stage' sh -c "cd '$tmp' && layout/run_magic.sh layout/pump_stage.tcl pump_stage"

echo "$pass passed, $failed failed"
[ "$failed" -eq 0 ]
