# vpp_pump design choices
namespace eval design {
    variable choice [dict create]

    # Use five Wu-Chang stages ("Charge Pump for Embedded Nonvolatile Memory (eNVM) in 0.13 um
    # CMOS Technology", section 2, figure 5).
    dict set choice stages 5

    # Make the transfer switch MS an nfet_g5v0d10v5 in a deep n-well, not a pfet_g5v0d10v5.
    # The auxiliary pair drives its gate to the previous node (off) or the next node (on). The next
    # node is the highest voltage at hand, so it can turn on an NMOS only, because a PMOS would need
    # a gate below both of its terminals.
    #
    # The isolated p-well is selected to the lower of the previous node and the stage's own node
    # by the cross-coupled pair MWA and MWB, so the source-body bias of MS stays within a
    # selector's drop. In the substrate MS would see Vsb = 5 V at the fifth stage and lose its
    # overdrive (the native diode, which is in the substrate, has about 0.7 V of threshold at 5 V).
    # A p-well tied to PREV forward-biases against NODE whenever NODE falls below PREV, which the
    # falling clock edge causes at start-up.
    #
    # With 2 VDD of gate drive and Vsb near 0, W = 4 um and L = 0.5 um carry 45 uA at 100 MHz. A
    # PMOS needs about 3.5 times the width for the same drive (Ron.W at VGS 2.4 V, VSB 0 and tt_27
    # is 9856 against 2848 Ohm.um in build/tables/tt_27/switch_ron.tsv of `make tables`), and so
    # 3.5 times the gate charge, which the pair takes from the next node every cycle. A wider MS
    # drops less but returns more charge in the non-overlap gaps, and the stage bench weighs both.
    #
    # One deep n-well a stage holds MS, MN and their selectors in its p-well, and MP and its
    # selectors in its n-well ring. The deep n-well, the ring and MP's n-well are one net, selected
    # to the higher of the stage's node and the next node by the pair MWC and MWD. The p-well then
    # follows the lower and the n-well the higher of their two nodes, so neither well junction
    # forward-biases by more than a selector's drop while the nodes cross.
    #
    # MN is made twice as wide as MS to pull its gate down quickly. In each non-overlap gap NODE
    # sits one VDD above PREV and one below NEXT, so MN and MP both conduct, and MS, whose gate
    # still holds the next node's level, conducts back into PREV until MN has pulled its gate down.
    # The clkgen non-overlap must stay within the stage bench's gap of a fiftieth of the period for
    # the same reason (stage bench q_rev_fc and q_gap_fc).
    dict set choice switch sky130_fd_pr__nfet_g5v0d10v5
    dict set choice switch_body pwell_selected_low
    dict set choice ring_body  dnwell_selected_high

    # Put the MIM top plate (met4) on the pumped node, so that alpha stays near 1. The bottom plate
    # (met3) goes to the clock phase, whose driver takes its substrate parasitic. The kit's
    # generator allows at most 30 x 30 um (1.8 pF) a unit.
    dict set choice capacitor sky130_fd_pr__cap_mim_m3_1
    dict set choice cap_top_plate node

    # Start-up diode MD, native in the substrate with L of at least 1 um
    dict set choice diode sky130_fd_pr__nfet_05v0_nvt

    # Sizing constants of pumpsize size

    # The 5 V devices (MS, MN, MP) are drawn at the minimum L of nfet_g5v0d10v5 and
    # pfet_g5v0d10v5, for the least on-resistance and gate charge. The native diodes are drawn at
    # 1 um, the design's minimum for nfet_05v0_nvt.
    dict set choice hv_l_um 0.5
    dict set choice native_l_um 1.0

    # Take the kit's largest MIM unit (wmax and lmax 30.0 in sky130_fd_pr__cap_mim_m3_1_defaults,
    # $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tcl). A stage holds one or two units, C_out whole
    # units.
    dict set choice cap_unit_max_um 30.0

