# inputs: the design's recorded inputs for the tool: the designer's choices and estimates
# (design/vpp_pump.tcl), the sizes (design/vpp_pump.params) and the kit's figures
# (tool/kits/KIT.tcl). Each missing file or key is an error naming it.
namespace eval inputs {}

# A dict {choice {...} estimate {...} override {...} params {...} kit {...}} from the project
# root ROOT, for the design NAME and the kit KIT.
proc inputs::load {root name kit} {
    set d [design $root $name $kit]
    set params [file join $root design $name.params]
    if {![file readable $params]} {
        return -code error "inputs: cannot read $params"
    }
    return [dict merge $d [dict create params [read_params $params]]]
}

# The designer's choices, estimates and overrides (design/NAME.tcl) and the kit's figures, without
# the sizes: what the sizing reads before it writes them.
proc inputs::design {root name kit} {
    set design [file join $root design $name.tcl]
    set kitfile [file join $root tool kits $kit.tcl]
    foreach path [list $design $kitfile] {
        if {![file readable $path]} {
            return -code error "inputs: cannot read $path"
        }
    }
    # Each file is sourced into a fresh interpreter, so its namespace cannot touch the tool's.
    set i [interp create -safe]
    interp expose $i source
    try {
        $i eval [list source $design]
        set choice [$i eval {set design::choice}]
        set estimate [$i eval {set design::estimate}]
        set override [$i eval {expr {[info exists design::override] ? $design::override : {}}}]
        $i eval [list source $kitfile]
        set kitdata [$i eval {set kit::data}]
    } on error {message} {
        return -code error "inputs: $message"
    } finally {
        interp delete $i
    }
    return [dict create choice $choice estimate $estimate override $override kit $kitdata]
}

# The parameter file as a dict; '#' lines are comments, which a Tcl dict does not allow.
proc inputs::read_params {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set body [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {[catch {dict size $body}]} {
        return -code error "inputs: $path is no Tcl dict"
    }
    return $body
}

# One value: PART is choice, estimate, params or kit; KEYS the path inside it.
proc inputs::get {inputs part args} {
    if {![dict exists $inputs $part {*}$args]} {
        return -code error "inputs: the design has no $part [join $args /]"
    }
    return [dict get $inputs $part {*}$args]
}

# A number, checked: an estimate or size that is no number is an error, never a zero.
proc inputs::number {inputs part args} {
    set v [get $inputs $part {*}$args]
    if {![string is double -strict $v]} {
        return -code error "inputs: $part [join $args /] is '$v', no number"
    }
    return $v
}
