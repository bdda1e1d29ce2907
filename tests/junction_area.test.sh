#!/usr/bin/env bash
# Junction area test
set -u
cd "$(dirname "$0")/.."
pass=0 failed=0
ok()  { pass=$((pass+1)); echo "ok   $1"; }
bad() { failed=$((failed+1)); echo "FAIL $1"; }
finish() { echo "$pass passed, $failed failed"; [ "$failed" -eq 0 ]; }
stop() { bad "$1"; finish; exit 1; }
cases=tests/cases/junction
tmp=$(mktemp -d); trap 'rm -rf "$tmp"' EXIT

# Print one device's W, ad, as, pd and ps
# device FILE MODEL D G S B finds the device of MODEL whose pins' net names, before any '__'
# that extraction appends, are D G S B (drain and source either way round), with its
# continuation lines joined. It prints nothing unless exactly one device matches.
device() {
    awk -v model="sky130_fd_pr__$2" -v d="$3" -v g="$4" -v s="$5" -v b="$6" '
        function net(x) { sub(/__.*/, "", x); return toupper(x) }
        function flush() {
            if (line == "") return
            n = split(line, f, /[ \t]+/)
            if (n >= 6 && f[6] == model && net(f[3]) == g && net(f[5]) == b &&
                ((net(f[2]) == d && net(f[4]) == s) || (net(f[2]) == s && net(f[4]) == d))) {
                found++
                out = ""
                for (k = 7; k <= n; k++) {
                    split(f[k], kv, "=")
                    key = tolower(kv[1])
                    if (key == "w" || key == "ad" || key == "as" || key == "pd" || key == "ps") value[key] = kv[2]
                }
                out = value["w"] " " value["ad"] " " value["as"] " " value["pd"] " " value["ps"]
            }
            line = ""
        }
        /^\+/ { line = line " " substr($0, 2); next }
        { flush(); line = $0 }
        END { flush(); if (found == 1) print out }
    ' "$1"
}

# Compare five figures with hand values
# within NAME "GOT" "WANT" "TOL" passes when every figure is a number within its own TOL of its
# hand value.
within() {
    local name=$1 got=$2 want=$3 tol=$4
    if awk -v g="$got" -v w="$want" -v t="$tol" 'BEGIN {
            n = split(g, a, " "); m = split(w, b, " "); split(t, c, " ")
            if (n != 5 || m != 5) exit 1
            for (i = 1; i <= 5; i++) {
                if (a[i] !~ /^[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/) exit 1
                d = a[i] - b[i]; if (d > c[i] + 1e-9 || d < -c[i] - 1e-9) exit 1
            }
            exit 0 }'; then
        ok "$name: w ad as pd ps = $got against $want within $tol"
    else
        bad "$name: w ad as pd ps = '$got' against $want within $tol"
    fi
}

# Check the extent that extraction gives
# extent NAME "W AD AS PD PS" passes when AD/W, AS/W, PD/2 - W and PS/2 - W are the kit's 0.29 um
# within 0.1 nm (the printed five digits of ad).
extent() {
    local name=$1 got=$2
    local e; e=$(awk -v g="$got" 'BEGIN {
            if (split(g, a, " ") != 5 || a[1] <= 0) exit 1
            printf "%.5f %.5f %.5f %.5f", a[2] / a[1], a[3] / a[1], a[4] / 2 - a[1], a[5] / 2 - a[1] }') ||
        { bad "$name: no extent from '$got'"; return; }
    if awk -v e="$e" 'BEGIN { split(e, x, " "); for (i = 1; i <= 4; i++) { d = x[i] - 0.29; if (d > 1e-4 || d < -1e-4) exit 1 } }'; then
        ok "$name: extent from ad, as, pd, ps = $e um, the kit's 0.29"
    else
        bad "$name: extent from ad, as, pd, ps = $e um, not the kit's 0.29"
    fi
}

# Hand values of MS (W 4.055 um, one finger) at the kit's extent of 0.29 um
# ad = as = 4.055 x 0.29 = 1.17595 um2, pd = ps = 2 x (4.055 + 0.29) = 8.69 um.
# The schematic must carry them as written (to 1e-6). Extraction prints W to 0.01 um, so 4.055
# comes out as 4.06 and its areas and perimeters follow the rounded width: one step of 0.01 um
# in W is 0.0029 um2 of area and 0.02 um of perimeter, the tolerance on the extracted figures.
ms_hand="4.055 1.17595 1.17595 8.69 8.69"
sch_tol="1e-6 1e-6 1e-6 1e-6 1e-6"
ext_tol="0.01 0.0029 0.0029 0.02 0.02"
ms="nfet_g5v0d10v5 PREV GATE NODE PW"

