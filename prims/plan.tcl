# Array plan
source [file join [file dirname [file normalize [info script]]] kit.tcl]
source [file join [file dirname [file normalize [info script]]] geometry.tcl]
source [file join [file dirname [file normalize [info script]]] ring.tcl]

# Choose the taps of an array
# A stripe between rows comes first, then a column beside every unit as well, then a stripe
# below and above each row's units alone. Columns add no reach to those stripes, because a unit
# too wide for the columns and too tall for the stripes is out of reach of both at its centre.
proc krab::plan_taps {unit_cell space rows ring order {tracks 1}} {
    foreach {stripes columns beside} {0 0 0 1 0 0 1 1 0 0 0 1} {
        if {$stripes && !$columns && [llength $rows] < 2} continue
        if {$beside && ![krab::kit::get local_taps]} continue
        set plan [krab::array_plan $unit_cell $space $rows $ring $order $stripes $columns $beside $tracks]
        if {[krab::plan_in_reach $unit_cell $plan $ring]} { return $plan }
    }
    lassign [dict get $unit_cell bbox] ux1 uy1 ux2 uy2
    error "option -w: no tap that the array can place comes within the latch-up distance\
           ([krab::fmt [krab::kit::rule latchup_reach]] um from a tap contact) of all the diffusion of\
           units [krab::fmt [expr {$ux2 - $ux1}]] um wide and [krab::fmt [expr {$uy2 - $uy1}]] um tall;\
           give a smaller -w, -l or -nf"
}

# Place units, buses, columns and taps in um
# Nothing is drawn, so that the reach of the taps can be tested first. With STRIPES a tap stripe
# runs between each two rows, with COLUMNS a tap column stands beside every unit, and with BESIDE
# a tap stripe without metal1 runs just below and just above each row's units. Each source and
# drain bus takes TRACKS route pitches.
proc krab::array_plan {unit_cell space rows ring order stripes columns {beside 0} {tracks 1}} {
    # Read rules and unit geometry
    set route_pitch [krab::kit::rule route_pitch]
    set bus_w       [krab::kit::rule bus_w]
    set col_w       [krab::kit::rule col_w]
    set col_pitch   [krab::kit::rule col_pitch]
    set margin      [krab::kit::rule margin]
    set tap_w       [krab::kit::rule ring_min]
    set tap_space   [krab::kit::rule tap_space]
    lassign [dict get $unit_cell bbox] ux1 uy1 ux2 uy2
    set unit_width [expr {$ux2 - $ux1}]
    set ncol [llength $order]
    set nunits [llength [lindex $rows 0]]

    # Place units and columns in x
    # A tap column keeps tap_space from the units beside it and a margin from the ring.
    if {$columns} {
        set unit_pitch [krab::gsnap [expr {$unit_width + 2 * $tap_space + $tap_w}]]
        set x0 [krab::gsnap [expr {ceil(($ring + $margin + $tap_w + $tap_space) / $route_pitch) * $route_pitch}]]
    } else {
        set unit_pitch [krab::gsnap [expr {$unit_width + $space}]]
        set x0 [krab::gsnap [expr {ceil(($ring + $margin) / $route_pitch) * $route_pitch}]]
    }
    set unit_x {}
    for {set k 0} {$k < $nunits} {incr k} { lappend unit_x [expr {$x0 - $ux1 + $k * $unit_pitch}] }
    set units_end [expr {[lindex $unit_x end] + $ux2}]
    set tap_x {}
    if {$columns} {
        for {set k 0} {$k <= $nunits} {incr k} { lappend tap_x [expr {$x0 + $k * $unit_pitch - $tap_space - $tap_w}] }
        set units_end [expr {[lindex $tap_x end] + $tap_w}]
    }
    set colx0 [expr {ceil(($units_end + $margin + $col_w / 2.0) / $route_pitch) * $route_pitch}]
    set colx [dict create]
    set k 0
    foreach net $order { dict set colx $net [krab::gsnap [expr {$colx0 + $k * $col_pitch}]]; incr k }
    # Width and height are whole route pitches, so that cells abut on the route grid.
    set width [krab::gsnap [expr {ceil(($colx0 + ($ncol - 1) * $col_pitch + $col_w / 2.0 + $margin + $ring) / $route_pitch - 1e-9) * $route_pitch}]]

    # Rows from the bottom
    set y [krab::gsnap [expr {ceil(($ring + $margin + $bus_w / 2.0) / $route_pitch) * $route_pitch}]]
    set row_plans {}
    set stripe_y {}
    set beside_y {}
    set r 0
    foreach row $rows {
        # Collect the row's nets
        set sd_nets {}; set gate_nets {}
        foreach unit $row {
            if {$unit eq "dummy"} continue
            foreach n [list [dict get $unit s] [dict get $unit d]] { if {$n ni $sd_nets} { lappend sd_nets $n } }
            if {[dict get $unit g] ni $gate_nets} { lappend gate_nets [dict get $unit g] }
        }
        set sd_nets [lsort -command [list krab::by_order $order] $sd_nets]
        set gate_nets [lsort -command [list krab::by_order $order] $gate_nets]

        # Place buses and devices in y
        set sd_bus_y [dict create]
        foreach n $sd_nets {
            set track_ys {}
            for {set t 0} {$t < $tracks} {incr t} { lappend track_ys $y; set y [expr {$y + $route_pitch}] }
            dict set sd_bus_y $n $track_ys
        }
        set unit_bottom [expr {$y - $route_pitch + $bus_w / 2.0 + $margin}]
        if {$beside} { set unit_bottom [expr {$unit_bottom + $tap_w + $tap_space}] }
        set unit_y [krab::gsnap [expr {$unit_bottom - $uy1}]]
        set unit_top [expr {$unit_y + $uy2}]
        set row_top $unit_top

        # Put stripes beside the units
        # Each keeps tap_space from the units and a margin from the buses.
        if {$beside} {
            lappend beside_y [krab::gsnap [expr {$unit_y + $uy1 - $tap_space - $tap_w / 2.0}]]
            lappend beside_y [krab::gsnap [expr {$unit_top + $tap_space + $tap_w / 2.0}]]
            set row_top [expr {$unit_top + $tap_space + $tap_w}]
        }
        set y [expr {ceil(($row_top + $margin + $bus_w / 2.0) / $route_pitch) * $route_pitch}]
        set gate_bus_y [dict create]
        foreach n $gate_nets { dict set gate_bus_y $n $y; set y [expr {$y + $route_pitch}] }
        set y [expr {$y + $route_pitch}]
        lappend row_plans [dict create sd_bus_y $sd_bus_y unit_y $unit_y gate_bus_y $gate_bus_y]

        # Leave two route pitches for a stripe
        # Its tap then keeps more than a margin from the via1 pads of the buses either side.
        if {$stripes && $r < [llength $rows] - 1} {
            lappend stripe_y $y
            set y [expr {$y + 2 * $route_pitch}]
        }
        incr r
    }

    # Round the height up to the route grid
    set height [krab::gsnap [expr {ceil(($y - $route_pitch + $margin + $ring) / $route_pitch - 1e-9) * $route_pitch}]]
    return [dict create unit_x $unit_x unit_pitch $unit_pitch rows $row_plans colx $colx width $width \
                        height $height stripe_y $stripe_y beside_y $beside_y tap_x $tap_x]
}

