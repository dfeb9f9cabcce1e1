# Cell outputs
source [file join [file dirname [file normalize [info script]]] kit.tcl]
source [file join [file dirname [file normalize [info script]]] geometry.tcl]
source [file join [file dirname [file normalize [info script]]] xschem.tcl]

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
