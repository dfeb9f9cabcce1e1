# krab::pair KIT CELL ?options?: a matched pair of devices of one type, A and B, as unit devices
# in a common-centroid pattern (ABBA, ABBA/BAAB, or the palindrome of a 1:K ratio pair such as the
# reference's M1/M2), dummy units at each row end, all in a guard ring. Architecture section 4
# ("The primitive library") gives the contract.
#
# Ports, -share source (a differential pair): D1 D2 G1 G2 S B.
#        -share gate   (a ratio pair on one gate line, separate sources): G D1 D2 S1 S2 B.
# Branch A is device 1, branch B device 2.
#   -device   MOS role of the kit                                             nmos
#   -w -l     finger width and length, um (kit minimum .. 50 / 20)            2 1
#   -nf       fingers per unit device (1 .. 16)                               2
#   -units    unit devices of device 1 (1 .. 16)                              2
#   -ratio    K: device 2 has K times the units of device 1 (1 .. 50)         1
#   -pattern  centroid, interdigitated, or explicit rows                      centroid
#   -rows     rows of a centroid pattern (1 or 2)                             1
#   -dummies  dummy units at each row end (0 .. 2)                            1
#   -share    source or gate                                                  source
#   -ring     guard ring tap width, um                                        adapter's
source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc krab::pair {kit cell args} {
    krab::kit::use $kit
    krab::check_cell $cell
    set roles [krab::kit::roles]
    set role [krab::peek $args device nmos]
    if {$role ni $roles} { error "option -device: '$role' is not one of: [join $roles {, }]" }
    set m [krab::kit::mos $role]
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
    set counts [list $units [expr {$ratio * $units}]]
    set rowpat [krab::pattern_rows $pattern $counts $rows]
    set finger_space [krab::kit::rule unit_space]

    if {$share eq "source"} {
        set nets {A {d D1 g G1 s S} B {d D2 g G2 s S}}
        set order {D1 D2 G1 G2 S}
    } else {
        set nets {A {d D1 g G s S1} B {d D2 g G s S2}}
        set order {G D1 D2 S1 S2}
    }
    set ports [concat $order B]
    set rowsu {}
    foreach r $rowpat {
        set row {}
        for {set k 0} {$k < $dummies} {incr k} { lappend row dummy }
        foreach ch [split $r ""] { lappend row [dict get $nets $ch] }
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
