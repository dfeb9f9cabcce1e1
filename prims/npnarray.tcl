# Bipolar 1:N array
source [file join [file dirname [file normalize [info script]]] kit.tcl]
source [file join [file dirname [file normalize [info script]]] options.tcl]
source [file join [file dirname [file normalize [info script]]] geometry.tcl]
source [file join [file dirname [file normalize [info script]]] magic.tcl]
source [file join [file dirname [file normalize [info script]]] ring.tcl]
source [file join [file dirname [file normalize [info script]]] outputs.tcl]

proc krab::npnarray {kit cell args} {
    krab::kit::use $kit
    krab::check_cell $cell

    # Parse options
    set roles [dict keys [krab::kit::get npn]]
    set options [krab::options [list \
        npn    [lindex $roles 0] enum $roles \
        rows   3  int {3 13} \
        cols   3  int {3 13} \
        active "" any {} \
        ring   [krab::kit::rule ring_width] real [list [krab::kit::rule ring_min] 5] \
    ] $args]
    dict with options {}

    # Check the sizes and the active count
    foreach {name value} [list rows $rows cols $cols] {
        if {$value % 2 == 0} { error "option -$name: $value is not odd; Q2 needs a centre unit" }
    }
    set q1_count [expr {$rows * $cols - 1}]
    if {$active eq ""} { set active $q1_count }
    if {![string is integer -strict $active]} { error "option -active: '$active' is not an integer" }
    if {$active < 1} { error "option -active: $active is under the minimum 1" }
    if {$active > $q1_count} {
        error "option -active: $active is over the maximum $q1_count, the Q1 units of a $rows x $cols array"
    }

    # Plan the cell
    set geo [krab::kit::call npn_geometry $npn]
    set plan [krab::npnarray_plan $geo $rows $cols $active $ring]

    # Draw the unit, then the cell
    # The unit is drawn first, as drawing it may leave another cell loaded.
    krab::remove_outputs $kit $cell
    set magdir [file join $krab::build $kit mag]
    file mkdir $magdir
    set unit_cell [krab::kit::call npn_draw $npn $magdir]
    krab::new_cell $cell
    set tie_pin [dict get $geo tie_pin]

    # Place the units
    foreach unit [dict get $plan units] {
        lassign $unit name kind r c x y
        box values [krab::i $x]i [krab::i $y]i [krab::i $x]i [krab::i $y]i
        getcell $unit_cell child 0 0
        identify $name

        # Join its pins, or tie a dummy
        if {$kind eq "dummy"} {
            krab::paint_shapes [dict get $geo connect $tie_pin] $x $y
            krab::paint_shapes [dict get $geo tie] $x $y
        } else {
            foreach pin {c b e} { krab::paint_shapes [dict get $geo connect $pin] $x $y }
        }
    }

    # Fill the wells between the units
    krab::kit::call npn_wells [dict get $plan q1_box] [dict get $plan q2_box] [dict get $plan gaps]

    # Draw the metal2 tracks and metal3 columns
    set L2 [krab::kit::layer m2]
    set L3 [krab::kit::layer m3]
    set half_track [expr {[dict get $geo track_w] / 2.0}]
    set half_col [expr {[krab::kit::rule col_w] / 2.0}]
    set pad [expr {[krab::kit::rule bus_w] / 2.0}]
    foreach track [dict get $plan tracks] {
        lassign $track net x1 x2 y
        krab::paint $L2 [expr {$x1 - $half_track}] [expr {$y - $half_track}] [expr {$x2 + $half_track}] [expr {$y + $half_track}]
    }
    set ports [dict create]
    foreach column [dict get $plan columns] {
        lassign $column net x vias y2 port
        foreach y $vias { krab::kit::call via2 $x $y }
        set y1 [tcl::mathfunc::min {*}$vias]
        krab::paint $L3 [expr {$x - $half_col}] [expr {$y1 - $pad}] [expr {$x + $half_col}] $y2
        if {$port} {
            set rect [list [expr {$x - $half_col}] [dict get $plan height] [expr {$x + $half_col}] $y2]
            krab::label $net $L3 {*}$rect
            dict set ports $net [list layer $L3 rect $rect]
        }
    }

    # Substrate ring on VSS
    # It is the substrate tap around the array, outside every well of the array.
    set outer [list 0 0 [dict get $plan width] [dict get $plan height]]
    krab::ring p $outer $ring

    # Label the ring on its top side
    set L1 [krab::kit::layer m1]
    set label_y [krab::gsnap [expr {[dict get $plan height] - $ring / 2.0}]]
    set label_rect [list $ring [expr {$label_y - 0.1}] [expr {$ring + 1.0}] [expr {$label_y + 0.1}]]
    krab::label VSS $L1 {*}$label_rect
    dict set ports VSS [list layer $L1 rect $label_rect]

    # Tie the units' own rings to the ring
    krab::kit::call npn_ties $npn [dict get $plan units] $outer $ring

    # Write the cell
    set order {C1 B1 E1 C2 B2 E2 VSS}
    set ports [dict create {*}[concat {*}[lmap net $order {list $net [dict get $ports $net]}]]]
    set devices [krab::npnarray_devices $npn [dict get $plan units] $tie_pin]
    set bbox [list 0 0 [dict get $plan width] [dict get $plan top]]
    return [krab::finish $kit $cell $order $devices [dict create bbox $bbox ports $ports]]
}

