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
            load $cell
            gds write [file join $gdsdir $cell.gds]
        }
    } msg]} {
        puts stderr "gallery: $::errorInfo"
        exit 1
    }
}
