# Unit-resistor array
source [file join [file dirname [file normalize [info script]]] kit.tcl]
source [file join [file dirname [file normalize [info script]]] options.tcl]
source [file join [file dirname [file normalize [info script]]] geometry.tcl]
source [file join [file dirname [file normalize [info script]]] patterns.tcl]
source [file join [file dirname [file normalize [info script]]] magic.tcl]
source [file join [file dirname [file normalize [info script]]] ring.tcl]
source [file join [file dirname [file normalize [info script]]] outputs.tcl]

proc krab::resarray {kit cell args} {
    krab::kit::use $kit
    krab::check_cell $cell

    # Parse options
    # The kit's resistor sets the limits of -w and -l.
    set resistor [krab::kit::get resistor]
    if {[dict exists $resistor widths]} {
        set widths [dict keys [dict get $resistor widths]]
        set w_spec [list [lindex $widths 0] enum $widths]
    } else {
        set w_spec [list [dict get $resistor wmin] size [list [dict get $resistor wmin] [dict get $resistor wmax]]]
    }
    set options [krab::options [list \
        w       {*}$w_spec \
        l       10             size [list [dict get $resistor lmin] 100] \
        ratio   1:1            any  {} \
        pattern interdigitated any  {} \
        connect series         any  {} \
        dummies 1              int  {0 4} \
        ring    [krab::kit::rule ring_width] real [list [krab::kit::rule ring_min] 5] \
    ] $args]
    dict with options {}

    # Check the ratio
    if {![regexp {^[0-9]+(:[0-9]+)*$} $ratio]} {
        error "option -ratio: '$ratio' is not units per branch such as 4:18:6"
    }
    set counts {}
    foreach step [split $ratio :] {
        scan $step %d count
        if {$count < 1 || $count > 100} { error "option -ratio: a branch of $count units; each is 1 .. 100" }
        lappend counts $count
    }
    set branches [llength $counts]
    if {$branches > 8} { error "option -ratio: $branches branches, at most 8" }

    # Check the connection of each branch
    if {[catch {llength $connect} words] || $words == 0} {
        error "option -connect: '$connect' is not series, parallel or a list of them"
    }
    if {$words == 1} { set connect [lrepeat $branches $connect] }
    if {[llength $connect] != $branches} {
        error "option -connect: [llength $connect] words for $branches branches; give one word or one per branch"
    }
    foreach word $connect {
        if {$word ni {series parallel}} { error "option -connect: '$word' is not series or parallel" }
    }

    # Lay out the pattern
    # One row only; a centroid refusal names the resistor array's own remedies.
    if {[string first / $pattern] >= 0} {
        error "option -pattern: '$pattern' has rows split by /; a resistor array has one row"
    }
    if {[catch {krab::pattern_rows $pattern $counts 1} letter_rows]} {
        if {[regexp {^(.*?)Each of these gives a pattern:} $letter_rows -> reason]} {
            set reason [string map {"(from -ratio and -units)" "(from -ratio)"} $reason]
            set doubled [join [lmap count $counts {expr {2 * $count}}] :]
            error "${reason}Each of these gives a pattern: -ratio $doubled (every branch doubled); -pattern interdigitated (not common-centroid)."
        }
        error $letter_rows
    }
    set letters [lindex $letter_rows 0]

    # Check the row length
    set w [krab::fmt $w]
    set pitch [krab::gsnap [expr {$w + [krab::kit::rule res_space]}]]
    set row_units [expr {[string length $letters] + 2 * $dummies}]
    set length [expr {$row_units * $pitch}]
    if {$length > 1000 + 1e-6} {
        error "row length: a row of $row_units units with its dummies at a pitch of [krab::fmt $pitch] um is [krab::fmt $length] um long, over the bound of 1000 um; give a smaller -ratio, fewer -dummies or a narrower -w"
    }

    # Draw and write the cell
    krab::remove_outputs $kit $cell
    set magdir [file join $krab::build $kit mag]
    file mkdir $magdir
    set unit [krab::res_unit $w $l $magdir]
    krab::new_cell $cell
    set row [krab::res_nets $letters $counts $connect $dummies]
    set geo [krab::res_draw $unit $pitch $row $branches $ring]
    set devices [krab::res_devices $w $l $row B]
    return [krab::finish $kit $cell [dict keys [dict get $geo ports]] $devices $geo]
}

