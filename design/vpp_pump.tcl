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
    #   with W = 4 um, L = 0.5 um (a PMOS of the same drive needs about 2.5 times the width and
    #   its gate charge, which the pair takes from the next node every cycle). A wider MS drops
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
}