    # Choose the stage's unit count against the reach target, the open-loop output at 10 uA of at
    # least V_trip + 0.25 V. The tool takes the fewest units whose predicted output meets it.
    dict set choice unit_reach_margin_v 0.25

    # Draw at least two units a stage. With the switched output stage the chain has a second,
    # low operating state, and with one unit a stage it settles there from enable: 4.49 / 4.85 /
    # 4.53 V open loop with one 26.4 um unit (5.21 V with one 30 um unit at tt_27) against 7.03 /
    # 6.98 / 7.05 V with two 26.4 um units (schematic chain, 10 uA, tt_27 / ss_120 / ff_m40).
    dict set choice cap_units_min 2

    # Print the stages' native diodes at 5 uA per um of width, where the native device is still in
    # moderate inversion and its drop grows slowly with current. Beyond that it grows by about 0.1 V
    # a doubling (0.80 V at 0.1 uA/um, 0.89 V at 1, 1.01 V at 5, 1.11 V at 10 and 1.30 V at 20, at
    # tt_27 and 5 V body bias, in build/tables/tt_27/native_drop.tsv of `make tables`).
    dict set choice native_j_max_a_per_um 5e-6

    # Make both transfers of the output stage switches gated by GA, MS6 (nfet_g5v0d10v5) onto node 6
    # and MO (pfet_g5v0d10v5) onto VPP. GA is tied to node 5 (MS6 off, MO on) or to the boost node
    # X (MS6 on, MO off) by the pair MN6 and MP6, as MS's gate in a stage. X and Y are boosted on
    # the two phases through CX (from node 5) and CY (from node 6) and held at VPP when low by the
    # cross-coupled pair MXA and MXB, so X sits one boost above VPP. Their plates then see about two
    # boosts, not VPP, which keeps them inside the MIM's rating. The native diodes of the first
    # output stage dropped 0.8 to 0.9 V each at the top of the pump (VSB near 5 V).
    #
    # The start-up diodes MD6 and MDO are isolated nfet_g5v0d10v5 in the selected p-well. They set
    # node 6 and VPP before the switches have drive, and they must be wide: the switches' drive
    # depends on the output stage's own levels, and with 1 um diodes the chain stayed in a low state
    # (4.20 V open loop at tt_27 against 7.27 V with 8 um, schematic chain, 10 uA).
    dict set choice out_start_ratio 2.0
    dict set choice boost_pair_w_um 2.0

    # Make each boost capacitor eight times the gate capacitance on GA (MS6 and MO), so that GA
    # follows X within about a tenth of a boost, and at least 10 um square.
    dict set choice boost_cap_ratio 8.0
    dict set choice boost_cap_min_um 10.0

    # Require the predicted output at the corner's 10 uA load to clear the trip point by 0.2 V.
    # This covers what the equations leave out, with room. The switches' forward drop is at most
    # 94 mV a stage in the extracted stage bench at 45 uA (ss_120, doc/pump_stage.rst), so about
    # 21 mV at 10 uA and 105 mV in five stages. The ripple below the trip is at most 50 mV.
    dict set choice reach_margin_v 0.2

    # Step the supply down by 200 mV for the line figure. The limits file gives this step only in
    # words ("shift of the regulated output when the supply steps down by 200 mV").
    dict set choice line_step_v 0.2

    # Size the output capacitor for 70 % of the ripple limit, to leave room for the ripple
    # prediction's error (20 % allowed) and for the ripple's share of the trip budget.
    dict set choice ripple_fraction 0.7

    # Size MS for a resistive drop 2 I R_on of half the stage drop limit. The other half is margin
    # for what that model leaves out (the gate drive sagging with NEXT, the extracted wiring) and
    # for the fifteen corners beyond the three that CI runs.
    dict set choice drop_fraction 0.5

    # Make the non-overlap gap and each edge a fiftieth of the period, as in benches/stage.spice.
    # clkgen must meet both (signoff/pending, unbuilt:cell:clkgen). A transfer then lasts half a
    # period less a gap and two edges, 4.4 ns at 100 MHz.
    dict set choice clock_gap_fraction 0.02
    dict set choice clock_edge_fraction 0.02

