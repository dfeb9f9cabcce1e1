# Bipolar array tests

namespace eval krab::test::npnarray {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable tmp [krab::test::scratch npnarray]
    variable kit $krab::test::kit
    variable grid 0.005
    variable ports {C1 B1 E1 C2 B2 E2 VSS}
    variable saved_build ""
    variable measure [file join $root tests cases npnarray tie_distance.py]
    variable draw_cases [file join $root tests cases npnarray draw_tie_cases.py]
    variable python_exe python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} { set python_exe $::env(PYTHON_EXE) }
}

# Load the generator
source [file join $krab::test::npnarray::root prims npnarray.tcl]
set krab::test::npnarray::saved_build $krab::build
set krab::build [file join $krab::test::npnarray::tmp build]

# Helpers

# Build an array on this run's kit
proc krab::test::npnarray::build {cell args} {
    variable kit
    return [krab::npnarray $kit $cell {*}$args]
}

# Paths of a cell's files
proc krab::test::npnarray::path {cell kind} {
    variable kit
    set folder [dict get {mag mag sym xschem sch xschem} $kind]
    return [file join $krab::build $kit $folder $cell.$kind]
}

# Every file under the build folder
proc krab::test::npnarray::listing {{dir ""}} {
    if {$dir eq ""} { set dir $krab::build }
    return [krab::test::listing $dir]
}

# Expect a refusal naming an option, with no file written
proc krab::test::npnarray::refused {option args} {
    set before [listing]
    krab::test::expect_error [list krab::test::npnarray::build bad_array {*}$args] "option -$option:*"
    set after [listing]
    krab::test::check {$before eq $after} "the refused call changed the build folder"
}

# Readers of the shared test library
interp alias {} krab::test::npnarray::lines {} krab::test::lines
interp alias {} krab::test::npnarray::mag_unit {} krab::test::mag_unit
interp alias {} krab::test::npnarray::mag_ports {} krab::test::mag_ports

