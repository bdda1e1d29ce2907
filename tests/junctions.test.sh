#!/usr/bin/env bash
# Junction model tests
set -u
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"
. tests/bench_lib.sh

# List the capacitance diodes and their AC run, used at 30 C and at 120 C
cap_devices=(
    "vc_pw cpw 0 dc 0 ac 1" "dc_pw cpw 0 pw2dn_plain area=100e-12 pj=40e-6"
    "vc_ps cps 0 dc 0 ac 1" "dc_ps cps 0 ps2dn_plain area=100e-12 pj=40e-6"
    "vc_pd cpd 0 dc 0 ac 1" "dc_pd cpd 0 pd2nw_plain area=100e-12 pj=40e-6"
)
cap_run=(
    "ac lin 1 1e6 1e6"
    "let c_pw2dn = imag(-i(vc_pw))/(2*pi*1e6)" "let c_ps2dn = imag(-i(vc_ps))/(2*pi*1e6)"
    "let c_pd2nw = imag(-i(vc_pd))/(2*pi*1e6)"
    "print c_pw2dn c_ps2dn c_pd2nw" ".endc"
)

# Bias each plain model and the kit's p-well diode
# Every diode has area 100 um2 (100e-12 m2) and perimeter 40 um at 30 C, the models' tnom. The
# forward ones sit at 0.5 V from anode to cathode, the reverse one at -0.5 V, and each AC one at
# 0 V with 1 V of AC at 1 MHz.
run_deck models benches/junctions.spice \
    ".temp 30" \
    "vf_pw fpw 0 0.5" "df_pw fpw 0 pw2dn_plain area=100e-12 pj=40e-6" \
    "vf_ps fps 0 0.5" "df_ps fps 0 ps2dn_plain area=100e-12 pj=40e-6" \
    "vf_pd fpd 0 0.5" "df_pd fpd 0 pd2nw_plain area=100e-12 pj=40e-6" \
    "vr_pw rpw 0 -0.5" "dr_pw rpw 0 pw2dn_plain area=100e-12 pj=40e-6" \
    "${cap_devices[@]}" \
    "vk_um kum 0 0.5" "xk_um kum 0 sky130_fd_pr__model__parasitic__diode_pw2dn area=100 perim=40" \
    "vk_m km 0 0.5" "xk_m km 0 sky130_fd_pr__model__parasitic__diode_pw2dn area=100e-12 perim=40e-6" \
    "vk_fwd kfwd 0 0.8" "xk_fwd kfwd 0 sky130_fd_pr__model__parasitic__diode_pw2dn area=100 perim=40" \
    "vk_rev krev 0 -0.8" "xk_rev krev 0 sky130_fd_pr__model__parasitic__diode_pw2dn area=100 perim=40" \
    ".control" "set num_threads=1" "op" \
    "let i_pw2dn = -i(vf_pw)" "let i_ps2dn = -i(vf_ps)" "let i_pd2nw = -i(vf_pd)" \
    "let i_pw2dn_reverse = -i(vr_pw)" "let i_kit_um = -i(vk_um)" "let i_kit_m = -i(vk_m)" \
    "let i_kit_forward = -i(vk_fwd)" "let i_kit_reverse = -i(vk_rev)" \
    "print i_pw2dn i_ps2dn i_pd2nw i_pw2dn_reverse i_kit_um i_kit_m i_kit_forward i_kit_reverse" \
    "${cap_run[@]}"

# Compare each current with I = (is A + jsw P)(exp(V / (n Vt)) - 1)
# At 303.15 K, Vt = 1.380649e-23 x 303.15 / 1.602177e-19 = 26.1234 mV and n Vt = 1.0791 x 26.1234
# = 28.1898 mV, so exp(0.5 / 0.0281898) - 1 = exp(17.7369) - 1 = 5.0471e7.
#   pw2dn  1.4693e-5 x 100e-12 + 7.41e-12 x 40e-6 = 1.4693e-15 + 2.964e-16 = 1.7657e-15 A
#          x 5.0471e7 = 8.912e-8 A
#   ps2dn  6.1049e-5 x 100e-12 + 8.1115e-10 x 40e-6 = 6.1049e-15 + 3.2446e-14 = 3.8551e-14 A
#          x 5.0471e7 = 1.9457e-6 A
#   pd2nw  4.21e-6 x 100e-12 + 4.94e-12 x 40e-6 = 4.21e-16 + 1.976e-16 = 6.186e-16 A
#          x 5.0471e7 = 3.122e-8 A
# The smaller of the two terms is 16 % of its sum or more, so 2 % catches a dropped term.
near models i_pw2dn 8.912e-8 1.8e-9
near models i_ps2dn 1.9457e-6 3.9e-8
near models i_pd2nw 3.122e-8 6.2e-10

# Check that the reverse-biased junction passes almost nothing
# At -0.5 V the diode passes 1.7657e-15 x (exp(-17.7369) - 1), about -1.8e-15 A, and gmin's
# 1e-12 S another -5e-13 A. A swapped anode and cathode would pass the forward 8.9e-8 A.
near models i_pw2dn_reverse 0 1e-12

