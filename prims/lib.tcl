# Generator library

namespace eval krab {
    variable prims [file dirname [file normalize [info script]]]
    variable root  [file dirname $prims]
    # Output root
    # Sourcing this file again resets it, so a caller sets it after the last source.
    variable build [file join $root build]
}
source [file join $krab::prims xschem.tcl]

# ---------------------------------------------------------------------------------------------
# Kit argument and adapter
namespace eval krab::kit {
    variable current ""
    variable valid {sky130 sg13g2}
}

# Make the kit's adapter current
proc krab::kit::use {kit} {
    variable current
    variable valid
    if {$kit ni $valid} {
        error "kit: unknown kit '$kit'; the kit is one of: [join $valid {, }]"
    }
    set adapter [file join $krab::prims kit $kit.tcl]
    if {![file exists $adapter]} {
        error "kit: the $kit kit adapter (prims/kit/$kit.tcl) is not built yet"
    }
    if {![namespace exists ::krab::kit::$kit]} {
        uplevel #0 [list source $adapter]
    }
    set want [set ::krab::kit::${kit}::tech]
    if {[info commands ::tech] ne "" && [tech name] ne $want} {
        error "kit: $kit needs Magic's $want tech, but [tech name] is loaded"
    }
    set current $kit
    return $kit
}

# Current adapter's namespace
proc krab::kit::ns {} {
    variable current
    if {$current eq ""} { error "kit: no kit chosen (krab::kit::use)" }
    return ::krab::kit::$current
}

# Rule value in um
proc krab::kit::rule {name} {
    set rules [set [ns]::rules]
    if {![dict exists $rules $name]} { error "kit: the [namespace tail [ns]] adapter has no rule '$name'" }
    return [dict get $rules $name]
}

# MOS roles
proc krab::kit::roles {} { return [dict keys [set [ns]::mos]] }

# One MOS role
proc krab::kit::mos {role} {
    set roles [set [ns]::mos]
    if {![dict exists $roles $role]} { error "kit: no MOS role '$role'" }
    return [dict get $roles $role]
}

# Call an adapter procedure
proc krab::kit::call {name args} { return [[ns]::$name {*}$args] }

# Wiring layer m1, m2 or m3
proc krab::kit::layer {name} {
    set layers [set [ns]::layers]
    if {![dict exists $layers $name]} { error "kit: the [namespace tail [ns]] adapter has no layer '$name'" }
    return [dict get $layers $name]
}

# Any other adapter value
proc krab::kit::get {var} {
    if {![info exists [ns]::$var]} { error "kit: the [namespace tail [ns]] adapter has no '$var'" }
    return [set [ns]::$var]
}

# Kit's xschem folder
proc krab::kit::symdir {} {
    return [file join $::env(PDK_ROOT) [set [ns]::pdk] libs.tech xschem]
}

# ---------------------------------------------------------------------------------------------
# Numbers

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

# ---------------------------------------------------------------------------------------------
# Options

# Parse and check options
proc krab::options {spec arglist} {
    # Take the defaults
    set out [dict create]
    set kinds [dict create]
    foreach {name default kind limits} $spec {
        dict set out $name $default
        dict set kinds $name [list $kind $limits]
    }

    # Take the given values
    if {[llength $arglist] % 2} {
        error "option [lindex $arglist end]: no value given"
    }
    foreach {option value} $arglist {
        set name [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $kinds $name]} {
            error "option $option: unknown option; the options are -[join [dict keys $kinds] { -}]"
        }
        dict set out $name $value
    }

    # Check every value
    dict for {name value} $out {
        lassign [dict get $kinds $name] kind limits
        switch -- $kind {
            real - size {
                lassign $limits low high
                if {![string is double -strict $value]} { error "option -$name: '$value' is not a number" }
                if {$value <= 0} { error "option -$name: $value is not a positive size" }
                if {$low ne "" && $value < $low - 1e-9} { error "option -$name: $value is under the minimum $low" }
                if {$high ne "" && $value > $high + 1e-9} { error "option -$name: $value is over the maximum $high" }
                if {![krab::ongrid $value]} { error "option -$name: $value is not on the [krab::kit::rule grid] um grid" }
                if {$kind eq "size" && ![krab::ongrid $value [krab::kit::rule device_grid]]} {
                    error "option -$name: $value is not on the [krab::kit::rule device_grid] um grid on which the kit's device generator draws w and l"
                }
            }
            int {
                lassign $limits low high
                if {![string is integer -strict $value]} { error "option -$name: '$value' is not an integer" }
                if {$value <= 0 && $low > 0} { error "option -$name: $value is not a positive count" }
                if {$low ne "" && $value < $low} { error "option -$name: $value is under the minimum $low" }
                if {$high ne "" && $value > $high} { error "option -$name: $value is over the maximum $high" }
            }
            enum {
                if {$value ni $limits} { error "option -$name: '$value' is not one of: [join $limits {, }]" }
            }
            any {}
            default { error "krab::options: bad kind $kind" }
        }
    }
    return $out
}

