# Current mirror
source [file join [file dirname [file normalize [info script]]] kit.tcl]
source [file join [file dirname [file normalize [info script]]] options.tcl]
source [file join [file dirname [file normalize [info script]]] patterns.tcl]
source [file join [file dirname [file normalize [info script]]] magic.tcl]
source [file join [file dirname [file normalize [info script]]] unit.tcl]
source [file join [file dirname [file normalize [info script]]] plan.tcl]
source [file join [file dirname [file normalize [info script]]] array.tcl]
source [file join [file dirname [file normalize [info script]]] outputs.tcl]

proc krab::mirror {kit cell args} {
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
        device  nmos           enum $roles \
        w       2              size [list [dict get $mos wmin] 50] \
        l       1              size [list [dict get $mos lmin] 20] \
        nf      2              int  {1 16} \
        ratio   1:1            any  {} \
        units   1              int  {1 16} \
        pattern interdigitated any  {} \
        rows    1              int  {1 2} \
        dummies 1              int  {0 2} \
        bus     1              int  {1 4} \
        diode   1              enum {0 1} \
        ring    [krab::kit::rule ring_width] real [list [krab::kit::rule ring_min] 5] \
    ] $args]
    dict with options {}

    # Check the ratio
    if {![regexp {^[0-9]+(:[0-9]+)+$} $ratio]} {
        error "option -ratio: '$ratio' is not a ratio such as 1:1:3"
    }
    set steps [split $ratio :]
    if {[llength $steps] > 8} { error "option -ratio: [llength $steps] branches, at most 8" }
    set counts {}
    foreach step $steps {
        scan $step %d step
        if {$step < 1} { error "option -ratio: a branch of $step units; each is 1 .. 50" }
        if {$step > 50} { error "option -ratio: a branch of $step units; each is 1 .. 50" }
        lappend counts [expr {$step * $units}]
    }

    # Lay out the pattern
    set letter_rows [krab::pattern_rows $pattern $counts $rows $units]
    set branches [llength $counts]
    set gate [expr {$diode ? "D0" : "G"}]

    # Space units by the kit's diffusion rule
    set finger_space [krab::kit::rule unit_space]

    # Order ports by column
    set order {}
    if {!$diode} { lappend order G }
    for {set i 0} {$i < $branches} {incr i} { lappend order D$i }
    lappend order S
    set ports [concat $order B]

    # Fill rows with dummies at the ends
    set unit_rows {}
    foreach r $letter_rows {
        set row {}
        for {set k 0} {$k < $dummies} {incr k} { lappend row dummy }
        foreach letter [split $r ""] {
            set i [expr {[scan $letter %c] - 65}]
            lappend row [list d D$i g $gate s S]
        }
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