# Instances of a .mag: name, cell, path, transform, box
proc krab::test::npnarray::uses {file} {
    set lines [lines $file]
    set out {}
    set cur ""
    foreach line [concat $lines [list "<< end >>"]] {
        if {[regexp {^use (\S+)\s+(\S+)\s*(\S*)} $line -> cell name where] || [string match "<<*" $line]} {
            if {$cur ne ""} {
                if {[llength [lindex $cur 3]] != 6 || [llength [lindex $cur 4]] != 4} {
                    error "$file: instance [lindex $cur 0] lacks its transform or box line"
                }
                lappend out $cur
                set cur ""
            }
            if {[string match "use *" $line]} { set cur [list $name $cell $where "" ""] }
            continue
        }
        if {$cur eq ""} continue
        if {[regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d e f]} {
            lset cur 3 [list $a $b $c $d $e $f]
        } elseif {[regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lset cur 4 [list $x1 $y1 $x2 $y2]
        } elseif {[string match "array*" $line]} {
            error "$file: instance [lindex $cur 0] is an array"
        }
    }
    return $out
}

# Unit centres by kind, from the drawn instances
# Names are Q1_ROW_COL, Q2_ROW_COL and dummy_ROW_COL. A centre is the instance's box centre moved
# by its transform.
proc krab::test::npnarray::units {file} {
    set um [mag_unit $file [lines $file]]
    set out [dict create Q1 {} Q2 {} dummy {}]
    foreach u [uses $file] {
        lassign $u name cell where transform box
        if {![regexp {^(Q1|Q2|dummy)_\d+_\d+$} $name -> kind]} { error "$file: instance $name is not a unit" }
        lassign $transform a b c d e f
        lassign $box x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        dict lappend out $kind [list [expr {($a * $cx + $b * $cy + $c) * $um}] [expr {($d * $cx + $e * $cy + $f) * $um}]]
    }
    return $out
}

# Offset of Q1's active centroid from Q2's centre, in x and y
proc krab::test::npnarray::centroid_offset {file} {
    set units [units $file]
    if {[llength [dict get $units Q2]] != 1} { error "$file: [llength [dict get $units Q2]] Q2 units, not 1" }
    set q1 [dict get $units Q1]
    if {![llength $q1]} { error "$file: no active Q1 unit" }
    set sx 0.0; set sy 0.0
    foreach p $q1 { set sx [expr {$sx + [lindex $p 0]}]; set sy [expr {$sy + [lindex $p 1]}] }
    lassign [lindex [dict get $units Q2] 0] qx qy
    return [list [expr {$sx / [llength $q1] - $qx}] [expr {$sy / [llength $q1] - $qy}]]
}

# Devices of a schematic: name and the label on each pin
proc krab::test::npnarray::sch_devices {file} {
    set labels [dict create]
    set devices {}
    foreach line [lines $file] {
        if {![string match "C *" $line]} continue
        if {![regexp {^C \{([^{}]+)\} (\S+) (\S+) \S+ \S+ \{(.*)\}$} $line -> symbol x y attributes]} {
            error "$file: unparsed instance line: $line"
        }
        set name ""
        regexp {(?:^|\s)name=(\S+)} $attributes -> name
        switch -- $symbol {
            devices/iopin.sym {}
            devices/lab_pin.sym {
                if {![regexp {(?:^|\s)lab=(\S+)} $attributes -> net]} { error "$file: label without lab: $line" }
                dict set labels [format "%.3f %.3f" $x $y] $net
            }
            default { lappend devices [list $name $symbol $x $y] }
        }
    }
    set out {}
    foreach d $devices {
        lassign $d name symbol x y
        set nets [dict create]
        dict for {pin xy} [krab::xschem::symbol_pins [krab::xschem::FindSymbol $symbol]] {
            set key [format "%.3f %.3f" [expr {$x + [lindex $xy 0]}] [expr {$y + [lindex $xy 1]}]]
            if {![dict exists $labels $key]} { error "$file: device $name pin $pin has no label" }
            dict set nets [string tolower $pin] [dict get $labels $key]
        }
        lappend out [list $name $nets]
    }
    return $out
}

# Schematic devices by what they are: Q1 wired, Q2, dummy
proc krab::test::npnarray::sch_counts {file} {
    set counts [dict create Q1 0 Q2 0 dummy 0]
    foreach d [sch_devices $file] {
        lassign $d name nets
        set terminals [lmap pin {c b e s} {dict get $nets $pin}]
        switch -- $terminals {
            {C1 B1 E1 VSS} { dict incr counts Q1 }
            {C2 B2 E2 VSS} { dict incr counts Q2 }
            {C1 C1 C1 VSS} { dict incr counts dummy }
            default { error "$file: device $name has terminals {$terminals}" }
        }
    }
    return $counts
}

# Rectangles of a layer in a .mag and all its instances, in um
# A use line names the child's folder, with $PDKPATH for the kit's, or none for the parent's.
proc krab::test::npnarray::flat_rects {file layer} {
    set lines [lines $file]
    set um [mag_unit $file $lines]
    set out [dict get [krab::mag_rects $file [list $layer]] $layer]
    foreach u [uses $file] {
        lassign $u name cell where transform
        if {$where eq ""} {
            set child [file join [file dirname $file] $cell.mag]
        } else {
            set kit_folder [file join $::env(PDK_ROOT) [krab::kit::get pdk]]
            set child [file join [string map [list {$PDKPATH} $kit_folder] $where] $cell.mag]
        }
        lassign $transform a b c d e f
        foreach r [flat_rects $child $layer] {
            lassign $r x1 y1 x2 y2
            set p [list [expr {$a * $x1 + $b * $y1 + $c * $um}] [expr {$d * $x1 + $e * $y1 + $f * $um}]]
            set q [list [expr {$a * $x2 + $b * $y2 + $c * $um}] [expr {$d * $x2 + $e * $y2 + $f * $um}]]
            lappend out [list [expr {min([lindex $p 0], [lindex $q 0])}] [expr {min([lindex $p 1], [lindex $q 1])}] \
                              [expr {max([lindex $p 0], [lindex $q 0])}] [expr {max([lindex $p 1], [lindex $q 1])}]]
        }
    }
    return $out
}

# Distance between two rectangles
proc krab::test::npnarray::distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, max($bx1 - $ax2, $ax1 - $bx2))}]
    set dy [expr {max(0.0, max($by1 - $ay2, $ay1 - $by2))}]
    return [expr {hypot($dx, $dy)}]
}

