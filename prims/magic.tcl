# Drawing and reading in Magic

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

# Paint shapes at an origin
# A shape is {via1 x y}, {via2 x y} or {LAYER x1 y1 x2 y2}. Vias are the current kit adapter's.
proc krab::paint_shapes {shapes x y} {
    foreach shape $shapes {
        set kind [lindex $shape 0]
        if {$kind in {via1 via2}} {
            krab::kit::call $kind [expr {$x + [lindex $shape 1]}] [expr {$y + [lindex $shape 2]}]
        } else {
            lassign $shape layer a b c d
            krab::paint $layer [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]
        }
    }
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