# Draw one unit resistor and read it back
# Magic's device generator draws it in the session; a kit PCell comes as GDS from the kit's
# KLayout library and is read in read-only. Returns its cell, outline and two metal1 heads.
proc krab::res_unit {w l magdir} {
    set recipe [krab::kit::call res_cell $w $l]
    switch -- [dict get $recipe source] {
        gencell {
            # Name the cell by its parameters
            set library [dict get $recipe library]
            set gencell [dict get $recipe gencell]
            set params [dict merge [${library}::${gencell}_defaults] [dict get $recipe params]]
            set params [${library}::${gencell}_check $params]
            set name ${gencell}_[magic::get_gencell_hash $params]

            # Draw it once per session
            if {[cellname list exists $name] in {0 ""}} {
                cellname create $name
                pushstack $name
                ${library}::${gencell}_draw $params
                property library $library
                property gencell $gencell
                property parameters $params
                popstack
            }
        }
        pcell {
            # Write the PCell's GDS into this build folder
            set name [dict get $recipe cell]
            set gds [file join $magdir $name.gds]
            if {![file exists $gds]} {
                set python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
                set words {}
                foreach {key value} [dict get $recipe params] { lappend words $key=$value }
                if {[catch {exec $python [dict get $recipe script] [dict get $recipe device] $name $gds {*}$words 2>@1} out]} {
                    error "res_unit: the kit's PCell $name was not written: $out"
                }
            }

            # Read it once per session, keeping its GDS
            if {[cellname list exists $name] in {0 ""}} {
                set here [cellname list self]
                set readonly [gds readonly]
                gds readonly true
                set rc [catch {gds read $gds} msg]
                gds readonly $readonly
                if {$here ne ""} { load $here }
                if {$rc} { error "res_unit: reading $gds: $msg" }
                if {[cellname list exists $name] in {0 ""}} { error "res_unit: $gds holds no cell $name" }
            }

            # Point the cell at this folder's GDS
            # An earlier call may have read it from another build folder.
            set here [cellname list self]
            load $name
            property GDS_FILE $gds
            if {$here ne ""} { load $here }
        }
        default { error "res_unit: unknown source [dict get $recipe source]" }
    }

    # Save it in this build folder
    if {![file exists [file join $magdir $name.mag]]} {
        cellname timestamp $name 1
        set here [cellname list self]
        load $name
        krab::save_cell $name $magdir
        if {$here ne ""} { load $here }
    }
    if {$magdir ni [path search]} { addpath $magdir }

    # Read the outline and the two heads
    set layers [dict get [krab::kit::get resistor] layers]
    set rects [krab::mag_rects [file join $magdir $name.mag] [lsort -unique [concat [dict get $layers m1] [dict get $layers outline]]]]
    set outline {}
    foreach layer [dict get $layers outline] { lappend outline {*}[dict get $rects $layer] }
    set m1 {}
    foreach layer [dict get $layers m1] { lappend m1 {*}[dict get $rects $layer] }
    set bbox [lindex $outline 0]
    foreach r $outline {
        lassign $bbox a b c d; lassign $r e f g h
        set bbox [list [expr {min($a,$e)}] [expr {min($b,$f)}] [expr {max($c,$g)}] [expr {max($d,$h)}]]
    }
    set heads [lsort -real -index 1 [krab::pieces $m1]]
    if {[llength $heads] != 2} { error "res_unit: $name has [llength $heads] metal1 heads, not 2" }
    if {[lindex $bbox 2] - [lindex $bbox 0] > $w + 1e-6} {
        error "res_unit: $name is [krab::fmt [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] um wide, wider than -w $w"
    }
    return [dict create cell $name bbox $bbox bottom [lindex $heads 0] top [lindex $heads 1]]
}

