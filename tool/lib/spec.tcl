# Specification reader

# Parse with huddle, because it keeps JSON's types (a quoted "1.2" is not a number) where
# json::json2dict drops them. Validate with json::validate as well, because huddle's parser lets
# trailing text through.
package require json
package require huddle::json

namespace eval spec {
    variable here [file dirname [file normalize [info script]]]

    # Accept every key of signoff's analog kind, though only include, kind, kit, corner and spec
    # are read
    variable top_keys {include kind kit corner spec bench cell fault goal limits name vars spice
        library rebuilt patience}
    variable corner_keys {name process vdd temp res cap hbt lib params}
    variable row_keys {name figure min max unit about cell at corners samples statistic stretch
        out_of_reach reason}

    # Conditions every bench takes from its corner
    variable bench_params {iload cload fclk vref}

    # TOML's words for huddle's types
    variable type_words {dict table list array string string number number boolean boolean
        null null}
}

# --- Public ---------------------------------------------------------------------------------------

# Load a limits file and its includes into kind, kit, corners, rows and files
proc spec::load {path {root ""}} {
    variable here
    if {$root eq ""} {
        set root [file dirname [file dirname $here]]
    }
    set acc [dict create kind "" kit "" corners {} rows {} files {} \
        corner_file {} row_file {}]
    set acc [read_into $acc $path $root {}]
    check_kind $acc [shown $path $root]
    check_kit $acc [shown $path $root] $root
    return [dict remove $acc corner_file row_file]
}

# Get one corner
proc spec::corner {spec name} {
    if {![dict exists $spec corners $name]} {
        return -code error "spec: no corner \"$name\"; the specification has:\
            [join [corner_names $spec] {, }]"
    }
    return [dict get $spec corners $name]
}

proc spec::corner_names {spec} {
    return [dict keys [dict get $spec corners]]
}

# Get one row
proc spec::row {spec name} {
    if {![dict exists $spec rows $name]} {
        return -code error "spec: no row \"$name\"; the specification has:\
            [join [row_names $spec] {, }]"
    }
    return [dict get $spec rows $name]
}

proc spec::row_names {spec} {
    return [dict keys [dict get $spec rows]]
}

# --- One file and its includes --------------------------------------------------------------------

# Read one file after its includes (CHAIN holds the files being read, outermost first)
proc spec::read_into {acc path root chain} {
    set name [shown $path $root]
    check_loop [file normalize $path] $chain $root
    set doc [parse $path $name $root]
    check_keys $doc top_keys "spec: $name"
    dict lappend acc files $path

    # Resolve the includes from the project root, because tomllib leaves include a plain key and
    # the pvt file read alone gives 12 corners and no rows.
    set chain [concat $chain [list [file normalize $path]]]
    foreach inc [includes $doc $name] {
        set target [file join $root $inc]
        if {![file isfile $target]} {
            return -code error "spec: $name: include \"$inc\": no such file under $root"
        }
        set acc [read_into $acc $target $root $chain]
    }

    # Merge this file's own words and items
    foreach key {kind kit} {
        set acc [merge_word $acc $doc $key $name]
    }
    return [merge_items $acc $doc $name]
}

# Refuse an include loop
proc spec::check_loop {norm chain root} {
    if {$norm ni $chain} {
        return
    }
    set loop {}
    foreach f [concat [lrange $chain [lsearch -exact $chain $norm] end] [list $norm]] {
        lappend loop [shown $f $root]
    }
    return -code error "spec: include loop: [join $loop { -> }]"
}

# Add this file's corners and rows after those of its includes
proc spec::merge_items {acc doc name} {
    set i 0
    foreach h [items $doc corner $name] {
        lassign [corner_of $h $name [incr i]] item corner
        set acc [add $acc corner $item $corner $name]
    }
    set i 0
    foreach h [items $doc spec $name] {
        lassign [row_of $h $name [incr i]] item row
        set acc [add $acc row $item $row $name]
    }
    return $acc
}

# Show a path under the root as the project writes it (signoff/x.toml)
proc spec::shown {path root} {
    set p [file normalize $path]
    set r [file normalize $root]/
    if {[string first $r $p] == 0} {
        return [string range $p [string length $r] end]
    }
    return $path
}

# Parse a .toml (through toml2json) or a .json into a huddle
proc spec::parse {path name root} {
    if {![file isfile $path]} {
        return -code error "spec: $name: no such file"
    }
    switch -- [file extension $path] {
        .toml   { set text [toml_text $path $root] }
        .json   { set text [file_text $path] }
        default { return -code error "spec: $name: neither a .toml limits file nor a .json made from one" }
    }

    # Check the JSON and its top level
    if {![json::validate $text] || [catch {huddle::json2huddle $text} doc]} {
        return -code error "spec: $name: garbled JSON"
    }
    if {[huddle type $doc] ne "dict"} {
        return -code error "spec: $name: the top level is not a table"
    }
    return $doc
}

