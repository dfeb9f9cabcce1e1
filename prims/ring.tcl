# Tap ring
source [file join [file dirname [file normalize [info script]]] kit.tcl]
source [file join [file dirname [file normalize [info script]]] geometry.tcl]

# Closed tap ring inside a box
proc krab::ring {type box width} {
    lassign $box x1 y1 x2 y2
    set tap_type [expr {$type eq "n" ? "n" : "p"}]
    krab::kit::call tap $tap_type $x1 $y1 $x2 [expr {$y1 + $width}]
    krab::kit::call tap $tap_type $x1 [expr {$y2 - $width}] $x2 $y2
    krab::kit::call tap $tap_type $x1 $y1 [expr {$x1 + $width}] $y2
    krab::kit::call tap $tap_type [expr {$x2 - $width}] $y1 $x2 $y2
}

# Reach of a ring's tap contacts
# A contact runs along the ring's centre line and ends half of ring_min short of the outer
# corners, and Magic grows it in squares.
proc krab::ring_reach {outer width} {
    set reach [krab::kit::rule latchup_reach]
    set inset [expr {[krab::kit::rule ring_min] / 2.0}]
    set half [expr {$width / 2.0}]
    lassign $outer x1 y1 x2 y2
    set lines [list [list [expr {$x1 + $inset}] [expr {$y1 + $half}] [expr {$x2 - $inset}] [expr {$y1 + $half}]] \
                    [list [expr {$x1 + $inset}] [expr {$y2 - $half}] [expr {$x2 - $inset}] [expr {$y2 - $half}]] \
                    [list [expr {$x1 + $half}] [expr {$y1 + $inset}] [expr {$x1 + $half}] [expr {$y2 - $inset}]] \
                    [list [expr {$x2 - $half}] [expr {$y1 + $inset}] [expr {$x2 - $half}] [expr {$y2 - $inset}]]]
    return [lmap line $lines {krab::grow $line $reach}]
}
