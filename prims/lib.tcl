# Shared parts of the KRAB generators (prims/*.tcl), run inside Magic's Tcl:
#   krab::kit::*     the kit argument, its adapter (prims/kit/<kit>.tcl) and what it knows
#   krab::options    option parsing and validation, before anything is drawn
#   krab::paint ...  drawing in um on the kit's grid
#   krab::mos_unit   one unit device from the kit's own Magic device generator, measured from its .mag
#   krab::unit_array rows of unit devices, their buses, columns, dummies and guard ring
#   krab::finish     saves the .mag, the .sym and the .sch, returns the contract dict
# The contract of a generator is the one of architecture section 4 ("The primitive library").

namespace eval krab {
    variable prims [file dirname [file normalize [info script]]]
    variable root  [file dirname $prims]
    # output root: build/<kit>/{mag,xschem}; a caller may set krab::build before generating
    variable build [file join $root build]
}
source [file join $krab::prims xschem.tcl]

# ---------------------------------------------------------------------------------------------
# The kit argument.
namespace eval krab::kit {
    variable current ""
    variable valid {sky130 sg13g2}
}

# Checks KIT and makes its adapter current. sky130 and sg13g2 are the valid names; an adapter that
# is not written yet fails with a message that says so.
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

proc krab::kit::ns {} {
    variable current
    if {$current eq ""} { error "kit: no kit chosen (krab::kit::use)" }
    return ::krab::kit::$current
}
proc krab::kit::rule {name} {
    set r [set [ns]::rules]
    if {![dict exists $r $name]} { error "kit: the [namespace tail [ns]] adapter has no rule '$name'" }
    return [dict get $r $name]
}
proc krab::kit::roles {} { return [dict keys [set [ns]::mos]] }
proc krab::kit::mos {role} {
    set m [set [ns]::mos]
    if {![dict exists $m $role]} { error "kit: no MOS role '$role'" }
    return [dict get $m $role]
}
proc krab::kit::call {name args} { return [[ns]::$name {*}$args] }
# The kit's layer for a generator's own wiring: m1, m2 or m3.
proc krab::kit::layer {name} {
    set l [set [ns]::layers]
    if {![dict exists $l $name]} { error "kit: the [namespace tail [ns]] adapter has no layer '$name'" }
    return [dict get $l $name]
}
# The kit's value VAR (devlib, unit_layers, ...).
proc krab::kit::get {var} {
    if {![info exists [ns]::$var]} { error "kit: the [namespace tail [ns]] adapter has no '$var'" }
    return [set [ns]::$var]
}
proc krab::kit::symdir {} {
    return [file join $::env(PDK_ROOT) [set [ns]::pdk] libs.tech xschem]
}

# ---------------------------------------------------------------------------------------------
# Numbers.
proc krab::fmt {x} {
    # shortest fixed form on a 1 nm grid, the same bytes for the same value
    set s [format %.3f $x]
    set s [string trimright [string trimright $s 0] .]
    if {$s eq "-0"} { set s 0 }
    return $s
}
proc krab::gsnap {x} {
    set g [krab::kit::rule grid]
    return [expr {round($x / $g) * $g}]
}
proc krab::ongrid {x} {
    set g [krab::kit::rule grid]
    return [expr {abs($x / $g - round($x / $g)) < 1e-6}]
}
proc krab::grow {r d} {
    lassign $r x1 y1 x2 y2
    return [list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]]
}

