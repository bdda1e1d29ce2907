# Design inputs
namespace eval inputs {}

# Load the design with its sizes
proc inputs::load {root name kit} {
    set d [design $root $name $kit]
    set params [file join $root design $name.params]
    if {![file readable $params]} {
        return -code error "inputs: cannot read $params"
    }
    return [dict merge $d [dict create params [read_params $params]]]
}

# Load the design without its sizes
# The sizing reads this before the parameter file exists.
proc inputs::design {root name kit} {
    set design [file join $root design $name.tcl]
    set kitfile [file join $root tool kits $kit.tcl]
    foreach path [list $design $kitfile] {
        if {![file readable $path]} {
            return -code error "inputs: cannot read $path"
        }
    }
    # Source the files in a safe interpreter to keep their namespaces apart from the tool.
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

# Read the parameter file
# Drop the '#' lines before the text is used as a dict, because a Tcl dict has no comments.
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

# Get one input value
proc inputs::get {inputs part args} {
    if {![dict exists $inputs $part {*}$args]} {
        return -code error "inputs: the design has no $part [join $args /]"
    }
    return [dict get $inputs $part {*}$args]
}

# Get one numeric input
proc inputs::number {inputs part args} {
    set v [get $inputs $part {*}$args]
    if {![string is double -strict $v]} {
        return -code error "inputs: $part [join $args /] is '$v', no number"
    }
    return $v
}
