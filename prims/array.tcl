# Unit array
source [file join [file dirname [file normalize [info script]]] kit.tcl]
source [file join [file dirname [file normalize [info script]]] geometry.tcl]
source [file join [file dirname [file normalize [info script]]] magic.tcl]
source [file join [file dirname [file normalize [info script]]] ring.tcl]

# Draw rows of units with buses, columns, ring and taps
# The plan is krab::plan_taps's, which the generator makes before it removes old files.
proc krab::unit_array {unit_cell plan rows bulk type ring order} {
    # Read rules and unit geometry
    set route_pitch [krab::kit::rule route_pitch]
    set bus_w       [krab::kit::rule bus_w]
    set col_w       [krab::kit::rule col_w]
    set riser_w     [krab::kit::rule riser_w]
    set m1_overlap  [krab::kit::rule m1_overlap]
    set tap_w       [krab::kit::rule ring_min]
    set L1 [krab::kit::layer m1]
    set L2 [krab::kit::layer m2]
    set L3 [krab::kit::layer m3]
    lassign [dict get $unit_cell bbox] ux1 uy1 ux2 uy2
    set sd [dict get $unit_cell sd]
    set gates [dict get $unit_cell gates]
    set gx1 [lindex [lindex $gates 0] 0]
    set gx2 [lindex [lindex $gates end] 2]
    set gy1 1e9; set gy2 -1e9
    foreach g $gates { set gy1 [expr {min($gy1, [lindex $g 1])}]; set gy2 [expr {max($gy2, [lindex $g 3])}] }
    set sdy1 [lindex [lindex $sd 0] 1]
    set sdy2 [lindex [lindex $sd 0] 3]
    set nunits [llength [lindex $rows 0]]
    foreach row $rows {
        if {[llength $row] != $nunits} { error "unit_array: rows of unequal length" }
    }

    # Take the plan
    set unit_x [dict get $plan unit_x]
    set colx [dict get $plan colx]
    set width [dict get $plan width]
    set height [dict get $plan height]

    # Place and wire the rows
    set units [dict create]
    set buses {}
    set r 0
    foreach row $rows row_plan [dict get $plan rows] {
        set sd_bus_y [dict get $row_plan sd_bus_y]
        set gate_bus_y [dict get $row_plan gate_bus_y]
        set unit_y [dict get $row_plan unit_y]
        set k 0
        foreach unit $row {
            set xc [lindex $unit_x $k]
            set name [expr {$unit eq "dummy" ? "dummy_${r}_$k" : "[dict get $unit d]_${r}_$k"}]
            box values [krab::i $xc]i [krab::i $unit_y]i [krab::i $xc]i [krab::i $unit_y]i
            getcell [dict get $unit_cell cell] child 0 0
            identify $name
            if {$unit eq "dummy"} {
                # Short the dummy
                set sx1 [expr {$xc + [lindex [lindex $sd 0] 0]}]
                set sx2 [expr {$xc + [lindex [lindex $sd end] 2]}]
                krab::paint $L1 $sx1 [expr {$unit_y + $sdy2 - $m1_overlap}] $sx2 [expr {$unit_y + $gy2}]
                krab::paint $L1 [expr {$xc + $gx1}] [expr {$unit_y + $gy1}] [expr {$xc + $gx2}] [expr {$unit_y + $gy2}]

                # Join it to the ring on its side
                # The metal1 crosses the other dummies between, which are on the bulk net too.
                if {[lsearch -exact -not [lrange $row 0 $k] dummy] < 0} {
                    krab::paint $L1 [expr {$ring / 2.0}] [expr {$unit_y + $gy1}] $sx2 [expr {$unit_y + $gy2}]
                } elseif {[lsearch -exact -not [lrange $row $k end] dummy] < 0} {
                    krab::paint $L1 $sx1 [expr {$unit_y + $gy1}] [expr {$width - $ring / 2.0}] [expr {$unit_y + $gy2}]
                } else {
                    error "unit_array: a dummy with active units on both sides"
                }
            } else {
                dict set units $name [list net [dict get $unit d] x $xc y $unit_y]

                # Join the gate pads to the gate bus
                krab::paint $L1 [expr {$xc + $gx1}] [expr {$unit_y + $gy1}] [expr {$xc + $gx2}] [expr {$unit_y + $gy2}]
                set gate_bus [dict get $gate_bus_y [dict get $unit g]]
                krab::paint $L1 [expr {$xc - $riser_w / 2}] [expr {$unit_y + $gy1}] [expr {$xc + $riser_w / 2}] $gate_bus
                krab::kit::call via1 $xc $gate_bus
                lappend buses [list [dict get $unit g] $gate_bus $xc]

                # Drop each stripe to its bus
                # Stripes alternate source and drain from the left. A bus of several tracks gets
                # a via1 on each.
                set j 0
                foreach s $sd {
                    set net [expr {$j % 2 == 0 ? [dict get $unit s] : [dict get $unit d]}]
                    set sxc [expr {$xc + ([lindex $s 0] + [lindex $s 2]) / 2.0}]
                    set track_ys [dict get $sd_bus_y $net]
                    krab::paint $L1 [expr {$xc + [lindex $s 0]}] [lindex $track_ys 0] [expr {$xc + [lindex $s 2]}] [expr {$unit_y + [lindex $s 1]}]
                    foreach by $track_ys {
                        krab::kit::call via1 $sxc $by
                        lappend buses [list $net $by $sxc]
                    }
                    incr j
                }
            }
            incr k
        }
        incr r
    }

    # Draw the metal2 buses
    # One track per net and height, from its leftmost via to its column.
    set tracks [dict create]
    foreach b $buses {
        lassign $b net by bx
        set key "$net $by"
        if {[dict exists $tracks $key]} {
            dict set tracks $key [expr {min([dict get $tracks $key], $bx)}]
        } else {
            dict set tracks $key $bx
        }
    }
    set coly [dict create]
    foreach key [lsort [dict keys $tracks]] {
        lassign $key net by
        set bx [dict get $tracks $key]
        set cx [dict get $colx $net]
        krab::paint $L2 [expr {$bx - $bus_w / 2}] [expr {$by - $bus_w / 2}] [expr {$cx + $bus_w / 2}] [expr {$by + $bus_w / 2}]
        krab::kit::call via2 $cx $by
        if {![dict exists $coly $net] || $by < [dict get $coly $net]} { dict set coly $net $by }
    }

    # Fill between the tracks of a wide bus
    foreach row_plan [dict get $plan rows] {
        dict for {net track_ys} [dict get $row_plan sd_bus_y] {
            if {[llength $track_ys] < 2} continue
            set bx [dict get $tracks "$net [lindex $track_ys 0]"]
            set cx [dict get $colx $net]
            krab::paint $L2 [expr {$bx - $bus_w / 2}] [lindex $track_ys 0] [expr {$cx + $bus_w / 2}] [lindex $track_ys end]
        }
    }

    # Draw the metal3 columns and port stubs
    # The port stub is the last route pitch, above the ring.
    set top [expr {$height + $route_pitch}]
    set ports [dict create]
    foreach net $order {
        set cx [dict get $colx $net]
        if {![dict exists $coly $net]} { error "unit_array: net $net has no bus" }
        krab::paint $L3 [expr {$cx - $col_w / 2}] [expr {[dict get $coly $net] - $bus_w / 2}] [expr {$cx + $col_w / 2}] $top
        set port_rect [list [expr {$cx - $col_w / 2}] [expr {$top - $route_pitch}] [expr {$cx + $col_w / 2}] $top]
        krab::label $net $L3 {*}$port_rect
        dict set ports $net [list layer $L3 rect $port_rect]
    }

    # Draw the ring, stripes and columns of tap on the bulk net
    set box [list 0 0 $width $height]
    set tap_type [expr {$type eq "p" ? "n" : "p"}]
    krab::ring $tap_type $box $ring
    foreach y [dict get $plan stripe_y] {
        krab::kit::call tap $tap_type 0 [expr {$y - $tap_w / 2.0}] $width [expr {$y + $tap_w / 2.0}]
    }
    foreach x [dict get $plan tap_x] {
        krab::kit::call tap $tap_type $x 0 [expr {$x + $tap_w}] $height
    }
    foreach y [dict get $plan beside_y] {
        krab::kit::call tap_local $tap_type 0 [expr {$y - $tap_w / 2.0}] $width [expr {$y + $tap_w / 2.0}]
    }
    if {$type eq "p"} {
        krab::kit::call nwell {*}[krab::grow $box [krab::kit::rule nwell_over]]
    }
    # Centre the bulk label on the grid
    # A ring an odd number of grid steps wide has its centre line half a step off the grid.
    set bulk_y [krab::gsnap [expr {$height - $ring / 2.0}]]
    set bulk_rect [list $ring [expr {$bulk_y - 0.1}] [expr {$ring + 1.0}] [expr {$bulk_y + 0.1}]]
    krab::label $bulk $L1 {*}$bulk_rect
    dict set ports $bulk [list layer $L1 rect $bulk_rect]
    return [dict create bbox [list 0 0 $width $top] ports $ports units $units]
}