# Check the cell name
proc krab::check_cell {cell} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        error "cell: '$cell' is not a cell name (letters, digits, underscores)"
    }
}

# ---------------------------------------------------------------------------------------------
# Drawing in um

# um per internal unit
# krab::new_cell sets it from Magic, whose internal unit depends on the tech's scale.
namespace eval krab { variable iu 0.005 }

# Convert um to internal units
proc krab::i {x} {
    return [expr {int(round($x / $krab::iu))}]
}

# Paint a rectangle
proc krab::paint {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} { error "krab::paint: empty $layer rectangle $x1 $y1 $x2 $y2" }
    ::magic::box values [krab::i $x1]i [krab::i $y1]i [krab::i $x2]i [krab::i $y2]i
    ::magic::paint $layer
}

# Label a port
proc krab::label {text layer x1 y1 x2 y2} {
    ::magic::box values [krab::i $x1]i [krab::i $y1]i [krab::i $x2]i [krab::i $y2]i
    ::magic::label $text c $layer
    ::magic::port make
}

# Start an empty edit cell
# A cell of the same name from earlier in the session is deleted first, so that a second call
# draws the same cell as a fresh Magic would.
proc krab::new_cell {cell} {
    set krab::iu [magic::i2u 1]
    if {[cellname list exists $cell] ni {0 ""}} {
        load krab_scratch_cell
        cellname delete $cell
    }
    cellname create $cell
    load $cell
    tech unlock *
}

# Save the cell as DIR/CELL.mag
# The save runs with DIR as the working folder, because Magic's `save PATH` renames the cell in
# memory to PATH.
proc krab::save_cell {cell dir} {
    set file [file join $dir $cell.mag]
    file delete -force $file
    set here [pwd]
    cd $dir
    set rc [catch {save $cell} msg]
    cd $here
    if {$rc} { error "save: $cell: $msg" }
    if {![file exists $file]} { error "save: Magic did not write $file" }
    return $file
}

# ---------------------------------------------------------------------------------------------
# Reading a .mag

# um per lambda
# Magic's `tech lambda` gives lambda as "A B", A lambda to B internal units.
proc krab::lambda_um {} {
    lassign [tech lambda] per_lambda internal
    return [expr {[magic::i2u 1] * $internal / double($per_lambda)}]
}

