# Wide bus tests

namespace eval krab::test::bus {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable tmp [krab::test::scratch bus]
    variable kit $krab::test::kit
    variable saved_build ""
}

# Load the generators
foreach g {mirror pair} {
    source [file join $krab::test::bus::root prims $g.tcl]
}
set krab::test::bus::saved_build $krab::build
set krab::build [file join $krab::test::bus::tmp build]

# Pair call on this kit
# The 1:8 pair of the galleries, with the bus option given.
proc krab::test::bus::pair {cell args} {
    variable kit
    return [krab::pair $kit $cell -device nmos -w 2 -l 1 -nf 2 -units 1 -ratio 8 -share gate {*}$args]
}

# Mirror call on this kit
proc krab::test::bus::mirror {cell args} {
    variable kit
    return [krab::mirror $kit $cell -device nmos -w 2 -l 1 -nf 2 -ratio 1:1 -units 2 {*}$args]
}

# Rectangles of a built cell
proc krab::test::bus::rects {cell layers} {
    variable kit
    return [krab::mag_rects [file join $krab::build $kit mag $cell.mag] $layers]
}

# via2 centres at a port's column
proc krab::test::bus::column_vias {cell ports port} {
    set rect [dict get $ports $port rect]
    set cx [expr {([lindex $rect 0] + [lindex $rect 2]) / 2.0}]
    set ys {}
    foreach r [dict get [rects $cell via2] via2] {
        lassign $r x1 y1 x2 y2
        if {abs(($x1 + $x2) / 2.0 - $cx) < 1e-6} { lappend ys [format %.3f [expr {($y1 + $y2) / 2.0}]] }
    }
    return [lsort -real -unique $ys]
}

# Metal2 piece around a point
proc krab::test::bus::m2_piece {cell x y} {
    foreach p [krab::pieces [dict get [rects $cell metal2] metal2]] {
        lassign $p x1 y1 x2 y2
        if {$x >= $x1 - 1e-6 && $x <= $x2 + 1e-6 && $y >= $y1 - 1e-6 && $y <= $y2 + 1e-6} { return $p }
    }
    error "$cell: no metal2 at $x $y"
}

# Values just past the range
foreach {value} {0 5 2.5 x} {
    krab::test::case bus_pair_refused_$value [list krab::test::expect_error \
        [list krab::test::bus::pair bus_bad -bus $value] "option -bus:*"]
    krab::test::case bus_mirror_refused_$value [list krab::test::expect_error \
        [list krab::test::bus::mirror bus_bad -bus $value] "option -bus:*"]
}

# One track is the default
krab::test::case bus_one_track_same_bytes {
    set kit $krab::test::bus::kit
    krab::test::bus::pair bus_default
    set a [krab::test::read_file [file join $krab::build $kit mag bus_default.mag]]
    krab::test::bus::pair bus_default -bus 1
    set b [krab::test::read_file [file join $krab::build $kit mag bus_default.mag]]
    krab::test::check {$a eq $b} "-bus 1 changed the .mag of the default"
}

# Tracks, vias and height
# Each of the four source and drain nets gets N via2 a route pitch apart at its column and one
# metal2 piece N - 1 pitches and a bus width tall; the gate keeps one via2; the row grows by
# four route pitches per track.
krab::test::case bus_tracks_per_net {
    set pitch [krab::kit::rule route_pitch]
    set bus_w [krab::kit::rule bus_w]
    set heights {}
    foreach tracks {1 2 3} {
        set r [krab::test::bus::pair bus_tracks_$tracks -bus $tracks]
        set ports [dict get $r ports]
        lappend heights [lindex [dict get $r bbox] 3]
        foreach net {D1 D2 S1 S2} {
            set ys [krab::test::bus::column_vias bus_tracks_$tracks $ports $net]
            puts "# -bus $tracks: $net via2 at $ys"
            krab::test::check {[llength $ys] == $tracks} "-bus $tracks: $net has [llength $ys] via2 at its column"
            for {set k 1} {$k < [llength $ys]} {incr k} {
                set step [expr {[lindex $ys $k] - [lindex $ys [expr {$k - 1}]]}]
                krab::test::check {abs($step - $pitch) < 1e-6} "-bus $tracks: $net via2 $step um apart"
            }
            set rect [dict get $ports $net rect]
            set cx [expr {([lindex $rect 0] + [lindex $rect 2]) / 2.0}]
            lassign [krab::test::bus::m2_piece bus_tracks_$tracks $cx [lindex $ys 0]] x1 y1 x2 y2
            set want [expr {($tracks - 1) * $pitch + $bus_w}]
            krab::test::check {abs(($y2 - $y1) - $want) < 1e-6} "-bus $tracks: $net bus is [expr {$y2 - $y1}] um tall, not $want"
        }
        set ys [krab::test::bus::column_vias bus_tracks_$tracks $ports G]
        krab::test::check {[llength $ys] == 1} "-bus $tracks: the gate has [llength $ys] via2 at its column"
    }
    puts "# heights for -bus 1 2 3: $heights"
    foreach k {1 2} {
        set grow [expr {[lindex $heights $k] - [lindex $heights [expr {$k - 1}]]}]
        krab::test::check {abs($grow - 4 * $pitch) < 1e-6} "one more track grew the cell by $grow um, not [expr {4 * $pitch}]"
    }
}

# Restore the build folder and remove the scratch folder
set krab::build $krab::test::bus::saved_build
file delete -force $krab::test::bus::tmp