# Check Q1's shared deep n-well and its spacing to Q2's
# It returns the least spacing and fails when Q1's deep n-well is not one piece or Q2's is
# closer than the rule.
proc krab::test::npnarray::dnwell_check {q1_rects q2_rects rule} {
    if {![llength $q1_rects] || ![llength $q2_rects]} { error "no deep n-well of Q1 or of Q2" }
    set pieces [llength [krab::pieces $q1_rects]]
    if {$pieces != 1} { error "Q1's deep n-well is in $pieces pieces, not one" }
    set least 1e9
    foreach a $q1_rects {
        foreach b $q2_rects { set least [expr {min($least, [distance $a $b])}] }
    }
    if {$least < $rule - 1e-6} { error "Q2's deep n-well is [krab::fmt $least] um from Q1's, under $rule um" }
    return $least
}

# Bad values, each naming its option and writing nothing
foreach {name option arguments} {
    rows_even        rows   {-rows 4}
    cols_even        cols   {-cols 6}
    rows_over_max    rows   {-rows 14}
    rows_odd_over    rows   {-rows 15}
    cols_over_max    cols   {-cols 14}
    rows_under_min   rows   {-rows 2}
    cols_under_min   cols   {-cols 2}
    rows_garbled     rows   {-rows three}
    active_zero      active {-active 0}
    active_over_3x3  active {-active 9}
    active_over_3x5  active {-rows 3 -cols 5 -active 15}
    active_garbled   active {-active 2.5}
    npn_unknown      npn    {-npn pnp}
    ring_under_min   ring   {-ring 0.2}
    unknown_option   bogus  {-bogus 1}
    no_value         active {-rows 3 -active}
} {
    krab::test::case npnarray_refused_$name [list krab::test::npnarray::refused $option {*}$arguments]
}

# The made-up kit
krab::test::case npnarray_kit_nokit {
    krab::test::expect_error {krab::npnarray nokit bad_array} "kit: unknown kit 'nokit'*sky130, sg13g2*"
}

# Largest size and one active unit
krab::test::case npnarray_size_13_builds {
    set r [krab::test::npnarray::build npn_13x3 -rows 13 -cols 3]
    set units [krab::test::npnarray::units [krab::test::npnarray::path npn_13x3 mag]]
    krab::test::check {[llength [dict get $units Q1]] == 38} "13 x 3 array has [llength [dict get $units Q1]] active Q1 units, not 38"
}
krab::test::case npnarray_active1_builds {
    krab::test::npnarray::build npn_active1 -active 1
    set counts [krab::test::npnarray::sch_counts [krab::test::npnarray::path npn_active1 sch]]
    krab::test::check {$counts eq {Q1 1 Q2 1 dummy 7}} "the schematic of -active 1 holds $counts"
}

