# The SKY130 gallery: one instance of each primitive, each in its guard ring with its ports on
# metal, signed off by signoff/prims_sky130.toml. Run from the repository's root by `make`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc prims/gallery/sky130.tcl
# Writes build/sky130/{mag,xschem,gds}/<cell>.*
set prims [file dirname [file dirname [file normalize [info script]]]]
foreach g {guardring mirror pair} { source [file join $prims $g.tcl] }
set kit sky130

set cells {
    nfet_mirror_interdigitated {krab::mirror sky130 nfet_mirror_interdigitated -device nmos -w 2 -l 1 -nf 2 -ratio 1:1 -units 2 -pattern interdigitated}
    pfet_lvt_mirror_1_1_3      {krab::mirror sky130 pfet_lvt_mirror_1_1_3 -device pmos_lvt -w 2 -l 1 -nf 2 -ratio 1:1:3 -units 2 -pattern centroid -rows 2}
    nfet_pair_abba             {krab::pair sky130 nfet_pair_abba -device nmos -w 2 -l 1 -nf 2 -units 2 -pattern ABBA}
    nfet_pair_1_8              {krab::pair sky130 nfet_pair_1_8 -device nmos -w 2 -l 1 -nf 2 -units 1 -ratio 8 -share gate}
    guard_ring                 {krab::guardring sky130 guard_ring -type p -box {0 0 10 6}}
}
set gdsdir [file join $krab::build $kit gds]
file mkdir $gdsdir
if {[catch {
    foreach {cell cmd} $cells {
        set r [eval $cmd]
        puts "gallery: $cell bbox [dict get $r bbox]"
    }
    # GDS of each cell with its hierarchy (the kit's device cells come along)
    foreach {cell cmd} $cells {
        load $cell
        gds write [file join $gdsdir $cell.gds]
    }
} msg]} {
    puts stderr "gallery: $::errorInfo"
    exit 1
}
quit -noprompt
