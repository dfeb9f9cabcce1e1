# Guard ring
source [file join [file dirname [file normalize [info script]]] kit.tcl]
source [file join [file dirname [file normalize [info script]]] options.tcl]
source [file join [file dirname [file normalize [info script]]] geometry.tcl]
source [file join [file dirname [file normalize [info script]]] magic.tcl]
source [file join [file dirname [file normalize [info script]]] unit.tcl]
source [file join [file dirname [file normalize [info script]]] ring.tcl]
source [file join [file dirname [file normalize [info script]]] outputs.tcl]

proc krab::guardring {kit cell args} {
    krab::kit::use $kit
    krab::check_cell $cell

    # Parse options
    set roles [concat none [krab::kit::roles]]
    set role [krab::peek $args device none]
    if {$role ni $roles} { error "option -device: '$role' is not one of: [join $roles {, }]" }
    set wlimits {}
    set llimits {}
    if {$role ne "none"} {
        set m [krab::kit::mos $role]
        set wlimits [list [dict get $m wmin] 50]
        set llimits [list [dict get $m lmin] 20]
    }
    set options [krab::options [list \
        type  p           enum {p n} \
        box   {0 0 10 10} any  {} \
        width [krab::kit::rule ring_width] real [list [krab::kit::rule ring_min] 5] \
        net   B           any  {} \
        device none       enum $roles \
        w     2           size $wlimits \
        l     1           size $llimits \
        nf    2           int  {1 16} \
    ] $args]
    dict with options {}

    # Check the box and net
    if {[llength $box] != 4} { error "option -box: '$box' is not four numbers x1 y1 x2 y2" }
    foreach value $box {
        if {![string is double -strict $value]} { error "option -box: '$value' is not a number" }
        if {![krab::ongrid $value]} { error "option -box: $value is not on the [krab::kit::rule grid] um grid" }
    }
    lassign $box x1 y1 x2 y2
    if {$x2 - $x1 <= 0 || $y2 - $y1 <= 0} { error "option -box: '$box' is not a positive size" }
    # Bound the box as the arrays' rows are bounded
    if {$x2 - $x1 > 1000 + 1e-6 || $y2 - $y1 > 1000 + 1e-6} {
        error "option -box: '$box' is [krab::fmt [expr {$x2 - $x1}]] x [krab::fmt [expr {$y2 - $y1}]] um, over the bound of 1000 um a side"
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} { error "option -net: '$net' is not a net name" }

    # Check the enclosed device
    if {$device eq "none"} {
        foreach {opt val} $args {
            if {$opt in {-w -l -nf}} { error "option $opt: the ring holds no device (-device none)" }
        }
    } else {
        set device_type [dict get [krab::kit::mos $device] type]
        set tie [expr {$device_type eq "n" ? "p" : "n"}]
        if {$type ne $tie} {
            set article [expr {$device_type eq "n" ? "an" : "a"}]
            error "option -device: $device is $article $device_type device, whose body only a ring of -type $tie ties (this ring is -type $type)"
        }
        if {[string toupper $net] in {D G S}} {
            error "option -net: $net is also a port of the device (D, G, S)"
        }

        # Room for the device. The ring keeps the diffusion-to-tap spacing from everything the
        # device and its wiring draw, which also clears their poly, li and metal1.
        set unit [krab::measure_unit $kit $device $w $l $nf]
        set clearance [krab::kit::rule tap_space]
        lassign [krab::guardring_extent $unit [krab::guardring_wiring $unit]] ex1 ey1 ex2 ey2
        set need_width [krab::gsnap [expr {$ex2 - $ex1 + 2 * $clearance}]]
        set need_height [krab::gsnap [expr {$ey2 - $ey1 + 2 * $clearance}]]
        if {$x2 - $x1 < $need_width - 1e-9 || $y2 - $y1 < $need_height - 1e-9} {
            error "option -box: '$box' is [krab::fmt [expr {$x2 - $x1}]] x [krab::fmt [expr {$y2 - $y1}]] um; the $device device (-w $w -l $l -nf $nf) with its clearance to the ring needs at least [krab::fmt $need_width] x [krab::fmt $need_height] um"
        }

        # Centre the device, within the ring's latch-up reach
        # The ring is the device's only tap, so a box much larger than the device, or a device
        # wider than twice the reach, leaves diffusion out of it.
        lassign [dict get $unit bbox] ux1 uy1 ux2 uy2
        set origin_x [krab::guardring_place $x1 $x2 [expr {($ux1 + $ux2) / 2.0}] $ex1 $ex2 $clearance]
        set origin_y [krab::guardring_place $y1 $y2 [expr {($uy1 + $uy2) / 2.0}] $ey1 $ey2 $clearance]
        set outline [list [expr {$origin_x + $ux1}] [expr {$origin_y + $uy1}] [expr {$origin_x + $ux2}] [expr {$origin_y + $uy2}]]
        if {![krab::covered $outline [krab::ring_reach [krab::grow $box $width] $width]]} {
            error "option -box: the $device device (-w $w -l $l -nf $nf) in the box '$box' has diffusion beyond the latch-up distance ([krab::fmt [krab::kit::rule latchup_reach]] um from a tap contact) of the ring, its only tap; give a box closer to the size it needs ([krab::fmt $need_width] x [krab::fmt $need_height] um) or a smaller device"
        }
    }

    # Draw the ring around the box
    krab::remove_outputs $kit $cell
    set magdir [file join $krab::build $kit mag]
    file mkdir $magdir
    krab::new_cell $cell
    set outer [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]]
    krab::ring $type $outer $width
    if {$type eq "n"} {
        krab::kit::call nwell {*}[krab::grow $outer [krab::kit::rule nwell_over]]
    }
    set L1 [krab::kit::layer m1]
    set ports [dict create]
    set devices {}
    if {$device ne "none"} {
        set unit [krab::mos_unit $device $w $l $nf $magdir]
        set shapes [krab::guardring_wiring $unit]

        # Place the unit where its reach was tested
        box values [krab::i $origin_x]i [krab::i $origin_y]i [krab::i $origin_x]i [krab::i $origin_y]i
        getcell [dict get $unit cell] child 0 0
        identify M1

        # Draw its wiring
        krab::paint_shapes $shapes $origin_x $origin_y

        # Port labels on the device's stripes and gate pad. Signoff reads labels on metal of
        # the top cell only, so that metal is painted again here.
        foreach {port rect} [list D [lindex [dict get $unit sd] 1] G [lindex [dict get $unit gates] 0] S [lindex [dict get $unit sd] 0]] {
            lassign $rect a b c d
            set port_rect [list [expr {$origin_x + $a}] [expr {$origin_y + $b}] [expr {$origin_x + $c}] [expr {$origin_y + $d}]]
            krab::paint $L1 {*}$port_rect
            krab::label $port $L1 {*}$port_rect
            dict set ports $port [list layer $L1 rect $port_rect]
        }

        # Schematic device, its body on the ring
        set sym [krab::kit::call mos_symbol $device $w $l $nf]
        set terms [dict create d D g G s S b $net]
        set pins [dict create]
        dict for {pin term} [dict get $sym pins] { dict set pins $pin [dict get $terms $term] }
        lappend devices [dict create name M1 symbol [dict get $sym symbol] pins $pins params [dict get $sym params]]
    }

    # Label the ring's port on the top side
    # The label is centred on the grid, as a ring an odd number of grid steps wide has its centre
    # line half a step off it.
    lassign $outer ox1 oy1 ox2 oy2
    set label_y [krab::gsnap [expr {$oy2 - $width / 2.0}]]
    set label_rect [list [expr {$ox1 + $width}] [expr {$label_y - 0.1}] [expr {$ox1 + $width + 1.0}] [expr {$label_y + 0.1}]]
    krab::label $net $L1 {*}$label_rect
    dict set ports $net [list layer $L1 rect $label_rect]

    # Write the cell
    set geo [dict create bbox $outer ports $ports]
    return [krab::finish $kit $cell [dict keys $ports] $devices $geo]
}