# Nets of the units in the row
# A series branch runs from P at the bottom head of its first unit, joined alternately at the
# top and bottom heads to its next units, to N. A parallel branch has every bottom head on P and
# every top head on N. Returns the row, each unit a dict of its branch, its place k in the branch,
# the nets of its bottom and top heads and of its ends towards P (lower) and N (upper), or dummy.
proc krab::res_nets {letters counts connect dummies} {
    set row [lrepeat $dummies dummy]
    set seen [lrepeat [llength $counts] 0]
    foreach letter [split $letters ""] {
        set i [expr {[scan $letter %c] - 65}]
        set k [lindex $seen $i]
        lset seen $i [expr {$k + 1}]
        set n [lindex $counts $i]
        if {[lindex $connect $i] eq "parallel"} {
            set lower P$i; set upper N$i
            set bottom $lower; set top $upper
        } else {
            set lower [expr {$k == 0 ? "P$i" : "series_${i}_$k"}]
            set upper [expr {$k == $n - 1 ? "N$i" : "series_${i}_[expr {$k + 1}]"}]
            if {$k % 2 == 0} { set bottom $lower; set top $upper } else { set bottom $upper; set top $lower }
        }
        lappend row [dict create branch $i k $k bottom $bottom top $top lower $lower upper $upper]
    }
    lappend row {*}[lrepeat $dummies dummy]
    return $row
}

