# Unit device
source [file join [file dirname [file normalize [info script]]] kit.tcl]
source [file join [file dirname [file normalize [info script]]] geometry.tcl]
source [file join [file dirname [file normalize [info script]]] magic.tcl]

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

    # Add the folder to Magic's search path once
    # Magic appends a folder again on every addpath, so the path would grow by one entry a unit.
    if {$magdir ni [path search]} { addpath $magdir }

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

    # Measure in this process's own folder
    # The folder is named by the process id, so two runs at once never share one, and a folder
    # left by an ended process of the same id is cleared first.
    set tmp [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set scratch [file join $tmp krab_unit_[pid]]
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