# Convert a .toml through toml2json
proc spec::toml_text {path root} {
    set tool [file join $root tool toml2json.py]
    if {[catch {exec python3 $tool $path} out]} {
        # Pass on toml2json's message without exec's own line
        regsub {\n?child process exited abnormally$} $out {} out
        return -code error "spec: [string trim $out]"
    }
    return $out
}

# Read a file as UTF-8
proc spec::file_text {path} {
    set f [open $path r]
    fconfigure $f -encoding utf-8
    set text [read $f]
    close $f
    return $text
}

# List the includes (one path or an array of them)
proc spec::includes {doc path} {
    if {![huddle exists $doc include]} {
        return {}
    }
    set type [huddle type $doc include]
    if {$type eq "string"} {
        return [list [huddle get_stripped $doc include]]
    }
    set where "spec: $path: include"
    want $doc include list $where
    set paths {}
    foreach h [elements [huddle get $doc include]] {
        if {[huddle type $h] ne "string"} {
            return -code error "$where: an entry is [a [huddle type $h]], wants a string"
        }
        lappend paths [huddle get_stripped $h]
    }
    return $paths
}

# Merge kind or kit, which must agree where two files give them
proc spec::merge_word {acc doc key path} {
    if {![huddle exists $doc $key]} {
        return $acc
    }
    set value [value $doc $key string "spec: $path"]
    set had [dict get $acc $key]
    if {$had ne "" && $had ne $value} {
        return -code error "spec: $path: $key \"$value\" disagrees with $key \"$had\" of the\
            file it includes"
    }
    dict set acc $key $value
    return $acc
}

# Get the tables of a corner or spec array
proc spec::items {doc key path} {
    if {![huddle exists $doc $key]} {
        return {}
    }
    want $doc $key list "spec: $path"
    set i 0
    foreach h [elements [huddle get $doc $key]] {
        incr i
        if {[huddle type $h] ne "dict"} {
            return -code error "spec: $path: $key $i is [a [huddle type $h]], wants a table"
        }
    }
    return [elements [huddle get $doc $key]]
}

# Add a corner or row, refusing a name given twice in a file or across an include
proc spec::add {acc part name value path} {
    set where [dict get $acc ${part}_file]
    if {[dict exists $where $name]} {
        return -code error "spec: $path: duplicate $part \"$name\"\
            (first given in [dict get $where $name])"
    }
    dict set acc ${part}_file $name $path
    dict set acc ${part}s $name $value
    return $acc
}

# --- A corner and a row ---------------------------------------------------------------------------

# Read one corner
proc spec::corner_of {h path i} {
    set where "spec: $path: corner $i"
    set name [name_of $h $where]
    set where "spec: $path: corner \"$name\""
    check_keys $h corner_keys $where
    foreach key {process vdd temp params} {
        need $h $key $where
    }
    set corner [dict create \
        process [value $h process string $where] \
        vdd     [value $h vdd number $where] \
        temp    [value $h temp number $where] \
        res     [optional $h res string $where nom] \
        cap     [optional $h cap string $where nom] \
        params  [params_of $h $where]]

    # Check hbt and lib for signoff's sake, though sky130 names neither
    optional $h hbt string $where ""
    optional $h lib string $where ""
    return [list $name $corner]
}

# Read the bench parameters and pass further .params through
proc spec::params_of {h where} {
    variable bench_params
    want $h params dict $where
    set p [huddle get $h params]
    set where "$where: params"
    set params {}
    foreach key $bench_params {
        if {![huddle exists $p $key]} {
            return -code error "$where: no $key (a corner gives [join $bench_params {, }])"
        }
        dict set params $key [value $p $key number $where]
    }

    # Pass the rest through
    foreach key [huddle keys $p] {
        if {$key ni $bench_params} {
            dict set params $key [scalar $p $key $where]
        }
    }
    return $params
}

# Read one row
proc spec::row_of {h path i} {
    set where "spec: $path: row $i"
    set name [name_of $h $where]
    set where "spec: $path: row \"$name\""
    check_keys $h row_keys $where
    need $h figure $where
    set row [dict create figure [value $h figure string $where]]
    set row [dict merge $row [bounds_of $h $where]]
    dict set row unit [optional $h unit string $where ""]
    dict set row at [at_of $h $where]
    dict set row samples [samples_of $h $where]
    dict set row stretch [optional $h stretch boolean $where 0]
    dict set row cell [optional $h cell string $where ""]
    dict set row about [optional $h about string $where ""]
    return [list $name [dict merge $row [narrowing_of $h $where]]]
}

# Read min, max or both
proc spec::bounds_of {h where} {
    if {![huddle exists $h min] && ![huddle exists $h max]} {
        return -code error "$where: neither min nor max; a row needs a bound"
    }
    set bounds {}
    foreach key {min max} {
        if {[huddle exists $h $key]} {
            dict set bounds $key [value $h $key number $where]
        }
    }
    return $bounds
}

