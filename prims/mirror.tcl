# Current mirror
source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc krab::mirror {kit cell args} {
    krab::kit::use $kit
    krab::check_cell $cell

    # Read the device first
    # Its role sets the limits of -w and -l.
    set roles [krab::kit::roles]
    set role [krab::peek $args device nmos]
    if {$role ni $roles} { error "option -device: '$role' is not one of: [join $roles {, }]" }
    set m [krab::kit::mos $role]

    # Parse options
    set o [krab::options [list \
        device  nmos           enum $roles \
        w       2              real [list [dict get $m wmin] 50] \
        l       1              real [list [dict get $m lmin] 20] \
        nf      2              int  {1 16} \
        ratio   1:1            any  {} \
        units   1              int  {1 16} \
        pattern interdigitated any  {} \
        rows    1              int  {1 2} \
        dummies 1              int  {0 2} \
        diode   1              enum {0 1} \
        ring    [krab::kit::rule ring_width] real [list [krab::kit::rule ring_min] 5] \
    ] $args]
    dict with o {}

    # Check the ratio
    if {![regexp {^[0-9]+(:[0-9]+)+$} $ratio]} {
        error "option -ratio: '$ratio' is not a ratio such as 1:1:3"
    }
    set steps [split $ratio :]
    if {[llength $steps] > 8} { error "option -ratio: [llength $steps] branches, at most 8" }
    set counts {}
    foreach k $steps {
        scan $k %d k
        if {$k < 1} { error "option -ratio: a branch of $k units; each is 1 .. 50" }
        if {$k > 50} { error "option -ratio: a branch of $k units; each is 1 .. 50" }
        lappend counts [expr {$k * $units}]
    }

    # Lay out the pattern
    set rowpat [krab::pattern_rows $pattern $counts $rows]
    set finger_space [krab::kit::rule unit_space]

    # Order ports by column
    set nb [llength $counts]
    set gate [expr {$diode ? "D0" : "G"}]
    set order {}
    if {!$diode} { lappend order G }
    for {set i 0} {$i < $nb} {incr i} { lappend order D$i }
    lappend order S
    set ports [concat $order B]

    # Fill rows with dummies at the ends
    set rowsu {}
    foreach r $rowpat {
        set row {}
        for {set k 0} {$k < $dummies} {incr k} { lappend row dummy }
        foreach ch [split $r ""] {
            set i [expr {[scan $ch %c] - 65}]
            lappend row [list d D$i g $gate s S]
        }
        for {set k 0} {$k < $dummies} {incr k} { lappend row dummy }
        lappend rowsu $row
    }

    # Draw and write the cell
    krab::remove_outputs $kit $cell
    set magdir [file join $krab::build $kit mag]
    file mkdir $magdir
    krab::new_cell $cell
    set u [krab::mos_unit $role $w $l $nf $magdir]
    set geo [krab::unit_array $u $finger_space $rowsu B [dict get $m type] $ring $order]
    set devices [krab::unit_devices $role $w $l $nf $rowsu B]
    return [krab::finish $kit $cell $ports $devices $geo]
}