# Rectangles of some layers in um
# Magic writes a .mag in lambda when all of its geometry lies on the lambda grid, and in half
# lambda with a "magscale 1 2" line when it does not, so the unit is read from the file.
proc krab::mag_rects {file layers} {
    set channel [open $file r]
    set data [read $channel]
    close $channel
    set unit [krab::lambda_um]
    set layer ""
    set out [dict create]
    foreach name $layers { dict set out $name {} }
    foreach line [split $data \n] {
        if {[string match magscale* $line]} {
            if {![regexp {^magscale ([1-9]\d*) ([1-9]\d*)$} $line -> numerator denominator]} {
                error "mag_rects: $file: unreadable scale line '$line'"
            }
            set unit [expr {[krab::lambda_um] * $numerator / double($denominator)}]
            continue
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {$layer in $layers && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend out $layer [list [expr {$a * $unit}] [expr {$b * $unit}] \
                                          [expr {$c * $unit}] [expr {$d * $unit}]]
        }
    }
    return $out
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

# ---------------------------------------------------------------------------------------------
# Unit device

# Draw and measure one unit
# The stripes and pads are read back from the kit's drawn cell, so the generators need no
# geometry of the kit's devices.
proc krab::mos_unit {role w l nf magdir} {
    # Name the kit's device cell
    set mos [krab::kit::mos $role]
    set gencell [dict get $mos gencell]
    set devlib [krab::kit::get devlib]
    set params [dict merge [${devlib}::${gencell}_defaults] [krab::kit::call mos_params $role $w $l $nf]]
    set params [${devlib}::${gencell}_check $params]
    set name ${gencell}_[magic::get_gencell_hash $params]

    # Draw it once per session
    if {[cellname list exists $name] eq "0" || [cellname list exists $name] eq ""} {
        # This is magic::gencell_create without placing an instance.
        cellname create $name
        pushstack $name
        ${devlib}::${gencell}_draw $params
        property library $devlib
        property gencell $gencell
        property parameters $params
        popstack
    }

    # Save it in this build folder
    # An earlier call may have drawn it for another folder.
    if {![file exists [file join $magdir $name.mag]]} {
        cellname timestamp $name 1
        set here [cellname list self]
        load $name
        krab::save_cell $name $magdir
        load $here
    }
    addpath $magdir

    # Read its metal1 and outline
    set unit_layers [krab::kit::get unit_layers]
    set rects [krab::mag_rects [file join $magdir $name].mag [lsort -unique [concat [dict get $unit_layers m1] \
                   [dict get $unit_layers outline] [dict get $unit_layers diffusion]]]]
    set outline {}
    foreach layer [dict get $unit_layers outline] { lappend outline {*}[dict get $rects $layer] }
    set m1_rects {}
    foreach layer [dict get $unit_layers m1] { lappend m1_rects {*}[dict get $rects $layer] }
    set diffusion_y1 1e9; set diffusion_y2 -1e9
    foreach layer [dict get $unit_layers diffusion] {
        foreach r [dict get $rects $layer] {
            set diffusion_y1 [expr {min($diffusion_y1, [lindex $r 1])}]
            set diffusion_y2 [expr {max($diffusion_y2, [lindex $r 3])}]
        }
    }
    if {$diffusion_y1 > $diffusion_y2} { error "mos_unit: $name has no diffusion" }

    # Bound the outline
    set bbox [lindex [krab::pieces $outline] 0]
    foreach p [lrange [krab::pieces $outline] 1 end] {
        lassign $bbox a b c d; lassign $p e f g h
        set bbox [list [expr {min($a,$e)}] [expr {min($b,$f)}] [expr {max($c,$g)}] [expr {max($d,$h)}]]
    }

    # Split stripes from gate pads
    # A stripe lies on the diffusion, a gate pad on the poly beyond it. A narrow unit's diffusion
    # widens under its contacts, so its stripes need not cross the unit's middle.
    set sd {}; set gates {}
    set m1_pieces [krab::pieces $m1_rects]
    foreach p $m1_pieces {
        lassign $p x1 y1 x2 y2
        if {$y1 < $diffusion_y2 - 1e-9 && $y2 > $diffusion_y1 + 1e-9} { lappend sd $p } else { lappend gates $p }
    }
    if {[llength $sd] != $nf + 1} {
        error "mos_unit: $name has [llength $sd] source/drain stripes, expected [expr {$nf + 1}]"
    }
    if {[llength $gates] < 1} { error "mos_unit: $name has no gate contact pad" }
    return [dict create cell $name bbox $bbox sd $sd gates $gates]
}

# Measure a unit without writing the build
# Without the device cell in the build, a copy is saved in a scratch folder and a cell new to
# Magic is deleted again, so that a refused option writes nothing.
proc krab::measure_unit {kit role w l nf} {
    set devlib [krab::kit::get devlib]
    set gencell [dict get [krab::kit::mos $role] gencell]
    set params [dict merge [${devlib}::${gencell}_defaults] [krab::kit::call mos_params $role $w $l $nf]]
    set name ${gencell}_[magic::get_gencell_hash [${devlib}::${gencell}_check $params]]
    set magdir [file join $krab::build $kit mag]
    if {[file exists [file join $magdir $name.mag]]} {
        return [krab::mos_unit $role $w $l $nf $magdir]
    }
    set known [expr {[cellname list exists $name] ni {0 ""}}]
    close [file tempfile scratch krab_unit]
    file delete -force $scratch
    file mkdir $scratch
    set rc [catch {krab::mos_unit $role $w $l $nf $scratch} u opts]
    file delete -force $scratch
    if {!$known && [cellname list exists $name] ni {0 ""}} { cellname delete $name }
    if {$rc} { return -options $opts $u }
    return $u
}

# Refuse gate contacts below the stripes
# The kit draws the contacts of a short gate with several fingers above and below the stripes,
# and the array's risers from the stripes to the buses below would short the lower ones.
proc krab::check_top_gates {unit l nf} {
    set stripes_top [lindex [dict get $unit sd] 0 3]
    foreach pad [dict get $unit gates] {
        if {[lindex $pad 1] < $stripes_top} {
            error "option -l: at -l $l with -nf $nf the kit draws gate contacts below the source and drain stripes, which the array's wiring would short; give a longer -l or -nf 1"
        }
    }
}

# Refuse rows longer than 1000 um
# A row is its units and dummies at the unit pitch, which tap columns widen when the array has
# them. Magic 8.3 runs out of stack while it extracts the coupling along an edge with some 53000
# pieces beside it, which a row of long gates reaches at about 5 mm.
proc krab::check_row_length {unit rows {pitch ""}} {
    set row_max 1000
    lassign [dict get $unit bbox] x1 y1 x2 y2
    if {$pitch eq ""} { set pitch [krab::gsnap [expr {$x2 - $x1 + [krab::kit::rule unit_space]}]] }
    set count 0
    foreach row $rows { set count [expr {max($count, [llength $row])}] }
    set length [expr {$count * $pitch}]
    if {$length > $row_max + 1e-6} {
        set hint "give fewer -units, a smaller -ratio, fewer -dummies, fewer -nf or a shorter -l"
        if {[llength $rows] == 1} { append hint ", or two rows (-pattern centroid -rows 2, or explicit rows)" }
        error "row length: a row of $count units with its dummies at a pitch of [krab::fmt $pitch] um is [krab::fmt $length] um long, over the bound of $row_max um; $hint"
    }
}

# ---------------------------------------------------------------------------------------------
# Unit array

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
    set bulk_rect [list $ring [expr {$height - $ring / 2.0 - 0.1}] [expr {$ring + 1.0}] [expr {$height - $ring / 2.0 + 0.1}]]
    krab::label $bulk $L1 {*}$bulk_rect
    dict set ports $bulk [list layer $L1 rect $bulk_rect]
    return [dict create bbox [list 0 0 $width $top] ports $ports units $units]
}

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

# Compare nets by column order
proc krab::by_order {order a b} {
    return [expr {[lsearch $order $a] - [lsearch $order $b]}]
}

# Closed tap ring inside a box
proc krab::ring {type box width} {
    lassign $box x1 y1 x2 y2
    set tap_type [expr {$type eq "n" ? "n" : "p"}]
    krab::kit::call tap $tap_type $x1 $y1 $x2 [expr {$y1 + $width}]
    krab::kit::call tap $tap_type $x1 [expr {$y2 - $width}] $x2 $y2
    krab::kit::call tap $tap_type $x1 $y1 [expr {$x1 + $width}] $y2
    krab::kit::call tap $tap_type [expr {$x2 - $width}] $y1 $x2 $y2
}

# ---------------------------------------------------------------------------------------------
# Outputs

# Save the cell, write its symbol and schematic
proc krab::finish {kit cell ports devices geo} {
    set magdir [file join $krab::build $kit mag]
    set schdir [file join $krab::build $kit xschem]
    file mkdir $magdir $schdir

    # Save the layout
    # Every timestamp is set to 1, so that the same arguments give the same bytes.
    foreach c [lsort [cellname list allcells]] {
        if {$c ne "(UNNAMED)"} { cellname timestamp $c 1 }
    }
    select clear
    box values 0 0 0 0
    krab::save_cell $cell $magdir

    # Use this kit's symbols only
    set krab::xschem::symdir [list [krab::kit::symdir]]
    krab::xschem::write $schdir $cell $ports $devices

    # Return numbers as written
    # The shortest form on the 1 nm grid lets callers and tests compare them as strings.
    set ports [dict create]
    dict for {net p} [dict get $geo ports] {
        dict set ports $net [list layer [dict get $p layer] rect [lmap v [dict get $p rect] {krab::fmt $v}]]
    }
    return [dict create bbox [lmap v [dict get $geo bbox] {krab::fmt $v}] ports $ports]
}

# Schematic devices of the units
proc krab::unit_devices {role w l nf rows bulk} {
    set kit_symbol [krab::kit::call mos_symbol $role $w $l $nf]
    set devices {}
    set r 0
    foreach row $rows {
        set k 0
        foreach unit $row {
            # Tie a dummy's terminals to the bulk
            if {$unit eq "dummy"} {
                set nets [dict create d $bulk g $bulk s $bulk b $bulk]
                set name "MDUM_${r}_$k"
            } else {
                set nets [dict create d [dict get $unit d] g [dict get $unit g] s [dict get $unit s] b $bulk]
                set name "M[dict get $unit d]_${r}_$k"
            }
            set pins [dict create]
            dict for {pin term} [dict get $kit_symbol pins] { dict set pins $pin [dict get $nets $term] }
            lappend devices [dict create name $name symbol [dict get $kit_symbol symbol] pins $pins params [dict get $kit_symbol params]]
            incr k
        }
        incr r
    }
    return $devices
}

# Remove the cell's old files
# A generator calls this after its options are checked and before it draws, so that a failure
# while drawing leaves no file of an earlier run.
proc krab::remove_outputs {kit cell} {
    foreach f [list [file join $krab::build $kit mag $cell.mag] \
                    [file join $krab::build $kit xschem $cell.sym] \
                    [file join $krab::build $kit xschem $cell.sch]] {
        file delete -force $f
    }
}

# ---------------------------------------------------------------------------------------------
# Unit patterns

# Letter of branch i
proc krab::letter {i} { return [format %c [expr {65 + $i}]] }

# Name branches in a message
proc krab::branches {letters} {
    if {[llength $letters] == 1} { return "branch $letters" }
    return "branches [join [lrange $letters 0 end-1] {, }] and [lindex $letters end]"
}

# Spread each branch evenly over one row
proc krab::interleave {counts} {
    set keys {}
    set i 0
    foreach count $counts {
        for {set k 0} {$k < $count} {incr k} {
            lappend keys [list [expr {($k + 0.5) / double($count)}] $i]
        }
        incr i
    }

    # Sort by place, ties in branch order
    set row ""
    foreach key [lsort -real -index 0 [lsort -integer -index 1 $keys]] {
        append row [krab::letter [lindex $key 1]]
    }
    return $row
}

# Centre a block of units
# The search is bounded by the caller's count of steps, not by time, so it ends alike on every
# machine. It returns "bound" when the steps run out and "" when no block exists.
proc krab::centre_block {sizes steps_name} {
    upvar 1 $steps_name steps
    set n [llength $sizes]
    set total [tcl::mathop::+ {*}$sizes]
    set m [expr {($total - 1) / 2}]

    # Order the branches tried at each place
    set prefer [krab::interleave $sizes]
    set choices {}
    for {set p 0} {$p < $total} {incr p} {
        set first [expr {[scan [string index $prefer $p] %c] - 65}]
        set order [list $first]
        for {set i 0} {$i < $n} {incr i} { if {$i != $first} { lappend order $i } }
        lappend choices $order
    }

    # Search place by place, from the left
    set left $sizes
    set sums [lrepeat $n 0]
    set placed {}
    set tried [list 0]
    set p 0
    while {$p < $total} {
        set k [lindex $tried $p]
        if {$k >= $n} {
            # Step back
            if {$p == 0} { return "" }
            set tried [lrange $tried 0 end-1]
            incr p -1
            set i [lindex $placed end]
            set placed [lrange $placed 0 end-1]
            lset left $i [expr {[lindex $left $i] + 1}]
            lset sums $i [expr {[lindex $sums $i] - ($p - $m)}]
            lset tried $p [expr {[lindex $tried $p] + 1}]
            continue
        }
        set i [lindex $choices $p $k]
        if {[lindex $left $i] == 0} {
            lset tried $p [expr {$k + 1}]
            continue
        }
        if {[incr steps -1] < 0} { return bound }

        # Place a unit, then check each branch can still centre
        lset left $i [expr {[lindex $left $i] - 1}]
        lset sums $i [expr {[lindex $sums $i] + $p - $m}]
        set fits 1
        foreach r $left sum $sums {
            set low  [expr {$r * ($p + 1 - $m) + $r * ($r - 1) / 2}]
            set high [expr {$r * ($total - $r - $m) + $r * ($r - 1) / 2}]
            if {-$sum < $low || -$sum > $high} { set fits 0; break }
        }
        if {$fits} {
            lappend placed $i
            lappend tried 0
            incr p
        } else {
            lset left $i [expr {[lindex $left $i] + 1}]
            lset sums $i [expr {[lindex $sums $i] - ($p - $m)}]
            lset tried $p [expr {$k + 1}]
        }
    }
    return [join [lmap i $placed {krab::letter $i}] ""]
}

# Block sizes of a given total
# Each branch gives its odd unit and whole pairs. The sizes that move the least share of the
# branches out of the interleave come first.
proc krab::block_sizes {counts total steps_name} {
    upvar 1 $steps_name steps

    # List sizes branch by branch
    set found {{}}
    foreach count $counts {
        set next {}
        foreach sizes $found {
            set used [tcl::mathop::+ 0 {*}$sizes]
            for {set size [expr {$count % 2}]} {$size <= $count && $used + $size <= $total} {incr size 2} {
                if {[incr steps -1] < 0} { return bound }
                lappend next [concat $sizes $size]
            }
        }
        set found $next
    }

    # Keep those of the total, least share first
    set keyed {}
    foreach sizes $found {
        if {[tcl::mathop::+ 0 {*}$sizes] != $total} continue
        if {[llength [lsearch -all -exact $sizes 1]] > 1} continue
        set share 0.0
        foreach size $sizes count $counts { set share [expr {$share + double($size) / $count}] }
        lappend keyed [list $share $sizes]
    }
    return [lmap key [lsort -real -index 0 $keyed] {lindex $key 1}]
}

# One centred row for three or more odd branches
# The rest of each branch stays a palindrome around the smallest central block that centres it.
proc krab::centroid_row {counts steps} {
    set odd 0
    foreach count $counts { incr odd [expr {$count % 2}] }
    set all [tcl::mathop::+ {*}$counts]
    for {set total $odd} {$total <= $all} {incr total 2} {
        set candidates [krab::block_sizes $counts $total steps]
        if {$candidates eq "bound"} { return "" }
        foreach sizes $candidates {
            set block [krab::centre_block $sizes steps]
            if {$block eq "bound"} { return "" }
            if {$block eq ""} continue

            # Wrap the block in the palindrome
            set half {}
            foreach count $counts size $sizes { lappend half [expr {($count - $size) / 2}] }
            set half_row [krab::interleave $half]
            return "$half_row$block[string reverse $half_row]"
        }
    }
    return ""
}

# Rows of letters for a pattern
# The search for a centroid row stops after the given steps.
proc krab::pattern_rows {pattern counts rows {steps 200000}} {
    set n [llength $counts]
    switch -- $pattern {
        interdigitated {
            if {$rows != 1} { error "option -rows: an interdigitated pattern has one row" }
            return [list [krab::interleave $counts]]
        }
        centroid {
            # Halve each branch
            set odd {}
            set single {}
            set half {}
            set i 0
            foreach c $counts {
                if {$c % 2} { lappend odd [krab::letter $i] }
                if {$c == 1} { lappend single [krab::letter $i] }
                lappend half [expr {$c / 2}]
                incr i
            }
            set given "unit counts [join $counts {, }] (from -ratio and -units)"

            # Mirror the half row in two rows
            # A branch centred between the rows has as many units in each, so its count is even.
            if {$rows == 2} {
                if {[llength $odd]} {
                    error "option -pattern: a common-centroid pattern in two rows (-rows 2) needs an even unit count in every branch, as a branch is centred between the rows only with as many units in each. No such pattern exists for $given, where [krab::branches $odd] [expr {[llength $odd] > 1 ? {are} : {is}}] odd."
                }
                set first_row [krab::interleave $half]
                return [list $first_row [string reverse $first_row]]
            }

            # Check the one-row rules
            # A branch of odd count is centred only in a row of odd length, and a single unit only on the centre.
            if {[llength $odd] % 2 == 0 && [llength $odd]} {
                error "option -pattern: a common-centroid row needs an odd number of branches of odd unit count, or none, as a branch of odd count is centred only in a row of odd length. No such row exists for $given, where [krab::branches $odd] are odd."
            }
            if {[llength $single] > 1} {
                error "option -pattern: a common-centroid row allows at most one branch of a single unit, as that unit must sit on the centre. No such row exists for $given, where [krab::branches $single] have one unit."
            }

            # Make one palindrome row
            # The one branch with an odd count sits at the centre.
            if {[llength $odd] < 2} {
                set half_row [krab::interleave $half]
                return [list "$half_row[lindex $odd 0][string reverse $half_row]"]
            }

            # Search a centred row
            set row [krab::centroid_row $counts $steps]
            if {$row eq ""} {
                error "option -pattern: no centred common-centroid row was found within the bound of $steps search steps for $given. Counts with at most one odd branch always give one, for example with -units 2."
            }
            return [list $row]
        }
        default {
            # Check explicit rows
            if {![regexp {^[A-Z]+(/[A-Z]+)*$} $pattern]} {
                error "option -pattern: '$pattern' is not interdigitated, centroid or rows of letters such as ABBA/BAAB"
            }
            set letter_rows [split $pattern /]
            set length [string length [lindex $letter_rows 0]]
            foreach r $letter_rows {
                if {[string length $r] != $length} { error "option -pattern: the rows of '$pattern' differ in length" }
            }
            for {set i 0} {$i < $n} {incr i} {
                set have [regexp -all [krab::letter $i] $pattern]
                if {$have != [lindex $counts $i]} {
                    error "option -pattern: '$pattern' has $have units of branch [krab::letter $i], the ratio asks for [lindex $counts $i]"
                }
            }
            if {[regexp -all {[A-Z]} $pattern] != [tcl::mathop::+ {*}$counts]} {
                error "option -pattern: '$pattern' has letters of no branch (the branches are A to [krab::letter [expr {$n - 1}]])"
            }
            return $letter_rows
        }
    }
}

# Read one option before parsing
# Some options set the limits of others, so they are read first.
proc krab::peek {arglist name default} {
    set value $default
    foreach {option given} $arglist { if {$option eq "-$name"} { set value $given } }
    return $value
}

# ---------------------------------------------------------------------------------------------
# Gallery

# Draw every cell, then write its GDS
# Magic exits 0 after a script error, so an error is caught and exits 1.
proc krab::draw_gallery {kit cells} {
    set gdsdir [file join $krab::build $kit gds]
    file mkdir $gdsdir
    if {[catch {
        foreach {cell cmd} $cells {
            set r [uplevel #0 $cmd]
            puts "gallery: $cell bbox [dict get $r bbox]"
        }
        foreach {cell cmd} $cells {
            load $cell
            gds write [file join $gdsdir $cell.gds]
        }
    } msg]} {
        puts stderr "gallery: $::errorInfo"
        exit 1
    }
}

