# Option parsing
source [file join [file dirname [file normalize [info script]]] kit.tcl]
source [file join [file dirname [file normalize [info script]]] geometry.tcl]

# Parse and check options
proc krab::options {spec arglist} {
    # Take the defaults
    set out [dict create]
    set kinds [dict create]
    foreach {name default kind limits} $spec {
        dict set out $name $default
        dict set kinds $name [list $kind $limits]
    }

    # Take the given values
    if {[llength $arglist] % 2} {
        error "option [lindex $arglist end]: no value given"
    }
    foreach {option value} $arglist {
        set name [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $kinds $name]} {
            error "option $option: unknown option; the options are -[join [dict keys $kinds] { -}]"
        }
        dict set out $name $value
    }

    # Check every value
    dict for {name value} $out {
        lassign [dict get $kinds $name] kind limits
        switch -- $kind {
            real - size {
                lassign $limits low high
                if {![string is double -strict $value]} { error "option -$name: '$value' is not a number" }
                if {$value <= 0} { error "option -$name: $value is not a positive size" }
                if {$low ne "" && $value < $low - 1e-9} { error "option -$name: $value is under the minimum $low" }
                if {$high ne "" && $value > $high + 1e-9} { error "option -$name: $value is over the maximum $high" }
                if {![krab::ongrid $value]} { error "option -$name: $value is not on the [krab::kit::rule grid] um grid" }
                if {$kind eq "size" && ![krab::ongrid $value [krab::kit::rule device_grid]]} {
                    error "option -$name: $value is not on the [krab::kit::rule device_grid] um grid on which the kit's device generator draws w and l"
                }
            }
            int {
                lassign $limits low high
                if {![string is integer -strict $value]} { error "option -$name: '$value' is not an integer" }
                if {$value <= 0 && $low > 0} { error "option -$name: $value is not a positive count" }
                if {$low ne "" && $value < $low} { error "option -$name: $value is under the minimum $low" }
                if {$high ne "" && $value > $high} { error "option -$name: $value is over the maximum $high" }
            }
            enum {
                if {$value ni $limits} { error "option -$name: '$value' is not one of: [join $limits {, }]" }
            }
            any {}
            default { error "krab::options: bad kind $kind" }
        }
    }
    return $out
}

# Check the cell name
proc krab::check_cell {cell} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        error "cell: '$cell' is not a cell name (letters, digits, underscores)"
    }
}

# Read one option before parsing
# Some options set the limits of others, so they are read first.
proc krab::peek {arglist name default} {
    set value $default
    foreach {option given} $arglist { if {$option eq "-$name"} { set value $given } }
    return $value
}