# Test that the taps reach every unit
# Magic grows the tap contacts in squares, so the reach is a distance along x or y, whichever is
# longer. The kit's latchup_reach counts from a contact's centre line, which is a tap stripe's own
# centre line less half of ring_min at each end. A unit's diffusion is taken as its whole outline.
proc krab::plan_in_reach {unit_cell plan ring} {
    set reach [krab::kit::rule latchup_reach]
    set tap_w [krab::kit::rule ring_min]
    set inset [expr {$tap_w / 2.0}]
    set width [dict get $plan width]
    set height [dict get $plan height]
    lassign [dict get $unit_cell bbox] ux1 uy1 ux2 uy2

    # Reach of the ring and the stripes
    set reaches [krab::ring_reach [list 0 0 $width $height] $ring]
    foreach y [concat [dict get $plan stripe_y] [dict get $plan beside_y]] {
        lappend reaches [krab::grow [list $inset $y [expr {$width - $inset}] $y] $reach]
    }

    # Test each unit with the columns beside it
    # A column further away reaches less of the unit than these two.
    set tap_x [dict get $plan tap_x]
    foreach row_plan [dict get $plan rows] {
        set unit_y [dict get $row_plan unit_y]
        set k 0
        foreach xc [dict get $plan unit_x] {
            set near $reaches
            foreach x [lrange $tap_x $k [expr {$k + 1}]] {
                set centre [expr {$x + $tap_w / 2.0}]
                lappend near [krab::grow [list $centre $inset $centre [expr {$height - $inset}]] $reach]
            }
            set outline [list [expr {$xc + $ux1}] [expr {$unit_y + $uy1}] [expr {$xc + $ux2}] [expr {$unit_y + $uy2}]]
            if {![krab::covered $outline $near]} { return 0 }
            incr k
        }
    }
    return 1
}

# Compare nets by column order
proc krab::by_order {order a b} {
    return [expr {[lsearch $order $a] - [lsearch $order $b]}]
}