# Unit counts in the layout and the schematic
foreach {rows cols active} {3 3 8 5 5 12 3 5 6 5 3 14} {
    krab::test::case npnarray_counts_${rows}x${cols}_active$active [list apply {{rows cols active} {
        set cell npn_counts_${rows}x$cols
        krab::test::npnarray::build $cell -rows $rows -cols $cols -active $active
        set n [expr {$rows * $cols - 1}]
        set units [krab::test::npnarray::units [krab::test::npnarray::path $cell mag]]
        set drawn [dict create]
        dict for {kind list} $units { dict set drawn $kind [llength $list] }
        set total [expr {[dict get $drawn Q1] + [dict get $drawn Q2] + [dict get $drawn dummy]}]
        krab::test::check {$total == $rows * $cols} "$cell: $total unit instances, not $rows x $cols"
        set want [dict create Q1 $active Q2 1 dummy [expr {$n - $active}]]
        krab::test::check {$drawn eq $want} "$cell: the layout has $drawn, not $want"
        set schematic [krab::test::npnarray::sch_counts [krab::test::npnarray::path $cell sch]]
        krab::test::check {$schematic eq $want} "$cell: the schematic has $schematic, not $want"
    }} $rows $cols $active]
}

# Ports in the dict, the .sym and the .mag
krab::test::case npnarray_ports {
    set r [krab::test::npnarray::build npn_ports -rows 3 -cols 5 -active 4]
    krab::test::ports_agree npn_ports $r $krab::test::npnarray::ports [krab::xschem::sym_ports [krab::test::npnarray::path npn_ports sym]] \
        [krab::test::mag_ports [krab::test::npnarray::path npn_ports mag]]
}

# Cell size and metal3 ports on the route grid
krab::test::case npnarray_ports_on_route_grid {
    set r [krab::test::npnarray::build npn_grid -rows 5 -cols 3]
    set pitch [krab::kit::rule route_pitch]
    lassign [dict get $r bbox] x1 y1 x2 y2
    krab::test::check {$x1 == 0 && $y1 == 0} "bbox starts at $x1 $y1"
    foreach v [list $x2 $y2] {
        krab::test::check {abs($v / $pitch - round($v / $pitch)) < 1e-6} "size $x2 x $y2 is not whole $pitch um pitches"
    }
    dict for {net port} [dict get $r ports] {
        if {[dict get $port layer] ne [krab::kit::layer m3]} continue
        lassign [dict get $port rect] a b c d
        set centre [expr {($a + $c) / 2.0}]
        krab::test::check {abs($centre / $pitch - round($centre / $pitch)) < 1e-6} "port $net centred at x $centre, off the grid"
        krab::test::check {abs($d - $y2) < 1e-9} "port $net ends at $d, not the top edge $y2"
    }
}

# Same arguments, same bytes
krab::test::case npnarray_same_bytes {
    set call {krab::test::npnarray::build npn_bytes -rows 5 -cols 5 -active 10}
    eval $call
    set first [lmap kind {mag sym sch} {krab::test::read_file [krab::test::npnarray::path npn_bytes $kind]}]
    eval $call
    set second [lmap kind {mag sym sch} {krab::test::read_file [krab::test::npnarray::path npn_bytes $kind]}]
    foreach kind {mag sym sch} a $first b $second {
        krab::test::check {$a eq $b} "npn_bytes.$kind differs between two calls"
    }
}

# Q1's active centroid on Q2's centre for every even active count
# Many cells are drawn, so Magic's file locks are off meanwhile.
krab::test::case npnarray_centroid_sweep {
    set locking [locking]
    locking disable
    set rc [catch {
        foreach {rows cols} {3 3 5 5 7 7 5 3 3 7} {
            set n [expr {$rows * $cols - 1}]
            set worst 0.0
            for {set active 2} {$active <= $n} {incr active 2} {
                krab::test::npnarray::build npn_centroid -rows $rows -cols $cols -active $active
                lassign [krab::test::npnarray::centroid_offset [krab::test::npnarray::path npn_centroid mag]] dx dy
                set worst [expr {max($worst, abs($dx), abs($dy))}]
                krab::test::check {abs($dx) <= $krab::test::npnarray::grid + 1e-9 && abs($dy) <= $krab::test::npnarray::grid + 1e-9} \
                    "$rows x $cols, -active $active: Q1's centroid is [krab::fmt $dx] [krab::fmt $dy] um from Q2's centre"
            }
            puts "  npnarray centroid: $rows x $cols, even counts 2 to $n, largest offset [krab::fmt $worst] um"
        }
    } msg options]
    locking [expr {$locking eq "enabled" ? "enable" : "disable"}]
    if {$rc} { return -options $options $msg }
}