# ---------------------------------------------------------------------------------------------
# Options. SPEC is a list of: name default kind ?limits?
#   real  {min max}   a number on the kit grid with min <= v <= max (min exclusive when "gt0")
#   int   {min max}   an integer with min <= v <= max
#   enum  {values}    one of the values
#   any   {}          a string checked by the generator
# Returns a dict without the dashes. Unknown options, missing values and bad values are errors
# naming the option; nothing has been drawn when they are raised.
proc krab::options {spec arglist} {
    set out [dict create]
    set kinds [dict create]
    foreach {name default kind limits} $spec {
        dict set out $name $default
        dict set kinds $name [list $kind $limits]
    }
    if {[llength $arglist] % 2} {
        error "option [lindex $arglist end]: no value given"
    }
    foreach {opt val} $arglist {
        set name [string range $opt 1 end]
        if {[string index $opt 0] ne "-" || ![dict exists $kinds $name]} {
            error "option $opt: unknown option; the options are -[join [dict keys $kinds] { -}]"
        }
        dict set out $name $val
    }
    dict for {name val} $out {
        lassign [dict get $kinds $name] kind limits
        switch -- $kind {
            real {
                lassign $limits lo hi
                if {![string is double -strict $val]} { error "option -$name: '$val' is not a number" }
                if {$val <= 0} { error "option -$name: $val is not a positive size" }
                if {$lo ne "" && $val < $lo - 1e-9} { error "option -$name: $val is under the minimum $lo" }
                if {$hi ne "" && $val > $hi + 1e-9} { error "option -$name: $val is over the maximum $hi" }
                if {![krab::ongrid $val]} { error "option -$name: $val is not on the [krab::kit::rule grid] um grid" }
            }
            int {
                lassign $limits lo hi
                if {![string is integer -strict $val]} { error "option -$name: '$val' is not an integer" }
                if {$val <= 0 && $lo > 0} { error "option -$name: $val is not a positive count" }
                if {$lo ne "" && $val < $lo} { error "option -$name: $val is under the minimum $lo" }
                if {$hi ne "" && $val > $hi} { error "option -$name: $val is over the maximum $hi" }
            }
            enum {
                if {$val ni $limits} { error "option -$name: '$val' is not one of: [join $limits {, }]" }
            }
            any {}
            default { error "krab::options: bad kind $kind" }
        }
    }
    return $out
}

# A cell name for Magic and xschem files: letters, digits and underscores, not starting with a digit.
proc krab::check_cell {cell} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        error "cell: '$cell' is not a cell name (letters, digits, underscores)"
    }
}

# ---------------------------------------------------------------------------------------------
# Drawing, in um; every coordinate lands on the kit grid.
namespace eval krab { variable iu 0.005 }
proc krab::i {x} {
    # um -> Magic internal units (integer)
    return [expr {int(round($x / $krab::iu))}]
}
proc krab::paint {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} { error "krab::paint: empty $layer rectangle $x1 $y1 $x2 $y2" }
    ::magic::box values [krab::i $x1]i [krab::i $y1]i [krab::i $x2]i [krab::i $y2]i
    ::magic::paint $layer
}
proc krab::label {text layer x1 y1 x2 y2} {
    ::magic::box values [krab::i $x1]i [krab::i $y1]i [krab::i $x2]i [krab::i $y2]i
    ::magic::label $text c $layer
    ::magic::port make
}

# Starts a new cell, empty, as the edit cell. A cell of the same name drawn earlier in this Magic
# session is deleted first, so a generator called again gives the same cell as in a fresh session.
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

# Saves the edit cell CELL as DIR/CELL.mag. Magic's `save PATH` renames the cell in memory to PATH, so the save
# runs with DIR as the working folder; a .mag that is not written is an error.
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
# Reading a .mag: the rectangles of the given layers, in um.
proc krab::mag_rects {file layers} {
    set f [open $file r]
    set data [read $f]
    close $f
    set layer ""
    set out [dict create]
    foreach l $layers { dict set out $l {} }
    foreach line [split $data \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {$layer in $layers && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend out $layer [list [expr {$a * $krab::iu}] [expr {$b * $krab::iu}] \
                                          [expr {$c * $krab::iu}] [expr {$d * $krab::iu}]]
        }
    }
    return $out
}

