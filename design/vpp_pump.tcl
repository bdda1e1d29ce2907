# Designer's choices for vpp_pump: what the sizing tool (tool/pumpsize.tcl, issues 3 to 5) takes
# as given, each with its reason. Sizes live in design/vpp_pump.params; this file holds choices.
namespace eval design {
    variable choice [dict create]

    # Five Wu-Chang stages (architecture 1; the thesis, section 2, figure 5).
    dict set choice stages 5

    # Transfer switch MS: nfet_g5v0d10v5 in deep n-well, not pfet_g5v0d10v5.
    # - Topology: the auxiliary pair ties MS's gate to the previous node (off) or the next node
    #   (on). The next node is the highest voltage in reach, so only an NMOS is turned on by it;
    #   a PMOS would need a gate below both of its terminals, which the pair cannot give.
    # - Body effect at the fifth stage: the isolated p-well is tied to the previous node, so
    #   MS's source-body bias is at most its own forward drop at every stage; the same device in
    #   the substrate would see Vsb = 5 V there and lose its overdrive (the native diode, which
    #   does sit in the substrate, has about 0.7 V of threshold at 5 V: design review DR-03).
    # - On-resistance: with 2 VDD of gate drive and Vsb near 0 the NMOS carries 45 uA at 100 MHz
    #   with W = 4 um, L = 0.5 um. A PMOS of the same drive needs about 3.5 times the width (Ron.W
    #   at VGS 2.4 V and VSB 0, tt_27: 9856 against 2848 Ohm.um, build/tables/tt_27/switch_ron.tsv
    #   of `make tables`) and so 3.5 times the gate charge, which the pair takes from the next
    #   node every cycle. A wider MS drops
    #   less but returns more charge in the non-overlap gaps (below): the stage bench weighs both.
    # - Well spacing: one deep n-well a stage holds MS and MN in its p-well and MP in its n-well
    #   ring; the deep n-well and ring sit at the next node, which is never below the p-well
    #   (the previous node), so neither junction forward-biases in regulation.
    # Auxiliary pair: in each non-overlap gap NODE sits one VDD above PREV and one below NEXT,
    # so MN and MP both conduct and MS, whose gate still holds the next node's level, conducts
    # back from NODE into PREV until MN has pulled its gate down. So MN is made the stronger of
    # the two (W 8 um against MP's 2 um), and clkgen's non-overlap must stay within the stage
    # bench's gap (a fiftieth of the period): the stage bench's q_rev_fc and q_gap_fc.
    dict set choice switch sky130_fd_pr__nfet_g5v0d10v5
    dict set choice switch_body pwell_at_previous_node
    dict set choice ring_body  dnwell_at_next_node

    # Pumping capacitor: MIM between met3 (bottom plate, to the clock phase, whose driver takes
    # the plate's substrate parasitic) and met4 (top plate, to the pumped node, so alpha stays
    # near 1). The kit's generator allows at most 30 x 30 um a unit: 1.8 pF.
    dict set choice capacitor sky130_fd_pr__cap_mim_m3_1
    dict set choice cap_top_plate node

    # Start-up diode MD: native nfet_05v0_nvt in the substrate, L >= 1 um (architecture 1).
    dict set choice diode sky130_fd_pr__nfet_05v0_nvt