    # Keep MS fingers within 10 um, so that the devices stay under the 30 um capacitor.
    dict set choice ms_finger_max_um 10.0

    # Scale the auxiliary pair and MD with MS. MN is twice MS, so that it pulls MS's gate down to
    # PREV quickly in the non-overlap gaps (stage bench q_rev_fc). MP is also twice MS, four times
    # the hand design's 2 um, because a schematic study of the five-stage chain found that this
    # width keeps GATE following NEXT in the gaps. MD sets the node's initial voltage at enable and
    # is as wide as MS.
    dict set choice mn_ratio 2.0
    dict set choice mp_ratio 2.0
    dict set choice md_ratio 1.0

    # Draw the well selectors small, at W 1.0 um and the 5 V devices' L. They carry only the
    # wells' own charge, not the load, so a wider selector would only add gate and junction load
    # to the nodes.
    dict set choice selector_w_um 1.0

    # Size overrides
    # Each key is a size of design/vpp_pump.params written as cell.key, and each value the size and
    # its reason (pump_stage.ms_w {4.0 "why"}). They are applied after sizing and printed with
    # their reasons. An override without a reason or of an unknown key is an error.
    variable override [dict create]

    # Estimates
    # These are taken as given until the tool takes them from its device tables or sizes them.
    variable estimate [dict create]

    # Top-plate ratio alpha = C/(C + C_par)
    dict set estimate alpha 0.95

    # Gate capacitance of the 5 V devices per um2, eps_ox / toxe for the toxe of 11.6 nm in
    # sky130_fd_pr__nfet_g5v0d10v5__tt.pm3.spice (3.9 x 8.854e-12 / 11.6e-9 F/m2). The overlap
    # capacitance is left out. It sets the gate charge of MS that each stage returns to PREV.
    dict set estimate gate_cap_f_per_um2 2.977e-15

    # A decision taken after a transfer gates the other phase of the same cycle, so a burst is one
    # transfer (n_burst = 1), and clkgen must build it so. With the switched output stage V_oc is
    # about 8 V, and at n_burst = 2 the ripple row would need 49 units of C_out, more than the
    # block holds; at n_burst = 1 it needs 23. The loop responds in two periods, from the transfer
    # to the gated clock.
    dict set estimate decision_gates_same_cycle 1
    dict set estimate loop_delay_periods 2

    # Divider FB = VPP / 8.8 against VREF, 20 MOhm in all
    dict set estimate divider_gain 8.8
    dict set estimate divider_r_ohm 20e6

    # The comparator draws 16.5 uW at 100 MHz in a probe run, so 165 fJ a decision, and is clocked
    # every cycle. Its input-referred offset sigma is sized to 5 mV by Pelgrom.
    dict set estimate comparator_e_j 165e-15
    dict set estimate comparator_sigma_v 5e-3

    # Clock drivers' own switched capacitance, both phases. A taper of 8 driving three 1.8 pF
    # plates a phase has about 5.4 pF / 7 = 0.77 pF of inner gates and drains a phase.
    dict set estimate c_drive_f 1.5e-12

    # Bottom plate to VSS of one stage capacitor, 21.5 fF from signoff pex of pump_stage
    dict set estimate c_bottom_plate_f 21.5e-15

    # The pump's own capacitance at VPP, MO's source junction and overlaps while it blocks: 9.4 fF
    # by design/vpp_own_cap.spice at tt_27. The divider is not sized yet and is left out. The
    # output capacitor's plate choice takes it against C_out and C_L for the line step's coupling.
    dict set estimate c_vpp_own_f 9.4e-15

    # Soft start runs CLK/4, CLK/2, then CLK, each for 16 cycles of its own clock. The count is set
    # by the clkgen counter, which is not sized yet.
    dict set estimate soft_start_divisors {4 2 1}
    dict set estimate soft_start_cycles 16

    # Trip budget at 2.2 sigma, about the extreme of 40 mismatch samples
    dict set estimate trip_sigmas 2.2
}
