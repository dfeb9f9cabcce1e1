# Numbers and rectangles
source [file join [file dirname [file normalize [info script]]] kit.tcl]

# Shortest form on the 1 nm grid
proc krab::fmt {x} {
    set text [format %.3f $x]
    set text [string trimright [string trimright $text 0] .]
    if {$text eq "-0"} { set text 0 }
    return $text
}

# Snap to the kit grid
proc krab::gsnap {x} {
    set grid [krab::kit::rule grid]
    return [expr {round($x / $grid) * $grid}]
}

# Test for the kit grid, or another
proc krab::ongrid {x {grid ""}} {
    if {$grid eq ""} { set grid [krab::kit::rule grid] }
    return [expr {abs($x / $grid - round($x / $grid)) < 1e-6}]
}

# Grow a rectangle on all sides
proc krab::grow {rect distance} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 - $distance}] [expr {$y1 - $distance}] [expr {$x2 + $distance}] [expr {$y2 + $distance}]]
}

# Bounding boxes of touching rectangles
proc krab::pieces {rects} {
    set n [llength $rects]

    # Join overlapping rectangles
    for {set k 0} {$k < $n} {incr k} { set parent($k) $k }
    proc ::krab::_find {k} {
        upvar parent parent
        while {$parent($k) != $k} { set k $parent($k) }
        return $k
    }
    for {set a 0} {$a < $n} {incr a} {
        lassign [lindex $rects $a] ax1 ay1 ax2 ay2
        for {set b [expr {$a + 1}]} {$b < $n} {incr b} {
            lassign [lindex $rects $b] bx1 by1 bx2 by2
            if {$ax1 <= $bx2 + 1e-9 && $bx1 <= $ax2 + 1e-9 && $ay1 <= $by2 + 1e-9 && $by1 <= $ay2 + 1e-9} {
                set root_a [_find $a]; set root_b [_find $b]
                if {$root_a != $root_b} { set parent($root_b) $root_a }
            }
        }
    }
    set boxes [dict create]
    for {set k 0} {$k < $n} {incr k} {
        set r [_find $k]
        lassign [lindex $rects $k] x1 y1 x2 y2
        if {[dict exists $boxes $r]} {
            lassign [dict get $boxes $r] p1 q1 p2 q2
            dict set boxes $r [list [expr {min($p1,$x1)}] [expr {min($q1,$y1)}] [expr {max($p2,$x2)}] [expr {max($q2,$y2)}]]
        } else {
            dict set boxes $r [list $x1 $y1 $x2 $y2]
        }
    }
    return [lsort -real -index 0 [lsort -real -index 1 [dict values $boxes]]]
}

# Test that rectangles cover a rectangle
# Each cover cuts what is left into at most four rectangles outside it. Slivers under 1e-6 um
# count as covered.
proc krab::covered {rect covers} {
    set left [list $rect]
    foreach cover $covers {
        lassign $cover cx1 cy1 cx2 cy2
        set next {}
        foreach piece $left {
            lassign $piece x1 y1 x2 y2
            if {$cx1 >= $x2 - 1e-6 || $cx2 <= $x1 + 1e-6 || $cy1 >= $y2 - 1e-6 || $cy2 <= $y1 + 1e-6} {
                lappend next $piece
                continue
            }
            set mx1 [expr {max($x1, $cx1)}]
            set mx2 [expr {min($x2, $cx2)}]
            if {$cx1 > $x1 + 1e-6} { lappend next [list $x1 $y1 $cx1 $y2] }
            if {$cx2 < $x2 - 1e-6} { lappend next [list $cx2 $y1 $x2 $y2] }
            if {$cy1 > $y1 + 1e-6} { lappend next [list $mx1 $y1 $mx2 $cy1] }
            if {$cy2 < $y2 - 1e-6} { lappend next [list $mx1 $cy2 $mx2 $y2] }
        }
        set left $next
        if {![llength $left]} { return 1 }
    }
    return [expr {[llength $left] == 0}]
}
