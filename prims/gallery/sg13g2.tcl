# SG13G2 gallery
set prims [file dirname [file dirname [file normalize [info script]]]]
foreach g {guardring mirror pair} { source [file join $prims $g.tcl] }
set kit sg13g2

# One cell per primitive
set cells {
    nfet_mirror_interdigitated {krab::mirror sg13g2 nfet_mirror_interdigitated -device nmos -w 2 -l 1 -nf 2 -ratio 1:1 -units 2 -pattern interdigitated}
    pfet_mirror_1_1_3          {krab::mirror sg13g2 pfet_mirror_1_1_3 -device pmos -w 2 -l 1 -nf 2 -ratio 1:1:3 -units 2 -pattern centroid -rows 2}
    nfet_pair_abba             {krab::pair sg13g2 nfet_pair_abba -device nmos -w 2 -l 1 -nf 2 -units 2 -pattern ABBA}
    nfet_pair_1_8              {krab::pair sg13g2 nfet_pair_1_8 -device nmos -w 2 -l 1 -nf 2 -units 1 -ratio 8 -share gate}
    guard_ring                 {krab::guardring sg13g2 guard_ring -type p -box {0 0 10 6} -net VSS -device nmos -w 2 -l 1 -nf 3}
}

# Draw every cell, then write its GDS
# Magic exits 0 after a script error, so an error is caught and exits 1.
set gdsdir [file join $krab::build $kit gds]
file mkdir $gdsdir
if {[catch {
    foreach {cell cmd} $cells {
        set r [eval $cmd]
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
quit -noprompt