# Wiring of a unit, in its own coordinates: {LAYER x1 y1 x2 y2} and {via1 x y}. The kit's
# generator puts the gate pads of short gates with several fingers above and below the stripes,
# and a metal1 path left of the stripes then joins the two rows. Sources (even stripes) and
# drains (odd stripes) join on metal2, one route pitch below and above the row of via1.
proc krab::guardring_wiring {unit} {
    set L1 [krab::kit::layer m1]
    set L2 [krab::kit::layer m2]
    set route_pitch [krab::kit::rule route_pitch]
    set bus_w [krab::kit::rule bus_w]
    set riser_w [krab::kit::rule riser_w]
    set m1_space [krab::kit::rule m1_s]
    set stripes [dict get $unit sd]
    set via_y [krab::gsnap [expr {([lindex $stripes 0 1] + [lindex $stripes 0 3]) / 2.0}]]
    set shapes {}

    # Join each row of gate pads
    set bars {}
    foreach above {1 0} {
        set row {}
        foreach g [dict get $unit gates] {
            if {([lindex $g 1] > $via_y) == $above} { lappend row $g }
        }
        if {![llength $row]} continue
        lassign [lindex $row 0] a b c d
        foreach g $row {
            set a [expr {min($a, [lindex $g 0])}]; set b [expr {min($b, [lindex $g 1])}]
            set c [expr {max($c, [lindex $g 2])}]; set d [expr {max($d, [lindex $g 3])}]
        }
        lappend bars [list $a $b $c $d]
    }
    if {[llength $bars] == 2} {
        # Side path clear of the first via1
        set px2 [krab::gsnap [expr {([lindex $stripes 0 0] + [lindex $stripes 0 2]) / 2.0 - $bus_w / 2.0 - $m1_space}]]
        set px1 [expr {$px2 - $riser_w}]
        lassign $bars top bottom
        lappend shapes [list $L1 $px1 [lindex $bottom 1] $px2 [lindex $top 3]]
        lset bars 0 0 $px1
        lset bars 1 0 $px1
    }

    # Widen a lone pad to the area rule
    set area [krab::kit::rule m1_area]
    set grid [krab::kit::rule grid]
    foreach bar $bars {
        lassign $bar a b c d
        set grow [expr {ceil(($area / ($d - $b) - ($c - $a)) / 2.0 / $grid - 1e-6) * $grid}]
        if {$grow > 0} { set a [expr {$a - $grow}]; set c [expr {$c + $grow}] }
        lappend shapes [list $L1 $a $b $c $d]
    }

    # Via1 on each stripe, risers to the bus
    foreach {parity dir} {0 -1 1 1} {
        set xs {}
        set j 0
        foreach s $stripes {
            if {$j % 2 == $parity} { lappend xs [krab::gsnap [expr {([lindex $s 0] + [lindex $s 2]) / 2.0}]] }
            incr j
        }
        if {[llength $xs] < 2} {
            # Lengthen a lone stripe down to the area rule
            # A narrow unit's stripes are short; below them is only the ring's clearance.
            set s [lindex $stripes $parity]
            lassign $s a b c d
            set need [expr {ceil($area / ($c - $a) / $grid - 1e-6) * $grid}]
            if {$d - $b < $need - 1e-9} { lappend shapes [list $L1 $a [expr {$d - $need}] $c $d] }
            continue
        }
        set by [expr {$via_y + $dir * $route_pitch}]
        foreach x $xs {
            lappend shapes [list via1 $x $via_y]
            lappend shapes [list $L2 [expr {$x - $riser_w / 2.0}] [expr {min($via_y, $by)}] [expr {$x + $riser_w / 2.0}] [expr {max($via_y, $by)}]]
        }
        lappend shapes [list $L2 [expr {[lindex $xs 0] - $riser_w / 2.0}] [expr {$by - $bus_w / 2.0}] \
                                 [expr {[lindex $xs end] + $riser_w / 2.0}] [expr {$by + $bus_w / 2.0}]]
    }
    return $shapes
}

# Extent of a unit and its wiring. A via1 counts as a square of the bus width, which covers its
# pads.
proc krab::guardring_extent {unit shapes} {
    set bus_w [krab::kit::rule bus_w]
    lassign [dict get $unit bbox] x1 y1 x2 y2
    foreach s $shapes {
        if {[lindex $s 0] eq "via1"} {
            lassign $s kind x y
            set r [list [expr {$x - $bus_w / 2.0}] [expr {$y - $bus_w / 2.0}] [expr {$x + $bus_w / 2.0}] [expr {$y + $bus_w / 2.0}]]
        } else {
            set r [lrange $s 1 4]
        }
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Unit origin along one axis of the box
proc krab::guardring_place {lo hi mid e1 e2 clearance} {
    # Centre on the grid, moved only as far as the clearance needs
    set at [krab::gsnap [expr {($lo + $hi) / 2.0 - $mid}]]
    set least [krab::gsnap [expr {$lo + $clearance - $e1}]]
    set most [krab::gsnap [expr {$hi - $clearance - $e2}]]
    return [expr {min(max($at, $least), $most)}]
}