    # --- Sizing rules of `pumpsize size` (tool/lib/size.tcl): the constants it takes as given.
    # Lengths: the 5 V devices (MS, MN, MP) at nfet_g5v0d10v5's and pfet_g5v0d10v5's minimum L,
    # for the least on-resistance and gate charge; the native diodes at 1 um, the plan's minimum
    # (architecture 1: nfet_05v0_nvt, L >= 1 um).
    dict set choice hv_l_um 0.5
    dict set choice native_l_um 1.0
    # The kit's largest MIM unit: sky130_fd_pr__cap_mim_m3_1_defaults, wmax 30.0 and lmax 30.0
    # ($PDK_ROOT/sky130A/libs.tech/magic/sky130A.tcl); a stage holds one unit, C_out whole units.
    dict set choice cap_unit_max_um 30.0
    # Output stage (DR-03): MO and MD6 each conduct on one phase of two, so at 45 uA each peaks at
    # 90 uA. A peak of 5 uA per um of width keeps the native in moderate inversion, where its drop
    # still grows slowly with current; beyond, it grows by about 0.1 V a doubling (tt_27, 5 V body
    # bias: 0.80 V at 0.1 uA/um, 0.89 at 1, 1.01 at 5, 1.11 at 10, 1.30 at 20;
    # build/tables/tt_27/native_drop.tsv of `make tables`).
    dict set choice native_j_max_a_per_um 5e-6
    # Reach: at the corner's 10 uA load the equations' output must clear the trip point by more
    # than what they leave out: the switches' forward drop (stage bench, extracted, 45 uA: at most
    # 81 mV a stage, docs/pump_stage.md; about 18 mV at 10 uA, 90 mV in five stages) and the
    # ripple below the trip (the ripple row's 50 mV at most). 0.2 V covers both with room.
    dict set choice reach_margin_v 0.2
    # Line step: the supply's step down, from row line's about ("shift of the regulated output
    # when the supply steps down by 200 mV"); the limits file has the figure only in words.
    dict set choice line_step_v 0.2
    # Output capacitor: sized for 70 % of the ripple row's max, leaving room for the ripple
    # prediction's error (row predict_ripple allows 20 %) and the trip budget's share (DR-08).
    dict set choice ripple_fraction 0.7
    # MS: half of stage_drop's max for its resistive drop 2 I R_on; the other half is margin for
    # what that model leaves out (the gate drive sagging with NEXT, the extracted wiring) and for
    # the fifteen-corner run beyond the three CI corners.
    dict set choice drop_fraction 0.5
    # The two phases' non-overlap gap and edge, each a fiftieth of the period: the stage bench's
    # (benches/stage.spice) and what clkgen must meet (signoff/pending, unbuilt:cell:clkgen). A
    # transfer then has half a period less a gap and two edges: 4.4 ns at 100 MHz.
    dict set choice clock_gap_fraction 0.02
    dict set choice clock_edge_fraction 0.02
    # MS's fingers at most 10 um wide, so that a stage's devices stay under its 30 um capacitor.
    dict set choice ms_finger_max_um 10.0
    # The auxiliary pair and the start-up diode in proportion to MS (hand design: MS 4, MN 8,
    # MP 2, MD 4 um): MN twice MS and MP half of it, so that MN wins over MP in the non-overlap
    # gaps (the auxiliary pair above; the stage bench's q_rev_fc); MD as wide as MS, which sets
    # the node's initial voltage at enable.
    dict set choice mn_ratio 2.0
    dict set choice mp_ratio 0.5
    dict set choice md_ratio 1.0

    # --- Overrides of sizes that `pumpsize size` computes: PARAM -> {value reason}, PARAM as
    # cell.key of design/vpp_pump.params (e.g. pump_stage.ms_w {4.0 "why"}). Applied after
    # sizing and printed with their reasons; one without a reason or of an unknown key is an error.
    variable override [dict create]

    # --- Estimates the sizing tool takes as inputs until its sizing (issue 5) takes them from
    # its device tables (`make tables`) or sizes them; each with where it comes from.
    variable estimate [dict create]

    # Top-plate parasitic ratio alpha = C/(C + C_par): the plan's figure (architecture 1).
    dict set estimate alpha 0.95
    # Phase plan (architecture 1): a decision acts on the next rising edge at the earliest, and no
    # decision taken in one phase gates the other phase of the same cycle: n_burst = 2. The loop's
    # response, from the transfer to the gated clock, is two periods.
    dict set estimate decision_gates_same_cycle 0
    dict set estimate loop_delay_periods 2
    # Divider: FB = VPP / 8.8 against VREF (architecture 1), 20 MOhm in all (DR-11, DR-14).
    dict set estimate divider_gain 8.8
    dict set estimate divider_r_ohm 20e6
    # Comparator: 16.5 uW at 100 MHz in a review probe (architecture 1, DR-11): 165 fJ a decision,
    # clocked every cycle; input-referred offset sigma sized by Pelgrom to 5 mV (DR-08).
    dict set estimate comparator_e_j 165e-15
    dict set estimate comparator_sigma_v 5e-3
    # Clock drivers' own switched capacitance, both phases: a taper of 8 driving three 1.8 pF
    # plates a phase has about 5.4 pF / 7 = 0.77 pF a phase of inner gates and drains.
    dict set estimate c_drive_f 1.5e-12
    # Bottom-plate parasitic of one stage capacitor: CLK to VSS in the extracted pump_stage,
    # 21.5 fF (signoff pex of pump_stage, this session).
    dict set estimate c_bottom_plate_f 21.5e-15
    # Soft start (architecture 1): CLK/4, CLK/2, then CLK, each step a fixed count of cycles of
    # the step's own clock, set by clkgen's counter (not sized yet): 16 cycles.
    dict set estimate soft_start_divisors {4 2 1}
    dict set estimate soft_start_cycles 16
    # Trip budget (DR-08): the extreme of 40 mismatch samples is about 2.2 sigma.
    dict set estimate trip_sigmas 2.2
}

