#!/usr/bin/env bash
# Stage capacitance test
set -u
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"
. tests/bench_lib.sh
net=$PWD/build/netlist/pump_stage.spice
params=design/vpp_pump.params
[ -s "$net" ] || stop "no $net (make netlists)"
[ -s "$params" ] || stop "no $params"

# Read the capacitor's size and unit count
read_size() {
    tclsh <<EOF
set f [open $params]; set t [read \$f]; close \$f
set d [join [lsearch -all -inline -not -regexp [split \$t \n] {^\s*#}] \n]
puts [dict get \$d pump_stage $1]
EOF
}
units=$(read_size cap_units) || stop "$params has no pump_stage cap_units"
w=$(read_size cap_w) || stop "$params has no pump_stage cap_w"
l=$(read_size cap_l) || stop "$params has no pump_stage cap_l"
[[ "$units" =~ ^[12]$ ]] || stop "cap_units = '$units', not 1 or 2"

# Measure the charge that a 1 V step on CLK moves into NODE
# Every other port is held at 0 V, so only the MIM units couple CLK to NODE. A unit written with
# MF alone would count once in ngspice and give half the charge at two units.
measure() {
    run_deck "$1" /dev/stdin ".include $2" <<'EOF'
stage capacitance
vprev prev 0 0
vnode node 0 0
vnext next 0 0
vvss vss 0 0
vclk clk 0 pwl(0 0 1n 0 2n 1 10n 1)
x1 prev node next clk vss pump_stage
.control
set num_threads=1
tran 10p 10n
meas tran q integ i(vnode) from=0 to=10n
let c_pf = 1e12*q
print c_pf
.endc
.end
EOF
}

# Compare with the kit's MIM at tt
# C = ca (W + dw)(L + dw) with ca = 2.00 fF/um2 and dw = 0.15 um: 30 x 30 um gives
# 2.00e-15 x 30.15 x 30.15 = 1.818 pF a unit.
unit=$(awk -v w="$w" -v l="$l" 'BEGIN { printf "%.4f", 2.00e-3 * (w + 0.15) * (l + 0.15) }')
want=$(awk -v u="$unit" -v n="$units" 'BEGIN { printf "%.4f", u * n }')
measure schematic "$net"
near schematic c_pf "$want" "$(awk -v w="$want" 'BEGIN { print 0.01 * w }')"

# Catch a capacitor written with MF
# The same cell with one instance of MF=2 in place of two must not pass as two units.
sed -e '/^XC2 /d' -e 's/^\(XC1 .*\)$/\1 MF=2/' "$net" > "$tmp/mf_cell.spice"
measure mf "$tmp/mf_cell.spice"
mf_short() {
    local v; v=$(figure mf c_pf)
    if [ "$units" -eq 2 ] && is_number "$v" && awk -v v="$v" -v w="$want" 'BEGIN { exit !(v < 0.6 * w) }'; then
        ok "one instance with MF=2 gives $v pF, not the $want pF of two units"
    elif [ "$units" -eq 1 ]; then
        ok "one unit a stage, no second instance to replace"
    else
        bad "one instance with MF=2 gives '$v' pF against $want pF of two units"
    fi
}
later mf_short

# Run without the cell
measure nocell /dev/null
none nocell c_pf
finish
