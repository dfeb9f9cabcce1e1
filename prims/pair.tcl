# Matched pair
source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc krab::pair {kit cell args} {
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
        device  nmos     enum $roles \
        w       2        real [list [dict get $m wmin] 50] \
        l       1        real [list [dict get $m lmin] 20] \
        nf      2        int  {1 16} \
        units   2        int  {1 16} \
        ratio   1        int  {1 50} \
        pattern centroid any  {} \
        rows    1        int  {1 2} \
        dummies 1        int  {0 2} \
        share   source   enum {source gate} \
        ring    [krab::kit::rule ring_width] real [list [krab::kit::rule ring_min] 5] \
    ] $args]
    dict with o {}

    # Lay out the pattern
    set counts [list $units [expr {$ratio * $units}]]
    set rowpat [krab::pattern_rows $pattern $counts $rows]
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
    set rowsu {}
    foreach r $rowpat {
        set row {}
        for {set k 0} {$k < $dummies} {incr k} { lappend row dummy }
        foreach ch [split $r ""] { lappend row [dict get $nets $ch] }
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