# Read a row's corners and statistic where given. Signoff's reason and out_of_reach are checked
# for type only.
proc spec::narrowing_of {h where} {
    set out {}
    if {[huddle exists $h corners]} {
        dict set out corners [strings_of $h corners $where]
    }
    if {[huddle exists $h statistic]} {
        dict set out statistic [value $h statistic string $where]
    }
    optional $h reason string $where ""
    if {[huddle exists $h out_of_reach]} {
        want $h out_of_reach list $where
    }
    return $out
}

# Read at, a value or an array of values for each name (at = {iload = 45e-6, temp = [-40, 125]})
proc spec::at_of {h where} {
    if {![huddle exists $h at]} {
        return {}
    }
    want $h at dict $where
    set a [huddle get $h at]
    set at {}
    foreach key [huddle keys $a] {
        if {[huddle type $a $key] eq "list"} {
            set values {}
            foreach e [elements [huddle get $a $key]] {
                lappend values [scalar_value $e "$where: at.$key"]
            }
            dict set at $key $values
        } else {
            dict set at $key [scalar $a $key "$where: at"]
        }
    }
    return $at
}

# Read the sample count
proc spec::samples_of {h where} {
    if {![huddle exists $h samples]} {
        return 0
    }
    set n [value $h samples number $where]
    if {![string is integer -strict $n] || $n < 1} {
        return -code error "$where: samples is $n, wants a whole number of 1 or more"
    }
    return $n
}

# Read an array of strings
proc spec::strings_of {h key where} {
    want $h $key list $where
    set out {}
    foreach e [elements [huddle get $h $key]] {
        if {[huddle type $e] ne "string"} {
            return -code error "$where: $key holds [a [huddle type $e]], wants strings"
        }
        lappend out [huddle get_stripped $e]
    }
    return $out
}

# --- Whole-specification checks -------------------------------------------------------------------

# Accept analog specifications only
proc spec::check_kind {acc path} {
    set kind [dict get $acc kind]
    if {$kind eq ""} {
        return -code error "spec: $path: no kind, in it or in the files it includes"
    }
    if {$kind ne "analog"} {
        return -code error "spec: $path: kind \"$kind\": pumpsize reads analog specifications only"
    }
}

# Check that the kit has its own tool/kits/KIT.tcl
proc spec::check_kit {acc path root} {
    set kit [dict get $acc kit]
    if {$kit eq ""} {
        return -code error "spec: $path: no kit, in it or in the files it includes"
    }
    set file [file join $root tool kits $kit.tcl]
    if {![regexp {^[A-Za-z0-9_-]+$} $kit] || ![file isfile $file]} {
        return -code error "spec: $path: unknown kit \"$kit\": no tool/kits/$kit.tcl under $root"
    }
}

# --- Keys and types -------------------------------------------------------------------------------

# Refuse unknown keys
proc spec::check_keys {h allowed where} {
    variable $allowed
    foreach key [huddle keys $h] {
        if {$key ni [set $allowed]} {
            return -code error "$where: unknown key \"$key\""
        }
    }
}

# Read a name that is not empty
proc spec::name_of {h where} {
    need $h name $where
    set name [value $h name string $where]
    if {$name eq ""} {
        return -code error "$where: empty name"
    }
    return $name
}

# Require a key
proc spec::need {h key where} {
    if {![huddle exists $h $key]} {
        return -code error "$where: no $key"
    }
}

# Check a key's type
proc spec::want {h key type where} {
    set got [huddle type $h $key]
    if {$got ne $type} {
        set shown [expr {$got in {string number boolean} ?
            " ([huddle get_stripped $h $key])" : ""}]
        return -code error "$where: $key is [a $got]$shown, wants [a $type]"
    }
}

# Get a key's value of one type (a boolean as 0 or 1)
proc spec::value {h key type where} {
    want $h $key $type $where
    set v [huddle get_stripped $h $key]
    if {$type eq "boolean"} {
        return [expr {$v ? 1 : 0}]
    }
    return $v
}

# Get an optional value or its default
proc spec::optional {h key type where default} {
    if {![huddle exists $h $key]} {
        return $default
    }
    return [value $h $key $type $where]
}

# Get a number or a string, as a bench parameter takes it
proc spec::scalar {h key where} {
    return [scalar_value [huddle get $h $key] "$where.$key"]
}

proc spec::scalar_value {e where} {
    set type [huddle type $e]
    if {$type ni {number string}} {
        return -code error "$where is [a $type], wants a number or a string"
    }
    return [huddle get_stripped $e]
}

# List the elements of a huddle array
proc spec::elements {list} {
    set out {}
    for {set i 0} {$i < [huddle llength $list]} {incr i} {
        lappend out [huddle get $list $i]
    }
    return $out
}

# Name a huddle type in TOML's words with its article (a table, an array)
proc spec::a {type} {
    variable type_words
    set word [dict get $type_words $type]
    return [expr {[string match {[aeiou]*} $word] ? "an $word" : "a $word"}]
}