# Place units, straps, columns and ring
proc krab::res_draw {unit pitch row branches ring} {
    # Read rules and unit geometry
    set route_pitch [krab::kit::rule route_pitch]
    set bus_w       [krab::kit::rule bus_w]
    set col_w       [krab::kit::rule col_w]
    set col_pitch   [krab::kit::rule col_pitch]
    set margin      [krab::kit::rule margin]
    set riser_w     [krab::kit::rule riser_w]
    set m2_space    [krab::kit::rule m2_s]
    set L1 [krab::kit::layer m1]
    set L2 [krab::kit::layer m2]
    set L3 [krab::kit::layer m3]
    lassign [dict get $unit bbox] ux1 uy1 ux2 uy2
    set unit_centre [expr {($ux1 + $ux2) / 2.0}]

    # Place the units in x
    set x0 [krab::gsnap [expr {ceil(($ring + $margin) / $route_pitch) * $route_pitch}]]
    set unit_x {}
    for {set j 0} {$j < [llength $row]} {incr j} { lappend unit_x [expr {$x0 - $ux1 + $j * $pitch}] }
    set units_end [expr {[lindex $unit_x end] + $ux2}]

    # Order ports and place their columns
    set ports {}
    for {set i 0} {$i < $branches} {incr i} { lappend ports P$i N$i }
    set colx [dict create]
    set cx [expr {ceil(($units_end + $margin + $col_w / 2.0) / $route_pitch) * $route_pitch}]
    foreach port $ports {
        dict set colx $port [krab::gsnap $cx]
        set cx [expr {$cx + $col_pitch}]
    }
    set width [expr {ceil(([dict get $colx [lindex $ports end]] + $col_w / 2.0 + $margin + $ring) / $route_pitch - 1e-9) * $route_pitch}]

    # Gather each net's heads by side
    set heads [dict create]
    foreach u $row x $unit_x {
        if {$u eq "dummy"} continue
        foreach side {bottom top} {
            dict lappend heads [list $side [dict get $u $side]] [krab::gsnap [expr {$x + $unit_centre}]]
        }
    }

    # Give each strap a track
    # A port has a track of its own out to its column. Joins share a track where their spans
    # keep the metal2 spacing; the packing goes from the left, in a fixed order.
    set tracks [dict create bottom {} top {}]
    foreach side {bottom top} {
        set joins {}
        foreach key [lsort [dict keys $heads]] {
            lassign $key s net
            if {$s ne $side || $net in $ports} continue
            set xs [lsort -real [dict get $heads $key]]
            lappend joins [list [lindex $xs 0] [lindex $xs end] $net]
        }
        set lanes {}
        set ends {}
        foreach join [lsort -real -index 0 $joins] {
            lassign $join left right net
            set placed 0
            for {set t 0} {$t < [llength $lanes]} {incr t} {
                if {$left - $bus_w / 2.0 >= [lindex $ends $t] + $bus_w / 2.0 + $m2_space - 1e-9} {
                    lset lanes $t [concat [lindex $lanes $t] [list $net]]
                    lset ends $t $right
                    set placed 1
                    break
                }
            }
            if {!$placed} { lappend lanes [list $net]; lappend ends $right }
        }
        foreach port $ports {
            if {[dict exists $heads [list $side $port]]} { lappend lanes [list $port] }
        }
        dict set tracks $side $lanes
    }

    # Place the tracks and units in y
    # Bottom tracks count up from the ring, the innermost last; top tracks count up from the units.
    set nbottom [llength [dict get $tracks bottom]]
    set ntop [llength [dict get $tracks top]]
    set y_outer [expr {ceil(($ring + $margin + $bus_w / 2.0) / $route_pitch - 1e-9) * $route_pitch}]
    set track_y [dict create]
    set t 0
    foreach lane [lreverse [dict get $tracks bottom]] {
        foreach net $lane { dict set track_y [list bottom $net] [krab::gsnap [expr {$y_outer + $t * $route_pitch}]] }
        incr t
    }
    set inner_bottom [expr {$y_outer + ($nbottom - 1) * $route_pitch}]
    set unit_y [krab::gsnap [expr {ceil(($inner_bottom + $bus_w / 2.0 + $margin - $uy1) / [krab::kit::rule grid] - 1e-6) * [krab::kit::rule grid]}]]
    set y_inner_top [expr {ceil(($unit_y + $uy2 + $margin + $bus_w / 2.0) / $route_pitch - 1e-9) * $route_pitch}]
    set t 0
    foreach lane [dict get $tracks top] {
        foreach net $lane { dict set track_y [list top $net] [krab::gsnap [expr {$y_inner_top + $t * $route_pitch}]] }
        incr t
    }
    set outer_top [expr {$y_inner_top + ($ntop - 1) * $route_pitch}]
    set height [expr {ceil(($outer_top + $bus_w / 2.0 + $margin + $ring) / $route_pitch - 1e-9) * $route_pitch}]
    set width [krab::gsnap $width]
    set height [krab::gsnap $height]

    # Place the units
    set j 0
    set units [dict create]
    foreach u $row x $unit_x {
        set name [expr {$u eq "dummy" ? "dummy_$j" : "[krab::letter [dict get $u branch]]_[dict get $u k]"}]
        box values [krab::i $x]i [krab::i $unit_y]i [krab::i $x]i [krab::i $unit_y]i
        getcell [dict get $unit cell] child 0 0
        identify $name
        dict set units $name [list x $x y $unit_y]
        incr j
    }

    # Tie the dummies to the ring
    # Metal1 runs from each head to the ring on its side, across the other dummies there, which
    # are on the ring's net too.
    set first_active [lsearch -exact -not $row dummy]
    set j 0
    foreach u $row x $unit_x {
        if {$u eq "dummy"} {
            foreach side {bottom top} {
                lassign [dict get $unit $side] a b c d
                if {$j < $first_active} {
                    krab::paint $L1 [expr {$ring / 2.0}] [expr {$unit_y + $b}] [expr {$x + $c}] [expr {$unit_y + $d}]
                } else {
                    krab::paint $L1 [expr {$x + $a}] [expr {$unit_y + $b}] [expr {$width - $ring / 2.0}] [expr {$unit_y + $d}]
                }
            }
        }
        incr j
    }

    # Rise from each head to its track
    # A riser is metal1 on the unit's centre line, with a via1 on its own track only.
    set spans [dict create]
    foreach key [lsort [dict keys $heads]] {
        lassign $key side net
        set ty [dict get $track_y $key]
        lassign [dict get $unit $side] a b c d
        foreach hx [dict get $heads $key] {
            if {$side eq "bottom"} {
                krab::paint $L1 [expr {$hx - $riser_w / 2.0}] $ty [expr {$hx + $riser_w / 2.0}] [expr {$unit_y + $d}]
            } else {
                krab::paint $L1 [expr {$hx - $riser_w / 2.0}] [expr {$unit_y + $b}] [expr {$hx + $riser_w / 2.0}] $ty
            }
            krab::kit::call via1 $hx $ty
        }
    }

    # Draw the straps on metal2
    foreach key [lsort [dict keys $heads]] {
        lassign $key side net
        set ty [dict get $track_y $key]
        set xs [lsort -real [dict get $heads $key]]
        set right [lindex $xs end]
        if {$net in $ports} { set right [dict get $colx $net] }
        if {$right > [lindex $xs 0] + 1e-9 || $net in $ports} {
            krab::paint $L2 [expr {[lindex $xs 0] - $bus_w / 2.0}] [expr {$ty - $bus_w / 2.0}] [expr {$right + $bus_w / 2.0}] [expr {$ty + $bus_w / 2.0}]
        }
    }

    # Draw the metal3 columns and port stubs
    # The port stub is the last route pitch, above the ring.
    set top [expr {$height + $route_pitch}]
    set port_rects [dict create]
    foreach port $ports {
        set cx [dict get $colx $port]
        set side [expr {[dict exists $track_y [list bottom $port]] ? "bottom" : "top"}]
        set ty [dict get $track_y [list $side $port]]
        krab::kit::call via2 $cx $ty
        krab::paint $L3 [expr {$cx - $col_w / 2.0}] [expr {$ty - $bus_w / 2.0}] [expr {$cx + $col_w / 2.0}] $top
        set rect [list [expr {$cx - $col_w / 2.0}] $height [expr {$cx + $col_w / 2.0}] $top]
        krab::label $port $L3 {*}$rect
        dict set port_rects $port [list layer $L3 rect $rect]
    }

    # Draw the ring on the body net
    # The body label is centred on the grid, as a ring an odd number of grid steps wide has its
    # centre line half a step off it.
    krab::ring p [list 0 0 $width $height] $ring
    set body_y [krab::gsnap [expr {$height - $ring / 2.0}]]
    set body_rect [list $ring [expr {$body_y - 0.1}] [expr {$ring + 1.0}] [expr {$body_y + 0.1}]]
    krab::label B $L1 {*}$body_rect
    dict set port_rects B [list layer $L1 rect $body_rect]
    return [dict create bbox [list 0 0 $width $top] ports $port_rects units $units]
}

# Schematic devices of the row
# A dummy has both ends and its body on the body net.
proc krab::res_devices {w l row body} {
    set symbol [krab::kit::call res_symbol $w $l $body]
    set devices {}
    set j 0
    foreach u $row {
        if {$u eq "dummy"} {
            set name RDUM_$j
            set nets [dict create p $body m $body b $body]
        } else {
            # Face P towards the branch's P end
            set name R[krab::letter [dict get $u branch]]_[dict get $u k]
            set nets [dict create p [dict get $u lower] m [dict get $u upper] b $body]
        }
        set pins [dict create]
        dict for {pin term} [dict get $symbol pins] { dict set pins $pin [dict get $nets $term] }
        lappend devices [dict create name $name symbol [dict get $symbol symbol] pins $pins params [dict get $symbol params]]
        incr j
    }
    return $devices
}