# The centroid check on a unit moved
# Two active units, one moved two grid steps right, put the centroid one grid step off. Three
# steps put it past the tolerance.
krab::test::case npnarray_centroid_check_moved {
    krab::test::npnarray::build npn_moved -active 2
    set file [krab::test::npnarray::path npn_moved mag]
    set lines [krab::test::npnarray::lines $file]
    set um [krab::test::npnarray::mag_unit $file $lines]
    foreach {steps fails} {2 0 3 1} {
        set out {}
        set moved 0
        set in_q1 0
        foreach line $lines {
            if {[string match "use *" $line]} { set in_q1 [regexp {\sQ1_\d+_\d+(\s|$)} $line] }
            if {$in_q1 && !$moved && [regexp {^transform (-?\d+) (-?\d+) (-?\d+) (.*)$} $line -> a b c rest]} {
                set line "transform $a $b [expr {$c + round($steps * $krab::test::npnarray::grid / $um)}] $rest"
                set moved 1
            }
            lappend out $line
        }
        krab::test::check {$moved} "no Q1 instance to move in $file"
        set copy [file join $krab::test::npnarray::tmp moved_$steps.mag]
        set f [open $copy w]; puts -nonewline $f [join $out \n]; close $f
        lassign [krab::test::npnarray::centroid_offset $copy] dx dy
        set off [expr {abs($dx) > $krab::test::npnarray::grid + 1e-9 || abs($dy) > $krab::test::npnarray::grid + 1e-9}]
        krab::test::check {$off == $fails} "a Q1 unit moved $steps grid steps gives an offset of [krab::fmt $dx] [krab::fmt $dy] um"
    }
}

# Deep n-wells on SKY130
# Q1's units share one deep n-well, and Q2's own lies at least dnwell.3 from it.
krab::test::case_on sky130 npnarray_dnwell_shared_and_spaced {
    foreach {cell arguments} {npn_dnwell_3x3 {-rows 3 -cols 3} npn_dnwell_5x7 {-rows 5 -cols 7 -active 20}
                                 npn_dnwell_l2 {-npn sky130_fd_pr__npn_05v5_W1p00L2p00 -rows 3 -cols 5 -active 2}} {
        krab::test::npnarray::build $cell {*}$arguments
        set file [krab::test::npnarray::path $cell mag]
        set q2_rects {}
        set q1_rects [dict get [krab::mag_rects $file dnwell] dnwell]
        set um [krab::test::npnarray::mag_unit $file [krab::test::npnarray::lines $file]]
        foreach u [krab::test::npnarray::uses $file] {
            lassign $u name unit_cell where transform
            lassign $transform a b c d e f
            krab::test::check {$a == 1 && $b == 0 && $d == 0 && $e == 1} "$cell: unit $name is turned or mirrored"
            foreach r [krab::test::npnarray::flat_rects [file join [file dirname $file] $unit_cell.mag] dnwell] {
                lassign $r x1 y1 x2 y2
                set moved [list [expr {$x1 + $c * $um}] [expr {$y1 + $f * $um}] [expr {$x2 + $c * $um}] [expr {$y2 + $f * $um}]]
                if {[string match Q2_* $name]} { lappend q2_rects $moved } else { lappend q1_rects $moved }
            }
        }
        set least [krab::test::npnarray::dnwell_check $q1_rects $q2_rects 6.3]
        puts "  npnarray dnwell: $cell, Q2's deep n-well [krab::fmt $least] um from Q1's"
    }
}