# Joins touching or overlapping rectangles into pieces; returns the bounding box of each piece,
# sorted by x then y.
proc krab::pieces {rects} {
    set n [llength $rects]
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
                set ra [_find $a]; set rb [_find $b]
                if {$ra != $rb} { set parent($rb) $ra }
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
# One unit device of ROLE (w, l, nf fingers) from the kit's Magic device generator, saved to
# MAGDIR. Returns a dict in um, in the unit cell's own coordinates:
#   cell     the device cell's name
#   bbox     extent of diffusion, poly and metal1
#   sd       the metal1 stripes on sources and drains, left to right (x1 y1 x2 y2 each)
#   gates    the metal1 pads on the gate contacts, left to right
# The stripes and pads are read from the drawn cell, so the generators need no kit geometry.
proc krab::mos_unit {role w l nf magdir} {
    set m [krab::kit::mos $role]
    set dev [dict get $m gencell]
    set lib [krab::kit::get devlib]
    set params [dict merge [${lib}::${dev}_defaults] [krab::kit::call mos_params $role $w $l $nf]]
    set params [${lib}::${dev}_check $params]
    set name ${dev}_[magic::get_gencell_hash $params]
    if {[cellname list exists $name] eq "0" || [cellname list exists $name] eq ""} {
        # what magic::gencell_create does, without placing an instance
        cellname create $name
        pushstack $name
        ${lib}::${dev}_draw $params
        property library $lib
        property gencell $dev
        property parameters $params
        popstack
    }
    # saved in this build folder, also when an earlier call drew it for another folder
    if {![file exists [file join $magdir $name.mag]]} {
        cellname timestamp $name 1
        set here [cellname list self]
        load $name
        krab::save_cell $name $magdir
        load $here
    }
    addpath $magdir
    set ul [krab::kit::get unit_layers]
    set r [krab::mag_rects [file join $magdir $name].mag [lsort -unique [concat [dict get $ul m1] [dict get $ul outline]]]]
    set all {}
    foreach l [dict get $ul outline] { lappend all {*}[dict get $r $l] }
    set m1rects {}
    foreach l [dict get $ul m1] { lappend m1rects {*}[dict get $r $l] }
    set bb [lindex [krab::pieces $all] 0]
    foreach p [lrange [krab::pieces $all] 1 end] {
        lassign $bb a b c d; lassign $p e f g h
        set bb [list [expr {min($a,$e)}] [expr {min($b,$f)}] [expr {max($c,$g)}] [expr {max($d,$h)}]]
    }
    set sd {}; set gates {}
    set m1 [krab::pieces $m1rects]
    # the gate pads lie above every source/drain stripe (botc 0: top contacts only)
    set ymid [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
    foreach p $m1 {
        lassign $p x1 y1 x2 y2
        if {$y1 < $ymid && $y2 > $ymid - 1e-9} { lappend sd $p } else { lappend gates $p }
    }
    if {[llength $sd] != $nf + 1} {
        error "mos_unit: $name has [llength $sd] source/drain stripes, expected [expr {$nf + 1}]"
    }
    if {[llength $gates] < 1} { error "mos_unit: $name has no gate contact pad" }
    return [dict create cell $name bbox $bb sd $sd gates $gates]
}

# ---------------------------------------------------------------------------------------------
# Rows of unit devices, drawn into the edit cell, with their wiring and guard ring.
#   u        a dict from krab::mos_unit
#   space    the spacing between the units of a row, edge to edge (um)
#   rows     list of rows, each a list of units: {d NET g NET s NET} or "dummy"
#   bulk     the ring's net; dummies have all terminals on it
#   type     n or p (the units' type): n units get a substrate (p tap) ring; p units sit in an
#            n-well and get a well (n tap) ring
#   ring     the ring's tap width
#   order    the nets in the order of their columns (every net of a unit except bulk)
# Wiring: each unit joins its gate pads with metal1 and rises to its gate net's metal2 bus above
# the row; each source/drain stripe falls on metal1 to its net's metal2 bus below the row; every
# net has one metal3 column right of the units, joined by via2 to each of its buses, that rises
# through the ring to the cell's top edge, where its port stub is labelled. Dummies join their
# stripes and pads with metal1 and reach the ring sideways on metal1.
# Returns {bbox {x1 y1 x2 y2} ports {NET {layer L rect R} ...} units {NAME {net N x X y Y} ...}}
proc krab::unit_array {u space rows bulk type ring order} {
    set rp   [krab::kit::rule route_pitch]
    set bw   [krab::kit::rule bus_w]
    set cw   [krab::kit::rule col_w]
    set cp   [krab::kit::rule col_pitch]
    set mg   [krab::kit::rule margin]
    set m1w  [krab::kit::rule riser_w]
    set ov   [krab::kit::rule m1_overlap]
    set L1 [krab::kit::layer m1]
    set L2 [krab::kit::layer m2]
    set L3 [krab::kit::layer m3]
    lassign [dict get $u bbox] ux1 uy1 ux2 uy2
    set uw [expr {$ux2 - $ux1}]
    set pitch [krab::gsnap [expr {$uw + $space}]]
    set sd [dict get $u sd]
    set gates [dict get $u gates]
    set gx1 [lindex [lindex $gates 0] 0]
    set gx2 [lindex [lindex $gates end] 2]
    set gy1 1e9; set gy2 -1e9
    foreach g $gates { set gy1 [expr {min($gy1, [lindex $g 1])}]; set gy2 [expr {max($gy2, [lindex $g 3])}] }
    set sdy1 [lindex [lindex $sd 0] 1]
    set sdy2 [lindex [lindex $sd 0] 3]
    set ncol [llength $order]
    set nunits [llength [lindex $rows 0]]
    foreach row $rows {
        if {[llength $row] != $nunits} { error "unit_array: rows of unequal length" }
    }

    # x: ring, margin, units, margin, columns, margin, ring (all on the route grid)
    set x0 [krab::gsnap [expr {ceil(($ring + $mg) / $rp) * $rp}]]
    set unit_x {}
    for {set k 0} {$k < $nunits} {incr k} { lappend unit_x [expr {$x0 - $ux1 + $k * $pitch}] }
    set xu_end [expr {[lindex $unit_x end] + $ux2}]
    set colx0 [expr {ceil(($xu_end + $mg + $cw / 2.0) / $rp) * $rp}]
    set colx [dict create]
    set k 0
    foreach net $order { dict set colx $net [krab::gsnap [expr {$colx0 + $k * $cp}]]; incr k }
    # the cell's width and height are whole route pitches, so cells abut on the route grid
    set W [krab::gsnap [expr {ceil(($colx0 + ($ncol - 1) * $cp + $cw / 2.0 + $mg + $ring) / $rp - 1e-9) * $rp}]]

    # y, per row from the bottom: source/drain buses, the devices, the gate buses
    set y [krab::gsnap [expr {ceil(($ring + $mg + $bw / 2.0) / $rp) * $rp}]]
    set rowinfo {}
    set units [dict create]
    set buses {}      ;# {net y x1 x2}
    set r 0
    foreach row $rows {
        set sdnets {}; set gnets {}
        foreach t $row {
            if {$t eq "dummy"} continue
            foreach n [list [dict get $t s] [dict get $t d]] { if {$n ni $sdnets} { lappend sdnets $n } }
            if {[dict get $t g] ni $gnets} { lappend gnets [dict get $t g] }
        }
        set sdnets [lsort -command [list krab::by_order $order] $sdnets]
        set gnets  [lsort -command [list krab::by_order $order] $gnets]
        set busy [dict create]
        foreach n $sdnets { dict set busy $n $y; set y [expr {$y + $rp}] }
        # device: its lowest feature a margin above the top source/drain bus
        set yd [krab::gsnap [expr {$y - $rp + $bw / 2.0 + $mg - $uy1}]]
        set ytop [expr {$yd + $uy2}]
        set y [expr {ceil(($ytop + $mg + $bw / 2.0) / $rp) * $rp}]
        set gbusy [dict create]
        foreach n $gnets { dict set gbusy $n $y; set y [expr {$y + $rp}] }
        set y [expr {$y + $rp}]
        # the units
        set k 0
        foreach t $row {
            set xc [lindex $unit_x $k]
            set name [expr {$t eq "dummy" ? "dummy_${r}_$k" : "[dict get $t d]_${r}_$k"}]
            box values [krab::i $xc]i [krab::i $yd]i [krab::i $xc]i [krab::i $yd]i
            getcell [dict get $u cell] child 0 0
            identify $name
            if {$t eq "dummy"} {
                # fully shorted: stripes and pads joined over the top band, then to the ring
                set sx1 [expr {$xc + [lindex [lindex $sd 0] 0]}]
                set sx2 [expr {$xc + [lindex [lindex $sd end] 2]}]
                krab::paint $L1 $sx1 [expr {$yd + $sdy2 - $ov}] $sx2 [expr {$yd + $gy2}]
                krab::paint $L1 [expr {$xc + $gx1}] [expr {$yd + $gy1}] [expr {$xc + $gx2}] [expr {$yd + $gy2}]
                # to the ring on its side, across the dummies (also on the bulk net) between
                if {[lsearch -exact -not [lrange $row 0 $k] dummy] < 0} {
                    krab::paint $L1 [expr {$ring / 2.0}] [expr {$yd + $gy1}] $sx2 [expr {$yd + $gy2}]
                } elseif {[lsearch -exact -not [lrange $row $k end] dummy] < 0} {
                    krab::paint $L1 $sx1 [expr {$yd + $gy1}] [expr {$W - $ring / 2.0}] [expr {$yd + $gy2}]
                } else {
                    error "unit_array: a dummy with active units on both sides"
                }
            } else {
                dict set units $name [list net [dict get $t d] x $xc y $yd]
                # gate: pads joined, riser to the gate bus
                krab::paint $L1 [expr {$xc + $gx1}] [expr {$yd + $gy1}] [expr {$xc + $gx2}] [expr {$yd + $gy2}]
                set gb [dict get $gbusy [dict get $t g]]
                krab::paint $L1 [expr {$xc - $m1w / 2}] [expr {$yd + $gy1}] [expr {$xc + $m1w / 2}] $gb
                krab::kit::call via1 $xc $gb
                lappend buses [list [dict get $t g] $gb $xc]
                # sources and drains: stripes alternate s d s d ... (left to right)
                set j 0
                foreach s $sd {
                    set net [expr {$j % 2 == 0 ? [dict get $t s] : [dict get $t d]}]
                    set sxc [expr {$xc + ([lindex $s 0] + [lindex $s 2]) / 2.0}]
                    set by [dict get $busy $net]
                    krab::paint $L1 [expr {$xc + [lindex $s 0]}] $by [expr {$xc + [lindex $s 2]}] [expr {$yd + [lindex $s 1]}]
                    krab::kit::call via1 $sxc $by
                    lappend buses [list $net $by $sxc]
                    incr j
                }
            }
            incr k
        }
        incr r
    }
    set H [krab::gsnap [expr {ceil(($y - $rp + $mg + $ring) / $rp - 1e-9) * $rp}]]

    # buses: one metal2 track per (net, y), from its leftmost via to its column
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
        krab::paint $L2 [expr {$bx - $bw / 2}] [expr {$by - $bw / 2}] [expr {$cx + $bw / 2}] [expr {$by + $bw / 2}]
        krab::kit::call via2 $cx $by
        if {![dict exists $coly $net] || $by < [dict get $coly $net]} { dict set coly $net $by }
    }
    # columns to the top edge; the port stub is the last route pitch above the ring
    set top [expr {$H + $rp}]
    set ports [dict create]
    foreach net $order {
        set cx [dict get $colx $net]
        if {![dict exists $coly $net]} { error "unit_array: net $net has no bus" }
        krab::paint $L3 [expr {$cx - $cw / 2}] [expr {[dict get $coly $net] - $bw / 2}] [expr {$cx + $cw / 2}] $top
        set pr [list [expr {$cx - $cw / 2}] [expr {$top - $rp}] [expr {$cx + $cw / 2}] $top]
        krab::label $net $L3 {*}$pr
        dict set ports $net [list layer $L3 rect $pr]
    }
    # guard ring around everything, on the bulk net: p tap around n units; n tap and an n-well
    # over p units
    set box [list 0 0 $W $H]
    krab::ring [expr {$type eq "p" ? "n" : "p"}] $box $ring
    if {$type eq "p"} {
        krab::kit::call nwell {*}[krab::grow $box [krab::kit::rule nwell_over]]
    }
    set br [list $ring [expr {$H - $ring / 2.0 - 0.1}] [expr {$ring + 1.0}] [expr {$H - $ring / 2.0 + 0.1}]]
    krab::label $bulk $L1 {*}$br
    dict set ports $bulk [list layer $L1 rect $br]
    return [dict create bbox [list 0 0 $W $top] ports $ports units $units]
}

proc krab::by_order {order a b} {
    return [expr {[lsearch $order $a] - [lsearch $order $b]}]
}

# A closed ring of tap of width WIDTH whose outer edge is BOX (um); p: substrate tap (p+),
# n: well tap (n+). The kit adapter draws the tap, its contacts and its metal1.
proc krab::ring {type box width} {
    lassign $box x1 y1 x2 y2
    set tt [expr {$type eq "n" ? "n" : "p"}]
    krab::kit::call tap $tt $x1 $y1 $x2 [expr {$y1 + $width}]
    krab::kit::call tap $tt $x1 [expr {$y2 - $width}] $x2 $y2
    krab::kit::call tap $tt $x1 $y1 [expr {$x1 + $width}] $y2
    krab::kit::call tap $tt [expr {$x2 - $width}] $y1 $x2 $y2
}

# ---------------------------------------------------------------------------------------------
# Saves the edit cell CELL and writes its .sym and .sch; returns the contract dict.
#   kit       the kit name (build/<kit>/...)
#   ports     ordered port names
#   devices   the schematic's devices (krab::xschem::write)
#   geo       the dict from krab::unit_array (or one with bbox and ports)
proc krab::finish {kit cell ports devices geo} {
    set magdir [file join $krab::build $kit mag]
    set schdir [file join $krab::build $kit xschem]
    file mkdir $magdir $schdir
    foreach c [lsort [cellname list allcells]] {
        if {$c ne "(UNNAMED)"} { cellname timestamp $c 1 }
    }
    select clear
    box values 0 0 0 0
    krab::save_cell $cell $magdir
    # the schematic may use this kit's device symbols only
    set krab::xschem::symdir [list [krab::kit::symdir]]
    krab::xschem::write $schdir $cell $ports $devices
    # numbers in the shortest form on the 1 nm grid, so callers and tests compare them as written
    set ports [dict create]
    dict for {net p} [dict get $geo ports] {
        dict set ports $net [list layer [dict get $p layer] rect [lmap v [dict get $p rect] {krab::fmt $v}]]
    }
    return [dict create bbox [lmap v [dict get $geo bbox] {krab::fmt $v}] ports $ports]
}

# The schematic's devices for rows of units (as krab::unit_array takes them), unit by unit in
# row order; dummies are devices with every terminal on the bulk net.
proc krab::unit_devices {role w l nf rows bulk} {
    set sym [krab::kit::call mos_symbol $role $w $l $nf]
    set devices {}
    set r 0
    foreach row $rows {
        set k 0
        foreach t $row {
            if {$t eq "dummy"} {
                set nets [dict create d $bulk g $bulk s $bulk b $bulk]
                set name "MDUM_${r}_$k"
            } else {
                set nets [dict create d [dict get $t d] g [dict get $t g] s [dict get $t s] b $bulk]
                set name "M[dict get $t d]_${r}_$k"
            }
            set pins [dict create]
            dict for {pin term} [dict get $sym pins] { dict set pins $pin [dict get $nets $term] }
            lappend devices [dict create name $name symbol [dict get $sym symbol] pins $pins params [dict get $sym params]]
            incr k
        }
        incr r
    }
    return $devices
}

# Removes CELL's files of an earlier run before a generator draws, so a failure while drawing
# leaves none of them; a bad option fails before this, and writes and removes nothing.
proc krab::remove_outputs {kit cell} {
    foreach f [list [file join $krab::build $kit mag $cell.mag] \
                    [file join $krab::build $kit xschem $cell.sym] \
                    [file join $krab::build $kit xschem $cell.sch]] {
        file delete -force $f
    }
}

# ---------------------------------------------------------------------------------------------
# Unit patterns. Branch i is the letter A + i. COUNTS are the units of each branch.
proc krab::letter {i} { return [format %c [expr {65 + $i}]] }

# One row with the units of each branch spread evenly: unit k of branch i sits at (k + 1/2)/c_i of
# the row, ties in branch order.
proc krab::interleave {counts} {
    set keys {}
    set i 0
    foreach c $counts {
        for {set k 0} {$k < $c} {incr k} {
            lappend keys [list [expr {($k + 0.5) / double($c)}] $i]
        }
        incr i
    }
    set s ""
    foreach key [lsort -real -index 0 [lsort -integer -index 1 $keys]] {
        append s [krab::letter [lindex $key 1]]
    }
    return $s
}

# The rows of a pattern for COUNTS:
#   interdigitated  one row, krab::interleave
#   centroid        ROWS = 1: a palindrome row (at most one branch with an odd count, at the centre);
#                   ROWS = 2: a row and its mirror image (every count even)
#   anything else   an explicit pattern, rows split by '/', e.g. ABBA/BAAB; its letter counts must
#                   equal COUNTS and its rows be of one length
proc krab::pattern_rows {pattern counts rows} {
    set n [llength $counts]
    switch -- $pattern {
        interdigitated {
            if {$rows != 1} { error "option -rows: an interdigitated pattern has one row" }
            return [list [krab::interleave $counts]]
        }
        centroid {
            set odd {}
            set half {}
            set i 0
            foreach c $counts {
                if {$c % 2} { lappend odd $i }
                lappend half [expr {$c / 2}]
                incr i
            }
            if {$rows == 2} {
                if {[llength $odd]} {
                    error "option -pattern: a common-centroid pattern in two rows needs an even unit count in every branch (branch [krab::letter [lindex $odd 0]] has an odd one)"
                }
                set r1 [krab::interleave $half]
                return [list $r1 [string reverse $r1]]
            }
            if {[llength $odd] > 1} {
                error "option -pattern: a common-centroid row allows one branch with an odd unit count, and [llength $odd] have one"
            }
            set h [krab::interleave $half]
            set mid [expr {[llength $odd] ? [krab::letter [lindex $odd 0]] : ""}]
            return [list "$h$mid[string reverse $h]"]
        }
        default {
            if {![regexp {^[A-Z]+(/[A-Z]+)*$} $pattern]} {
                error "option -pattern: '$pattern' is not interdigitated, centroid or rows of letters such as ABBA/BAAB"
            }
            set out [split $pattern /]
            set len [string length [lindex $out 0]]
            foreach r $out {
                if {[string length $r] != $len} { error "option -pattern: the rows of '$pattern' differ in length" }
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
            return $out
        }
    }
}

# The value of option NAME in ARGLIST, or DEFAULT (for options that set other options' limits).
proc krab::peek {arglist name default} {
    set v $default
    foreach {o val} $arglist { if {$o eq "-$name"} { set v $val } }
    return $v
}
