# Guard ring
source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc krab::guardring {kit cell args} {
    krab::kit::use $kit
    krab::check_cell $cell

    # Parse options
    set options [krab::options [list \
        type  p           enum {p n} \
        box   {0 0 10 10} any  {} \
        width [krab::kit::rule ring_width] real [list [krab::kit::rule ring_min] 5] \
        net   B           any  {} \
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
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} { error "option -net: '$net' is not a net name" }

    # Draw the ring around the box
    krab::remove_outputs $kit $cell
    krab::new_cell $cell
    set outer [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]]
    krab::ring $type $outer $width
    if {$type eq "n"} {
        krab::kit::call nwell {*}[krab::grow $outer [krab::kit::rule nwell_over]]
    }

    # Label the port on the top side
    lassign $outer ox1 oy1 ox2 oy2
    set label_rect [list [expr {$ox1 + $width}] [expr {$oy2 - $width / 2.0 - 0.1}] [expr {$ox1 + $width + 1.0}] [expr {$oy2 - $width / 2.0 + 0.1}]]
    set L1 [krab::kit::layer m1]
    krab::label $net $L1 {*}$label_rect

    # Write the cell
    set geo [dict create bbox $outer ports [dict create $net [list layer $L1 rect $label_rect]]]
    return [krab::finish $kit $cell [list $net] {} $geo]
}