# The deep n-well check on fixed rectangles
# Just at the rule and one grid step under it, with the nearer rectangle first and last, Q1 in
# two pieces, and no rectangle.
krab::test::once npnarray_dnwell_check_cases {
    set q2 {{0 0 10 10}}
    krab::test::npnarray::dnwell_check {{16.3 0 30 10}} $q2 6.3
    krab::test::expect_error {krab::test::npnarray::dnwell_check {{16.295 0 30 10}} $q2 6.3} "*6.295 um from Q1's*"
    krab::test::expect_error {krab::test::npnarray::dnwell_check {{16.295 0 30 10} {20 0 40 10}} $q2 6.3} "*6.295 um*"
    krab::test::expect_error {krab::test::npnarray::dnwell_check {{20 0 40 10} {16.295 0 30 10}} $q2 6.3} "*6.295 um*"
    krab::test::expect_error {krab::test::npnarray::dnwell_check {{16.3 0 30 10} {40 0 50 10}} $q2 6.3} "*2 pieces*"
    krab::test::expect_error {krab::test::npnarray::dnwell_check {} $q2 6.3} "no deep n-well*"
}

# Measure the distance from N+ Activ to contacted ties
# Returns {exit output} of tie_distance.py on a GDS with a limit in um.
proc krab::test::npnarray::tie_distance {gds limit} {
    variable measure
    variable python_exe
    lassign [krab::test::exit_output [list $python_exe $measure $gds $limit]] code output
    puts "  tie_distance.py [file tail $gds] $limit: exit $code, [lindex [split $output \n] end]"
    return [list $code $output]
}

# Expect an exit code and output that matches every pattern
proc krab::test::npnarray::expect_ties {gds limit want patterns} {
    lassign [tie_distance $gds $limit] code output
    krab::test::check {$code == $want} "tie_distance.py exited $code, not $want: [string range $output 0 900]"
    foreach pattern $patterns {
        krab::test::check {[string match $pattern $output]} "no '$pattern' in: [string range $output 0 900]"
    }
    return $output
}

# Worst distance in the measure's output
proc krab::test::npnarray::worst {output} {
    if {![regexp {worst (\d+\.\d+) um} $output -> distance]} { error "no worst distance in: $output" }
    return $distance
}

# Build an 11 x 11 array and write its GDS
proc krab::test::npnarray::array_gds {cell} {
    variable tmp
    build $cell -rows 11 -cols 11 -active 100
    load $cell
    set path [file join $tmp $cell.gds]
    gds write $path
    return $path
}

# Every collector within LU.b's 20 um of a contacted tie
# The measure must pass at the worst distance it finds and fail one grid step under it.
krab::test::case_on sg13g2 npnarray_ties_within_latchup {
    set gds [krab::test::npnarray::array_gds npn_ties_11x11]
    set output [krab::test::npnarray::expect_ties $gds 20 0 {{*: 121 N+ Activ part(s) outside NWell*} {*pass npn_ties_11x11*}}]
    set worst [krab::test::npnarray::worst $output]
    puts "  npnarray ties: 11 x 11, worst collector [krab::fmt $worst] um from a contacted tie"
    krab::test::npnarray::expect_ties $gds $worst 0 {{*pass npn_ties_11x11*}}
    krab::test::npnarray::expect_ties $gds [krab::fmt [expr {$worst - 0.005}]] 1 {{*FAIL npn_ties_11x11: * part(s) farther than*}}
}

# The units' own rings uncontacted
# Without the lane contacts the inner 5 x 5 collectors lie over 20 um from the outer ring's cuts.
krab::test::case_on sg13g2 npnarray_ties_uncontacted_fail {
    rename krab::kit::sg13g2::npn_ties krab::kit::sg13g2::npn_ties_saved
    proc krab::kit::sg13g2::npn_ties {args} {}
    set rc [catch {krab::test::npnarray::array_gds npn_ties_none} gds options]
    rename krab::kit::sg13g2::npn_ties ""
    rename krab::kit::sg13g2::npn_ties_saved krab::kit::sg13g2::npn_ties
    if {$rc} { return -options $options $gds }
    krab::test::npnarray::expect_ties $gds 20 1 {{*FAIL npn_ties_none: 25 of 121 part(s) farther than 20 um*}}
}

