# Output stage sizing

namespace eval output_stage {
    # Take the common helpers (choice, each, columns and the others) from size
    namespace path ::size

    # Set the diode conduction share
    # Each output diode conducts on one phase of two, so its peak is the load over this share.
    variable conduction_share 0.5
}

# Size MO and MD6 (step 2)
# The drops are taken with the trip point as body bias, because the output and node 6 sit near
# VPP over the substrate. The current per width is the average load, as predict takes it.
proc output_stage::diodes {ctx} {
    variable conduction_share
    set l [length_choice $ctx native_l_um]
    set j_max [choice $ctx native_j_max_a_per_um]
    set i_heavy [dict get $ctx i_heavy]
    set w [grid_up [expr {$i_heavy / ($conduction_share * $j_max)}] [dict get $ctx grid]]
    set drop [each $ctx corner {
        devices::native_drop [table $ctx $corner native_drop] $l [v_trip $ctx $corner] \
            [expr {[at $ctx $corner iload] / $w}]
    }]
    set worst [corners::worst max $drop]
    set rows [list [corner_header $ctx figure] \
        [list "VSB = V_trip (V)" {*}[plain [each $ctx corner {v_trip $ctx $corner}] %.3f]] \
        [list "I/W at iload (uA/um)" {*}[plain [each $ctx corner {
            expr {1e6 * [at $ctx $corner iload] / $w}}] %.3f]] \
        [list "V_last = V_d6 (V)" {*}[cells $drop %.3f $worst]]]
    set lines [list "2 output stage: MO and MD6, each conducting on one phase of two" \
        "  W = I_heavy / ([format %g $conduction_share] j_max) = [format %g [expr {$i_heavy * 1e6}]] uA\
        / ([format %g $conduction_share] x [format %g $j_max] A/um) -> $w um (load45_min's iload),\
        L $l um" {*}[columns $rows] \
        "  worst: [lindex $worst 0], V_d6 + V_last = [format %.3f [expr {2 * [lindex $worst 1]}]] V"]
    return [dict create w $w l $l drop $drop worst $worst lines $lines]
}