# Plan the array in um
# Columns and rows are numbered from the lower left. The centre column and row stand q2_space
# from their neighbours, the others the unit space apart.
proc krab::npnarray_plan {geo rows cols active ring} {
    set route_pitch [krab::kit::rule route_pitch]
    set col_pitch [krab::kit::rule col_pitch]
    set margin [krab::kit::rule margin]
    lassign [dict get $geo bbox] ux1 uy1 ux2 uy2
    set unit_w [expr {$ux2 - $ux1}]
    set unit_h [expr {$uy2 - $uy1}]
    set space [dict get $geo space]
    set q2_space [dict get $geo q2_space]
    set centre_col [expr {($cols - 1) / 2}]
    set centre_row [expr {($rows - 1) / 2}]

    # Place the columns and rows
    # Their lower left edges, each on the kit grid.
    set start [expr {$ring + $margin}]
    set lefts {}
    for {set c 0} {$c < $cols} {incr c} {
        set extra [expr {$c < $centre_col ? 0 : ($c == $centre_col ? 1 : 2)}]
        lappend lefts [krab::gsnap [expr {$start + $c * ($unit_w + $space) + $extra * ($q2_space - $space)}]]
    }
    set bottoms {}
    for {set r 0} {$r < $rows} {incr r} {
        set extra [expr {$r < $centre_row ? 0 : ($r == $centre_row ? 1 : 2)}]
        lappend bottoms [krab::gsnap [expr {$start + $r * ($unit_h + $space) + $extra * ($q2_space - $space)}]]
    }
    set right [expr {[lindex $lefts end] + $unit_w}]
    set top_edge [expr {[lindex $bottoms end] + $unit_h}]
    set width [krab::gsnap [expr {ceil(($right + $margin + $ring) / $route_pitch - 1e-9) * $route_pitch}]]
    set height [krab::gsnap [expr {ceil(($top_edge + $margin + $ring) / $route_pitch - 1e-9) * $route_pitch}]]

    # Order Q1 by distance from Q2, in point-symmetric pairs
    # Each pair's first unit lies above Q2 or level with it on the right, so that every even
    # count of active units has its centroid on Q2's centre.
    set qx [expr {[lindex $lefts $centre_col] + $unit_w / 2.0}]
    set qy [expr {[lindex $bottoms $centre_row] + $unit_h / 2.0}]
    set pairs {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set dr [expr {$r - $centre_row}]
            set dc [expr {$c - $centre_col}]
            if {$dr < 0 || ($dr == 0 && $dc <= 0)} continue
            set dx [expr {[lindex $lefts $c] + $unit_w / 2.0 - $qx}]
            set dy [expr {[lindex $bottoms $r] + $unit_h / 2.0 - $qy}]
            set distance [format %.4f [expr {hypot($dx, $dy)}]]
            lappend pairs [list $distance $dr $dc]
        }
    }
    set order {}
    foreach pair [lsort -real -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $pairs]]] {
        lassign $pair distance dr dc
        lappend order [list [expr {$centre_row + $dr}] [expr {$centre_col + $dc}]]
        lappend order [list [expr {$centre_row - $dr}] [expr {$centre_col - $dc}]]
    }
    set kinds [dict create "$centre_row $centre_col" Q2]
    set k 0
    foreach place $order {
        dict set kinds $place [expr {$k < $active ? "Q1" : "dummy"}]
        incr k
    }

    # Name the units
    set units {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set kind [dict get $kinds "$r $c"]
            set x [expr {[lindex $lefts $c] - $ux1}]
            set y [expr {[lindex $bottoms $r] - $uy1}]
            lappend units [list ${kind}_${r}_$c $kind $r $c $x $y]
        }
    }

    # Gaps between the units
    set x1 [lindex $lefts 0]
    set y1 [lindex $bottoms 0]
    set gaps {}
    for {set c 0} {$c < $cols - 1} {incr c} {
        set a [expr {[lindex $lefts $c] + $unit_w}]
        set b [lindex $lefts [expr {$c + 1}]]
        if {$b - $a > 1e-6} { lappend gaps [list $a $y1 $b $top_edge] }
    }
    for {set r 0} {$r < $rows - 1} {incr r} {
        set a [expr {[lindex $bottoms $r] + $unit_h}]
        set b [lindex $bottoms [expr {$r + 1}]]
        if {$b - $a > 1e-6} { lappend gaps [list $x1 $a $right $b] }
    }
    set q2_x [lindex $lefts $centre_col]
    set q2_y [lindex $bottoms $centre_row]
    set q2_box [list $q2_x $q2_y [expr {$q2_x + $unit_w}] [expr {$q2_y + $unit_h}]]

    # Metal3 columns
    # Q1's columns run from the lowest row up through the ring left of Q2, and short ones
    # right of Q2 join the centre row's right tracks to the row above. Q2's run up from Q2, each
    # from a track of its own to its pin.
    set q1_nets {c C1 b B1 e E1}
    set q2_nets {c C2 b B2 e E2}
    set top [expr {$height + $route_pitch}]
    set offsets [dict create c [expr {2 * $col_pitch}] b $col_pitch e [expr {-$col_pitch}]]
    set centre_y [expr {[lindex $bottoms $centre_row] - $uy1}]
    set above_y [expr {[lindex $bottoms [expr {$centre_row + 1}]] - $uy1}]
    set columns {}
    set tracks {}
    set ends [dict create]
    foreach {column nets reach} [list [expr {$centre_col - 1}] $q1_nets all $centre_col $q2_nets q2 \
                                      [expr {$centre_col + 1}] $q1_nets jump] {
        set unit_x [expr {[lindex $lefts $column] - $ux1}]
        set base [expr {round(($unit_x + $ux1 + $unit_w / 2.0) / $route_pitch) * $route_pitch}]
        dict for {pin net} $nets {
            set x [krab::gsnap [expr {$base + [dict get $offsets $pin]}]]
            lassign [dict get $geo tracks $pin] land_x track_y
            set land [expr {$unit_x + $land_x}]
            switch -- $reach {
                all {
                    set vias [lmap b $bottoms {expr {$b - $uy1 + $track_y}}]
                    lappend columns [list $net $x $vias $top 1]
                    dict set ends left $pin [expr {max($land, $x)}]
                }
                q2 {
                    set y [expr {$centre_y + $track_y}]
                    lappend tracks [list $net [expr {min($land, $x)}] [expr {max($land, $x)}] $y]
                    lappend columns [list $net $x [list $y] $top 1]
                }
                jump {
                    set y [expr {$centre_y + $track_y}]
                    set y_above [expr {$above_y + $track_y}]
                    lappend columns [list $net $x [list $y $y_above] [expr {$y_above + [krab::kit::rule bus_w] / 2.0}] 0]
                    dict set ends right $pin [expr {min($land, $x)}]
                }
            }
        }
    }

    # Metal2 tracks, one per pin and row
    # The centre row's tracks stop at the columns either side of Q2, clear of Q2's own tracks.
    for {set r 0} {$r < $rows} {incr r} {
        set y0 [expr {[lindex $bottoms $r] - $uy1}]
        dict for {pin at} [dict get $geo tracks] {
            set y [expr {$y0 + [lindex $at 1]}]
            set net [dict get $q1_nets $pin]
            if {$r != $centre_row} {
                lappend tracks [list $net $x1 $right $y]
            } else {
                lappend tracks [list $net $x1 [dict get $ends left $pin] $y]
                lappend tracks [list $net [dict get $ends right $pin] $right $y]
            }
        }
    }

    return [dict create units $units q1_box [list $x1 $y1 $right $top_edge] q2_box $q2_box gaps $gaps \
                tracks $tracks columns $columns width $width height $height top $top]
}

# Schematic devices of the units
# A dummy's collector, base and emitter are on the net of Q1's pin that ties them.
proc krab::npnarray_devices {role units tie_pin} {
    set symbol [krab::kit::call npn_symbol $role]
    set nets [dict create Q1 {c C1 b B1 e E1} Q2 {c C2 b B2 e E2}]
    set tie_net [dict get $nets Q1 $tie_pin]
    dict set nets dummy [list c $tie_net b $tie_net e $tie_net]
    set devices {}
    foreach unit $units {
        lassign $unit name kind r c
        set terms [dict get $nets $kind]
        dict set terms s VSS
        set pins [dict create]
        dict for {pin term} [dict get $symbol pins] { dict set pins $pin [dict get $terms $term] }
        set device_name [expr {$kind eq "dummy" ? "QDUM_${r}_$c" : $name}]
        lappend devices [dict create name $device_name symbol [dict get $symbol symbol] pins $pins params [dict get $symbol params]]
    }
    return $devices
}