# Check the comparison on written cases
# An MS line without areas, an extraction without MS and figures one step past the tolerance
# must each fail.
echo "check the comparison on its cases"
for c in sch_no_area.spice ext_no_ms.spice ext_past.spice sch_twice.spice; do
    [ -f "$cases/$c" ] || stop "no $cases/$c"
done
got=$(device "$cases/sch_no_area.spice" $ms)
[ "$(wc -w <<<"$got")" -lt 5 ] && ok "schematic MS without ad, as, pd, ps gives no figures" ||
    bad "schematic MS without ad, as, pd, ps gives '$got'"
got=$(device "$cases/ext_no_ms.spice" $ms)
[ -z "$got" ] && ok "extraction without MS gives no device" || bad "extraction without MS gives '$got'"
got=$(device "$cases/sch_twice.spice" $ms)
[ -z "$got" ] && ok "two MS devices give no device" || bad "two MS devices give '$got'"
got=$(device "$cases/ext_past.spice" $ms)
out=$(within "past" "$got" "$ms_hand" "$ext_tol")
[[ "$out" == FAIL* ]] && ok "ad 0.0030 um2 and pd 0.025 um past the hand values fail ($got)" ||
    bad "figures past the tolerance pass: $out"
out=$(extent "past" "$got")
[[ "$out" == FAIL* ]] && ok "an extent of 0.2904 um fails" || bad "an extent of 0.2904 um passes: $out"

# Extract the layout as drawn
net=build/netlist/pump_stage.spice
gds=build/layout/pump_stage.gds
[ -s "$net" ] || stop "no $net (make netlists)"
[ -s "$gds" ] || stop "no $gds (make layout)"
command -v signoff > /dev/null || stop "no signoff"
echo "extract pump_stage"
signoff extract signoff/vpp_pump.toml pump_stage --to "$tmp/extracted" --out "$tmp/log" > "$tmp/extract.log" 2>&1 ||
    { tail -n 20 "$tmp/extract.log"; stop "signoff extract failed"; }
ext=$tmp/extracted/pump_stage.spice
[ -s "$ext" ] || stop "signoff extract wrote no $ext"

# Compare MS in both views with the hand values
echo "compare MS"
sch_ms=$(device "$net" $ms)
ext_ms=$(device "$ext" $ms)
within "schematic MS" "$sch_ms" "$ms_hand" "$sch_tol"
within "extracted MS" "$ext_ms" "$ms_hand" "$ext_tol"
extent "extracted MS" "$ext_ms"

# Compare every MOS of the stage between the views
# Each extracted device must be within one step of the extracted W of the schematic's.
echo "compare every MOS"
while read -r name spec; do
    within "$name, extracted against schematic" "$(device "$ext" $spec)" "$(device "$net" $spec)" "$ext_tol"
done <<'EOF_DEVICES'
MN nfet_g5v0d10v5 GATE NODE PREV PW
MP pfet_g5v0d10v5 GATE NODE NEXT NW
MD nfet_05v0_nvt PREV PREV NODE VSS
MWA nfet_g5v0d10v5 PREV NODE PW PW
MWB nfet_g5v0d10v5 NODE PREV PW PW
MWC pfet_g5v0d10v5 NEXT NODE NW NW
MWD pfet_g5v0d10v5 NODE NEXT NW NW
EOF_DEVICES

# Compare the source and drain squares
# Magic writes no nrd or nrs, so the models' default 0.14 / W applies in the extracted view, and
# the schematic must carry the same: MS 0.14 / 4.055 = 0.0345253. The symbols' own 0.29 / W,
# 0.0715166, would differ.
echo "compare MS's squares"
squares() {
    awk '/^\+/ { line = line " " substr($0, 2); next } { if (line ~ /^XMS /) print line; line = $0 }
        END { if (line ~ /^XMS /) print line }' "$1" | grep -o "nr[ds]=[^ ]*" | tr '\n' ' ' | sed 's/ $//'
}
got=$(squares "$net")
[ "$got" = "nrd=0.0345253 nrs=0.0345253" ] && ok "schematic MS: $got, the models' 0.14 / W" ||
    bad "schematic MS: '$got', not nrd=nrs=0.0345253"
got=$(grep -ci "nr[ds]=" "$ext")
[ "$got" -eq 0 ] && ok "extracted netlist: no nrd or nrs, so the models' default applies" ||
    bad "extracted netlist: $got lines give nrd or nrs"
finish
