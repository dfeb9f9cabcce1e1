# krab::mirror KIT CELL ?options?: a current mirror of N+1 devices of one type on a shared gate
# line, branch ratio 1:k1:k2..., unit fingers interdigitated (one row) or common-centroid (one
# palindrome row, or a row and its mirror image), with dummy units at each row end, all in a guard
# ring. Architecture section 4 ("The primitive library") gives the contract.
#
# Ports: D0 (the reference branch; with -diode 1 it is also the gate line), D1 ... Dn, S, B (the
# ring: substrate tap for n devices, well tap for p devices), and G first when -diode 0.
#   -device   MOS role of the kit (nmos, pmos, ...; the adapter lists them)     nmos
#   -w -l     finger width and length, um (kit minimum .. 50 / 20)             2 1
#   -nf       fingers per unit device (1 .. 16)                                2
#   -ratio    branch ratio, 2 to 8 branches, each 1 .. 50                      1:1
#   -units    unit devices per ratio step (1 .. 16)                            1
#   -pattern  interdigitated, centroid, or explicit rows (ABAB, ABBA/BAAB)     interdigitated
#   -rows     rows of a centroid pattern (1 or 2)                              1
#   -dummies  dummy units at each row end (0 .. 2)                             1
#   -diode    1: D0 is diode-connected to the gate line                        1
#   -ring     guard ring tap width, um                                         adapter's
source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc krab::mirror {kit cell args} {
    krab::kit::use $kit
    krab::check_cell $cell
    set roles [krab::kit::roles]
    set role [krab::peek $args device nmos]
    if {$role ni $roles} { error "option -device: '$role' is not one of: [join $roles {, }]" }
    set m [krab::kit::mos $role]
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
    set rowpat [krab::pattern_rows $pattern $counts $rows]

    # the finger spacing: unit devices of a row keep the kit's diffusion spacing, edge to edge
    set finger_space [krab::kit::rule unit_space]

    set nb [llength $counts]
    set gate [expr {$diode ? "D0" : "G"}]
    set order {}
    if {!$diode} { lappend order G }
    for {set i 0} {$i < $nb} {incr i} { lappend order D$i }
    lappend order S
    set ports [concat $order B]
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

    krab::remove_outputs $kit $cell
    set magdir [file join $krab::build $kit mag]
    file mkdir $magdir
    krab::new_cell $cell
    set u [krab::mos_unit $role $w $l $nf $magdir]
    set geo [krab::unit_array $u $finger_space $rowsu B [dict get $m type] $ring $order]
    set devices [krab::unit_devices $role $w $l $nf $rowsu B]
    return [krab::finish $kit $cell $ports $devices $geo]
}