# Compare each zero-bias capacitance with cjo A + cjsw P
# At tt the kit's sw_pw_dnw_cj = 3.824e-4, sw_dnw_sub_cj = 7.743e-5 and sw_nw_pw_cj = 9e-5 F/m2,
# and every sw_func_*_cj is 1. With tlevc=1, ngspice 45 scales cjo by 1 + cta (T - 27 C) and cjsw
# by 1 + ctp (T - 27 C), from its own reference temperature and not from tnom, so at 30 C the
# area term grows by 3 cta and the perimeter term by 3 x 0.0008 = 0.0024:
#   pw2dn  3.824e-14 x 1.0048471 + 1.4972e-14 x 1.0024 = 3.842535e-14 + 1.500793e-14 = 5.343328e-14 F
#   ps2dn  7.743e-15 x 1.0048471 + 3.26656e-14 x 1.0024 = 7.780531e-15 + 3.274400e-14 = 4.052453e-14 F
#   pd2nw  9e-15 x 1.00495 + 2.3288e-14 x 1.0024 = 9.04455e-15 + 2.334389e-14 = 3.238844e-14 F
# The smaller term is 19 % of its sum or more, and the tolerance is 0.1 %.
near models c_pw2dn 5.343328e-14 5.3e-17
near models c_ps2dn 4.052453e-14 4e-17
near models c_pd2nw 3.238844e-14 3.2e-17

# Compare the capacitances at 120 C
# The area term grows by 93 cta and the perimeter term by 93 ctp = 93 x 0.0008 = 0.0744:
#   pw2dn  cta 0.0016157: 3.824e-14 x 1.1502601 + 1.4972e-14 x 1.0744
#          = 4.398595e-14 + 1.608592e-14 = 6.007187e-14 F
#   ps2dn  cta 0.0016157: 7.743e-15 x 1.1502601 + 3.26656e-14 x 1.0744
#          = 8.906464e-15 + 3.509592e-14 = 4.400238e-14 F
#   pd2nw  cta 0.00165: 9e-15 x 1.15345 + 2.3288e-14 x 1.0744
#          = 1.038105e-14 + 2.502063e-14 = 3.540168e-14 F
# With cta and ctp swapped ps2dn would give 8.319079e-15 + 3.757394e-14 = 4.589302e-14 F (4.3 %
# more), and pd2nw with cta negative 7.61895e-15 + 2.502063e-14 = 3.263958e-14 F (7.8 % less).
# The tolerance is 0.1 %.
run_deck models_120 benches/junctions.spice \
    ".temp 120" \
    "${cap_devices[@]}" \
    ".control" "set num_threads=1" "${cap_run[@]}"
near models_120 c_pw2dn 6.007187e-14 6e-17
near models_120 c_ps2dn 4.400238e-14 4.4e-17
near models_120 c_pd2nw 3.540168e-14 3.5e-17

# Record the kit's own p-well diode at the same point
# sky130_fd_pr__model__parasitic__diode_pw2dn has the same is and jsw per um2 and um, but in
# ngspice 45 its forward current comes in steps of 2^-16 A = 1.52588e-5 A with area in um2, and
# only gmin's current flows with area in m2. Each must still be off the hand value 8.912e-8 A by
# more than ten times. Once a kit gives the hand value, this fails, and the benches can use the
# kit's diode in place of pw2dn_plain.
kit_off() {
    local fig=$1 units=$2 v; v=$(figure models "$fig")
    if ! is_number "$v"; then bad "models: $fig = '$v', not a number"; return; fi
    awk -v v="$v" 'BEGIN { h = 8.912e-8; exit !(v > 10 * h || v < h / 10) }' \
        && ok "models: kit pw2dn at 0.5 V, $units: $fig = $v A, over ten times off 8.912e-8 A" \
        || bad "models: kit pw2dn at 0.5 V, $units: $fig = $v A, within ten times of 8.912e-8 A"
}
later kit_off i_kit_um "area in um2"
later kit_off i_kit_m "area in m2"

# Check the kit diode's polarity where it conducts
# At 0.8 V, far above its 1.52588e-5 A steps, the current must flow into the anode (the first
# terminal), and at -0.8 V stay below one step. The steps make 0.5 V and 0.6 V useless here: at
# 0.6 V a DC sweep gives one step and an operating point with these other diodes none.
kit_forward() {
    local v; v=$(figure models i_kit_forward)
    note "     kit pw2dn at 0.8 V: i_kit_forward = $v A"
    is_number "$v" && awk -v v="$v" 'BEGIN { exit !(v > 1e-4) }' \
        && ok "models: kit pw2dn at 0.8 V passes $v A into its anode" \
        || bad "models: kit pw2dn at 0.8 V passes '$v' A, not over 1e-4 A into its anode"
}
later kit_forward
near models i_kit_reverse 0 1.5e-5
finish
