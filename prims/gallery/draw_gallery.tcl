# Gallery drawing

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
            # Read the unit cells again before each GDS
            # Magic 8.3.629 writes a cell's 'bloat-all' layers only the first time it writes
            # that cell in a session, so a unit shared by two cells would lose SKY130's URPM
            # (79/20) over its xhigh_po resistor in the second cell's GDS.
            foreach unit [lsort [cellname list allcells]] {
                if {[dict exists $cells $unit]} continue
                if {[file exists [file join $krab::build $kit mag $unit.mag]]} { flush $unit }
            }
            load $cell
            gds write [file join $gdsdir $cell.gds]
        }
    } msg]} {
        puts stderr "gallery: $::errorInfo"
        exit 1
    }
}
