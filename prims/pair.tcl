# Matched pair
source [file join [file dirname [file normalize [info script]]] kit.tcl]
source [file join [file dirname [file normalize [info script]]] options.tcl]
source [file join [file dirname [file normalize [info script]]] patterns.tcl]
source [file join [file dirname [file normalize [info script]]] magic.tcl]
source [file join [file dirname [file normalize [info script]]] unit.tcl]
source [file join [file dirname [file normalize [info script]]] plan.tcl]
source [file join [file dirname [file normalize [info script]]] array.tcl]
source [file join [file dirname [file normalize [info script]]] outputs.tcl]

proc krab::pair {kit cell args} {
    krab::kit::use $kit
    krab::check_cell $cell

    # Read the device first
    # Its role sets the limits of -w and -l.
    set roles [krab::kit::roles]
    set role [krab::peek $args device nmos]
    if {$role ni $roles} { error "option -device: '$role' is not one of: [join $roles {, }]" }
    set mos [krab::kit::mos $role]

    # Parse options
    set options [krab::options [list \
        device  nmos     enum $roles \
        w       2        size [list [dict get $mos wmin] 50] \
        l       1        size [list [dict get $mos lmin] 20] \
        nf      2        int  {1 16} \
        units   2        int  {1 16} \
        ratio   1        int  {1 50} \
        pattern centroid any  {} \
        rows    1        int  {1 2} \
        dummies 1        int  {0 2} \
        bus     1        int  {1 4} \
        share   source   enum {source gate} \
        ring    [krab::kit::rule ring_width] real [list [krab::kit::rule ring_min] 5] \
    ] $args]
    dict with options {}

    # Lay out the pattern
    set counts [list $units [expr {$ratio * $units}]]
    set letter_rows [krab::pattern_rows $pattern $counts $rows $units]
    set finger_space [krab::kit::rule unit_space]

    # Name the nets of devices A and B
    if {$share eq "source"} {
        set nets {A {d D1 g G1 s S} B {d D2 g G2 s S}}
        set order {D1 D2 G1 G2 S}
    } else {
        set nets {A {d D1 g G s S1} B {d D2 g G s S2}}
        set order {G D1 D2 S1 S2}
    }
    set ports [concat $order B]

    # Fill rows with dummies at the ends
    set unit_rows {}
    foreach r $letter_rows {
        set row {}
        for {set k 0} {$k < $dummies} {incr k} { lappend row dummy }
        foreach letter [split $r ""] { lappend row [dict get $nets $letter] }
        for {set k 0} {$k < $dummies} {incr k} { lappend row dummy }
        lappend unit_rows $row
    }

    # Check the unit's gate contacts, the taps and the row length
    set measured [krab::measure_unit $kit $role $w $l $nf]
    krab::check_top_gates $measured $l $nf
    set plan [krab::plan_taps $measured $finger_space $unit_rows $ring $order $bus]
    krab::check_row_length $measured $unit_rows [dict get $plan unit_pitch]

    # Draw and write the cell
    krab::remove_outputs $kit $cell
    set magdir [file join $krab::build $kit mag]
    file mkdir $magdir
    krab::new_cell $cell
    set unit [krab::mos_unit $role $w $l $nf $magdir]
    set geo [krab::unit_array $unit $plan $unit_rows B [dict get $mos type] $ring $order]
    set devices [krab::unit_devices $role $w $l $nf $unit_rows B]
    return [krab::finish $kit $cell $ports $devices $geo]
}