# Lanes only where the rings coincide
# Two units at the pitch of 5.80 um share a lane, and one grid step more leaves none to contact.
krab::test::case_on sg13g2 npnarray_ties_need_shared_rings {
    krab::new_cell npn_ties_lanes
    set outer {-4.5 -4.5 10.5 5.0}
    krab::kit::sg13g2::npn_ties npn13G2 {{Q1_0_0 Q1 0 0 0 0} {Q1_0_1 Q1 0 1 5.8 0}} $outer 0.5
    krab::test::expect_error {krab::kit::sg13g2::npn_ties npn13G2 {{Q1_0_0 Q1 0 0 0 0} {Q1_0_1 Q1 0 1 5.805 0}} $outer 0.5} \
        "npn_ties: the units' rings do not coincide*"
    krab::test::expect_error {krab::kit::sg13g2::npn_ties npn13G2 {{Q1_0_0 Q1 0 0 0 0} {Q1_1_0 Q1 1 0 0 6.205}} $outer 0.5} \
        "npn_ties: the units' rings do not coincide*"
}

# The measure on fixed cases
# draw_tie_cases.py draws them in the kit's layers. Each limit case passes at 20 um and its
# _past case, one grid step farther, fails. The worst of two parts and the nearest of two ties
# are taken in both orders.
krab::test::case_on sg13g2 npnarray_tie_distance_cases {
    set folder [file join $krab::test::npnarray::tmp tie_cases]
    lassign [krab::test::exit_output [list $krab::test::npnarray::python_exe $krab::test::npnarray::draw_cases $folder]] code output
    puts "  $output"
    krab::test::check {$code == 0} "draw_tie_cases.py exited $code: $output"
    foreach {name limit want patterns} {
        at_limit       20 0 {{*worst 20.000 um*} {*pass at_limit*}}
        past_limit     20 1 {{*worst 20.005 um*} {*FAIL past_limit: 1 of 1 part(s)*}}
        off_axis       20 0 {{*worst 20.000 um, from (12.160, 16.160)*} {*pass off_axis*}}
        off_axis_past  20 1 {{*worst 20.003 um*} {*FAIL off_axis_past*}}
        far_left       12 1 {{*FAIL part (-15.000, 0.000)-(-14.000, 0.160)*} {*worst 15.000 um*} {*1 of 2 part(s)*}}
        far_right      12 1 {{*FAIL part (14.160, 0.000)-(15.160, 0.160)*} {*worst 15.000 um*} {*1 of 2 part(s)*}}
        near_tie_left  20 0 {{*worst 5.160 um*}}
        near_tie_right 20 0 {{*worst 5.160 um*}}
        no_cont        20 1 {{*0 contacted tie cut(s)*} {*FAIL no_cont: no contacted p+ tie*}}
        no_metal1      20 1 {{*0 contacted tie cut(s)*} {*FAIL no_metal1: no contacted p+ tie*}}
        tie_in_nwell   20 1 {{*0 contacted tie cut(s)*} {*FAIL tie_in_nwell: no contacted p+ tie*}}
        no_nplus       20 2 {{*no_nplus has no N+ Activ outside NWell*}}
    } {
        krab::test::npnarray::expect_ties [file join $folder $name.gds] $limit $want $patterns
    }
}

# The measure on a missing and a garbled GDS
krab::test::case_on sg13g2 npnarray_tie_distance_bad_gds {
    set missing [file join $krab::test::npnarray::tmp missing.gds]
    krab::test::npnarray::expect_ties $missing 20 2 {{*missing.gds does not exist*}}
    set garbled [file join $krab::test::npnarray::tmp garbled.gds]
    set f [open $garbled w]; puts $f "not a GDS"; close $f
    krab::test::npnarray::expect_ties $garbled 20 2 {{*garbled.gds cannot be read*}}
}

# Restore the build folder
set krab::build $krab::test::npnarray::saved_build
file delete -force $krab::test::npnarray::tmp
