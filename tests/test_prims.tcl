# Primitive generator tests

namespace eval krab::test::prims {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable tmp [krab::test::scratch prims]
    variable build [file join $tmp build]
    variable kit $krab::test::kit
    variable grid 0.005

    # Shared cells of each kit, made on first use
    variable calls [dict get {
        sky130 {
            nfet_mirror_interdigitated {krab::mirror sky130 nfet_mirror_interdigitated -device nmos -w 2 -l 1 -nf 2 -ratio 1:1 -units 2 -pattern interdigitated}
            pfet_lvt_mirror_1_1_3      {krab::mirror sky130 pfet_lvt_mirror_1_1_3 -device pmos_lvt -w 2 -l 1 -nf 2 -ratio 1:1:3 -units 2 -pattern centroid -rows 2}
            nfet_pair_abba             {krab::pair sky130 nfet_pair_abba -device nmos -w 2 -l 1 -nf 2 -units 2 -pattern ABBA}
            nfet_pair_1_8              {krab::pair sky130 nfet_pair_1_8 -device nmos -w 2 -l 1 -nf 2 -units 1 -ratio 8 -share gate}
            guard_ring                 {krab::guardring sky130 guard_ring -type p -box {0 0 10 6} -net VSS -device nmos -w 2 -l 1 -nf 3}
            guard_ring_min             {krab::guardring sky130 guard_ring_min -type p -box {0 0 1.27 1.53} -width 0.41 -device nmos -w 0.42 -l 0.15 -nf 1}
            guard_ring_n_vdd           {krab::guardring sky130 guard_ring_n_vdd -type n -box {0 0 3 2.51} -net VDD -device pmos -w 1 -l 0.15 -nf 3}
            guard_ring_alone           {krab::guardring sky130 guard_ring_alone -type p -box {0 0 10 6}}
            nfet_mirror_1_1_centroid   {krab::mirror sky130 nfet_mirror_1_1_centroid -device nmos -w 2 -l 1 -nf 2 -ratio 1:1 -units 2 -pattern centroid}
            nfet_mirror_1_3_interdigitated {krab::mirror sky130 nfet_mirror_1_3_interdigitated -device nmos -w 2 -l 1 -nf 2 -ratio 1:3 -units 2 -pattern interdigitated}
            nfet_mirror_1_3_centroid   {krab::mirror sky130 nfet_mirror_1_3_centroid -device nmos -w 2 -l 1 -nf 2 -ratio 1:3 -units 2 -pattern centroid}
            nfet_mirror_3_3_1_centroid {krab::mirror sky130 nfet_mirror_3_3_1_centroid -device nmos -w 2 -l 1 -nf 2 -ratio 3:3:1 -units 1 -pattern centroid}
            pfet_mirror_1_1_1_units3_centroid {krab::mirror sky130 pfet_mirror_1_1_1_units3_centroid -device pmos -w 1 -l 0.5 -nf 2 -ratio 1:1:1 -units 3 -pattern centroid}
            draw_pfet_pair_tall_rows2  {krab::pair sky130 draw_pfet_pair_tall_rows2 -device pmos -w 16.75 -l 9.23 -nf 2 -units 2 -ratio 3 -pattern centroid -rows 2 -dummies 2 -share source -ring 1.4}
            nfet_lvt_mirror_tall_rows2 {krab::mirror sky130 nfet_lvt_mirror_tall_rows2 -device nmos_lvt -w 16 -l 4 -nf 2 -ratio 1:3 -units 2 -pattern centroid -rows 2}
            nfet_pair_tall_tap_columns {krab::pair sky130 nfet_pair_tall_tap_columns -device nmos -w 40 -l 2 -nf 2 -units 4 -ratio 1 -pattern centroid}
            pfet_mirror_tall_tap_columns_rows2 {krab::mirror sky130 pfet_mirror_tall_tap_columns_rows2 -device pmos -w 30 -l 2 -nf 2 -ratio 1:3 -units 2 -pattern centroid -rows 2}
            draw_nfet_lvt_pair_row_stripes {krab::pair sky130 draw_nfet_lvt_pair_row_stripes -device nmos_lvt -w 22.45 -l 4 -nf 8 -units 2 -ratio 3 -pattern interdigitated -rows 1 -dummies 1 -share gate -ring 1.355}
            pfet_mirror_row_stripes_rows2 {krab::mirror sky130 pfet_mirror_row_stripes_rows2 -device pmos -w 25 -l 4 -nf 8 -ratio 1:1 -units 2 -pattern centroid -rows 2}
            nfet_mirror_ring_odd       {krab::mirror sky130 nfet_mirror_ring_odd -device nmos -w 2 -l 1 -nf 2 -ratio 1:1 -units 2 -ring 1.355}
            guard_ring_width_odd       {krab::guardring sky130 guard_ring_width_odd -type p -box {0 0 3 2.5} -width 0.415 -net VSS -device nmos -w 1 -l 0.5 -nf 1}
        }
        sg13g2 {
            nfet_mirror_interdigitated {krab::mirror sg13g2 nfet_mirror_interdigitated -device nmos -w 2 -l 1 -nf 2 -ratio 1:1 -units 2 -pattern interdigitated}
            pfet_mirror_1_1_3          {krab::mirror sg13g2 pfet_mirror_1_1_3 -device pmos -w 2 -l 1 -nf 2 -ratio 1:1:3 -units 2 -pattern centroid -rows 2}
            nfet_pair_abba             {krab::pair sg13g2 nfet_pair_abba -device nmos -w 2 -l 1 -nf 2 -units 2 -pattern ABBA}
            nfet_pair_1_8              {krab::pair sg13g2 nfet_pair_1_8 -device nmos -w 2 -l 1 -nf 2 -units 1 -ratio 8 -share gate}
            guard_ring                 {krab::guardring sg13g2 guard_ring -type p -box {0 0 10 6} -net VSS -device nmos -w 2 -l 1 -nf 3}
            guard_ring_min             {krab::guardring sg13g2 guard_ring_min -type p -box {0 0 1.53 1.45} -width 0.3 -device nmos -w 0.15 -l 0.13 -nf 1}
            guard_ring_n_vdd           {krab::guardring sg13g2 guard_ring_n_vdd -type n -box {0 0 2.49 2.24} -net VDD -device pmos -w 1 -l 0.13 -nf 3}
            guard_ring_alone           {krab::guardring sg13g2 guard_ring_alone -type p -box {0 0 10 6}}
            nfet_mirror_1_1_centroid   {krab::mirror sg13g2 nfet_mirror_1_1_centroid -device nmos -w 2 -l 1 -nf 2 -ratio 1:1 -units 2 -pattern centroid}
            nfet_mirror_1_3_interdigitated {krab::mirror sg13g2 nfet_mirror_1_3_interdigitated -device nmos -w 2 -l 1 -nf 2 -ratio 1:3 -units 2 -pattern interdigitated}
            nfet_mirror_1_3_centroid   {krab::mirror sg13g2 nfet_mirror_1_3_centroid -device nmos -w 2 -l 1 -nf 2 -ratio 1:3 -units 2 -pattern centroid}
            nfet_mirror_3_3_1_centroid {krab::mirror sg13g2 nfet_mirror_3_3_1_centroid -device nmos -w 2 -l 1 -nf 2 -ratio 3:3:1 -units 1 -pattern centroid}
            pfet_mirror_1_1_1_units3_centroid {krab::mirror sg13g2 pfet_mirror_1_1_1_units3_centroid -device pmos -w 1 -l 0.5 -nf 2 -ratio 1:1:1 -units 3 -pattern centroid}
            pfet_pair_tall_rows2       {krab::pair sg13g2 pfet_pair_tall_rows2 -device pmos -w 16 -l 9.23 -nf 2 -units 2 -ratio 3 -pattern centroid -rows 2 -dummies 2 -share source -ring 1.4}
            nfet_pair_tall_tap_columns {krab::pair sg13g2 nfet_pair_tall_tap_columns -device nmos -w 40 -l 2 -nf 2 -units 4 -ratio 1 -pattern centroid}
            pfet_mirror_tall_tap_columns_rows2 {krab::mirror sg13g2 pfet_mirror_tall_tap_columns_rows2 -device pmos -w 40 -l 2 -nf 2 -ratio 1:3 -units 4 -pattern centroid -rows 2}
            nfet_mirror_ring_odd       {krab::mirror sg13g2 nfet_mirror_ring_odd -device nmos -w 2 -l 1 -nf 2 -ratio 1:1 -units 2 -ring 1.355}
            guard_ring_width_odd       {krab::guardring sg13g2 guard_ring_width_odd -type p -box {0 0 3 2.5} -width 0.305 -net VSS -device nmos -w 1 -l 0.5 -nf 1}
        }
    } $kit]

    # Three-branch pfet mirror in two rows
    # SG13G2 has no low-threshold pfet.
    variable mirror_1_1_3 [dict get {sky130 pfet_lvt_mirror_1_1_3 sg13g2 pfet_mirror_1_1_3} $kit]

    variable results [dict create]
    variable saved_build ""
}

# Load the generators
foreach g {guardring mirror pair} {
    source [file join $krab::test::prims::root prims $g.tcl]
}

# Build into a scratch folder, restored at the end
set krab::test::prims::saved_build $krab::build
set krab::build $krab::test::prims::build

# Helpers

# Make a shared cell once
proc krab::test::prims::need {cell} {
    return [krab::test::need krab::test::prims::calls krab::test::prims::results $cell]
}

# Value of the kit's adapter
proc krab::test::prims::adapter {var} {
    variable kit
    krab::kit::use $kit
    return [krab::kit::get $var]
}

# Fixed input of a kit, by default this run's
# The SKY130 file has no kit in its name.
proc krab::test::prims::fixture {name {kit ""}} {
    variable here
    if {$kit eq ""} { set kit $krab::test::prims::kit }
    set suffix [expr {$kit eq "sky130" ? "" : "_$kit"}]
    return [file join $here cases $name$suffix.mag]
}

# Paths of a cell's files
proc krab::test::prims::magfile {cell} {
    variable build; variable kit
    return [file join $build $kit mag $cell.mag]
}
proc krab::test::prims::symfile {cell} {
    variable build; variable kit
    return [file join $build $kit xschem $cell.sym]
}
proc krab::test::prims::schfile {cell} {
    variable build; variable kit
    return [file join $build $kit xschem $cell.sch]
}

# Files of a cell, any kit
proc krab::test::prims::files_of {cell} {
    variable build
    set out {}
    foreach k [glob -nocomplain -directory $build -tails *] {
        foreach f [list [file join $build $k mag $cell.mag] [file join $build $k xschem $cell.sym] \
                        [file join $build $k xschem $cell.sch]] {
            if {[file exists $f]} { lappend out $f }
        }
    }
    return $out
}

# Expect a failure that writes no file
proc krab::test::prims::fails_clean {cell script pattern} {
    variable build
    set msg [krab::test::fails_clean $build $script $pattern]
    set have [files_of $cell]
    krab::test::check {![llength $have]} "the failing call wrote: $have"
    return $msg
}

# Bad-value case naming its option
proc krab::test::prims::bad {name opt call} {
    krab::test::case $name [list krab::test::prims::fails_clean [lindex $call 2] $call "option -$opt:*"]
}

# Pin boxes of an xschem symbol
proc krab::test::prims::sym_boxes {file} {
    set out {}
    foreach line [krab::test::lines $file] {
        if {![string match "B 5 *" $line]} continue
        if {![regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{([^{}]*)\}\s*$} $line -> x1 y1 x2 y2 attrs]} {
            error "$file: unparsed pin line: $line"
        }
        if {![regexp {(?:^|\s)name=(\S+)} $attrs -> name]} { error "$file: pin without name: $line" }
        set pn ""
        regexp {(?:^|\s)sim_pinnumber=(\S+)} $attrs -> pn
        lappend out [list $name $pn [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    return $out
}

# Symbol pins by sim_pinnumber
proc krab::test::prims::sym_pins {file} {
    set boxes [sym_boxes $file]
    if {![llength $boxes]} { error "$file: no pin (B 5) lines" }
    set numbers {}
    foreach b $boxes {
        lassign $b name pn
        if {![string is integer -strict $pn]} { error "$file: pin $name has no integer sim_pinnumber" }
        lappend numbers $pn
    }
    set want {}
    for {set k 1} {$k <= [llength $boxes]} {incr k} { lappend want $k }
    if {[lsort -integer $numbers] ne $want} { error "$file: sim_pinnumbers are $numbers, not 1..[llength $boxes]" }
    return [lmap b [lsort -integer -index 1 $boxes] {lindex $b 0}]
}

# Unit instance centres of a .mag
# Each centre is the child's box centre moved by its transform, not read from the pattern.
proc krab::test::prims::mag_uses {file} {
    set lines [krab::test::lines $file]
    set tech [adapter tech]
    if {[lsearch -exact $lines "tech $tech"] < 0} { error "$file: not a $tech .mag" }
    set um [krab::test::mag_unit $file $lines]
    set out {}
    set cur ""
    foreach line [concat $lines [list "<< end >>"]] {
        if {[regexp {^use (\S+)\s+(\S+)} $line -> cell name] || [string match "<<*" $line]} {
            if {$cur ne ""} {
                lassign $cur cname cell tr bx
                if {$tr eq ""} { error "$file: instance $cname has no transform line" }
                if {$bx eq ""} { error "$file: instance $cname has no box line" }
                lassign $tr a b c d e f
                lassign $bx x1 y1 x2 y2
                set cx [expr {($x1 + $x2) / 2.0}]
                set cy [expr {($y1 + $y2) / 2.0}]
                lappend out [list $cname $cell [expr {($a * $cx + $b * $cy + $c) * $um}] \
                                                [expr {($d * $cx + $e * $cy + $f) * $um}]]
                set cur ""
            }
            if {[string match "use *" $line]} { set cur [list $name $cell "" ""] }
            continue
        }
        if {$cur eq ""} continue
        if {[string match "transform*" $line]} {
            if {![regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d e f]} {
                error "$file: unparsed transform line: $line"
            }
            lset cur 2 [list $a $b $c $d $e $f]
        } elseif {[string match "box*" $line]} {
            if {![regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
                error "$file: unparsed box line: $line"
            }
            lset cur 3 [list $x1 $y1 $x2 $y2]
        } elseif {[string match "array*" $line]} {
            error "$file: instance [lindex $cur 0] is an array (not a unit instance)"
        }
    }
    return $out
}

# Unit instances by branch
# Names are NET_ROW_COL and dummy_ROW_COL, and the dummies go under the key "".
proc krab::test::prims::units_by_net {file} {
    set out [dict create]
    foreach u [mag_uses $file] {
        lassign $u name cell x y
        if {[regexp {^dummy_\d+_\d+$} $name]} {
            dict lappend out "" [list $x $y $cell]
        } elseif {[regexp {^(.+)_(\d+)_(\d+)$} $name -> net]} {
            dict lappend out $net [list $x $y $cell]
        } else {
            error "$file: instance $name is neither NET_ROW_COL nor dummy_ROW_COL"
        }
    }
    return $out
}

# Branch centroids of a .mag
proc krab::test::prims::centroids {file} {
    set out [dict create]
    dict for {net us} [units_by_net $file] {
        if {$net eq ""} continue
        set sx 0.0; set sy 0.0
        foreach u $us { set sx [expr {$sx + [lindex $u 0]}]; set sy [expr {$sy + [lindex $u 1]}] }
        set n [llength $us]
        dict set out $net [list [expr {$sx / $n}] [expr {$sy / $n}] $n]
    }
    if {![dict size $out]} { error "$file: no unit instance" }
    return $out
}

# Centroid spread in x and y
proc krab::test::prims::spread {cent nets} {
    set xs {}; set ys {}
    foreach n $nets {
        if {![dict exists $cent $n]} { error "no unit instance of branch $n (have [dict keys $cent])" }
        lappend xs [lindex [dict get $cent $n] 0]
        lappend ys [lindex [dict get $cent $n] 1]
    }
    return [list [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}] \
                 [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]]
}

# Drawn gates of a device cell
proc krab::test::prims::gates {cell} {
    set layer ""
    set out {}
    set lines [krab::test::lines [magfile $cell]]
    set um [krab::test::mag_unit [magfile $cell] $lines]
    foreach line $lines {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^[np]mos} $layer] && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d]} {
            lappend out [list [expr {($c - $a) * $um}] [expr {($d - $b) * $um}]]
        }
    }
    if {![llength $out]} { error "device cell $cell: no transistor (nmos*/pmos*) rectangle" }
    return $out
}

# Drawn units and width per branch
proc krab::test::prims::layout_branches {cell l} {
    set out [dict create]
    set wcache [dict create]
    dict for {net us} [units_by_net [magfile $cell]] {
        set w 0.0
        foreach u $us {
            set dev [lindex $u 2]
            if {![dict exists $wcache $dev]} {
                set sum 0.0
                foreach g [gates $dev] {
                    if {abs([lindex $g 0] - $l) > 1e-6} { error "device cell $dev: a gate of length [lindex $g 0], not $l" }
                    set sum [expr {$sum + [lindex $g 1]}]
                }
                dict set wcache $dev $sum
            }
            set w [expr {$w + [dict get $wcache $dev]}]
        }
        dict set out $net [list [llength $us] $w]
    }
    return $out
}

# Kit symbol pin centres
proc krab::test::prims::kit_pins {symbol} {
    variable kit
    krab::kit::use $kit
    set f [file join [krab::kit::symdir] $symbol]
    set out [dict create]
    foreach b [sym_boxes $f] {
        lassign $b name pn x y
        dict set out $name [list $x $y]
    }
    if {![dict size $out]} { error "kit symbol $symbol has no pins" }
    return $out
}

# Parse instance attributes
proc krab::test::prims::attrs {s line} {
    set out [dict create]
    foreach tok [regexp -all -inline {\S+} $s] {
        if {![regexp {^([^=]+)=(.*)$} $tok -> k v]} { error "unparsed attribute '$tok' in: $line" }
        dict set out $k $v
    }
    return $out
}

# Size attributes of each kit's MOS symbols
# Names of length, total width and multiplier, and the unit written after a size.
namespace eval krab::test::prims {
    variable size_attributes [dict get {
        sky130 {l L w W m mult unit ""}
        sg13g2 {l l w w m m unit u}
    } $kit]
}

# Size in um of a device attribute
proc krab::test::prims::sch_size {at key name} {
    variable size_attributes
    set attribute [dict get $size_attributes $key]
    set unit [dict get $size_attributes unit]
    if {![dict exists $at $attribute]} { error "device $name has no $attribute" }
    set value [dict get $at $attribute]
    if {![regexp [format {^(\d+(?:\.\d+)?)%s$} $unit] $value -> number]} { error "device $name: $attribute=$value is not a size in um" }
    return $number
}

# Schematic devices per drain net
# The kit symbol's width is the total of all fingers, so a device's width is that times its multiplier.
proc krab::test::prims::sch_branches {cell bulk l} {
    variable size_attributes
    set out [dict create]
    foreach d [sch_devices [schfile $cell]] {
        lassign $d name sym nets at
        set length [sch_size $at l $name]
        if {abs($length - $l) > 1e-6} { error "[schfile $cell]: device $name has length $length, not $l" }
        set m [dict get $size_attributes m]
        set mult [expr {[dict exists $at $m] ? [dict get $at $m] : 1}]
        set w [expr {[sch_size $at w $name] * $mult}]
        set all_bulk 1
        dict for {pin n} $nets { if {$n ne $bulk} { set all_bulk 0 } }
        set net [expr {$all_bulk ? "" : [dict get $nets D]}]
        if {[dict exists $out $net]} {
            lassign [dict get $out $net] c ws
            dict set out $net [list [expr {$c + 1}] [expr {$ws + $w}]]
        } else {
            dict set out $net [list 1 $w]
        }
    }
    return $out
}

# Devices of a schematic: name, symbol, the label on each pin, attributes
proc krab::test::prims::sch_devices {file} {
    set labels [dict create]
    set devs {}
    foreach line [krab::test::lines $file] {
        if {![string match "C *" $line]} continue
        if {![regexp {^C \{([^{}]+)\} (\S+) (\S+) (\S+) (\S+) \{(.*)\}$} $line -> sym x y rot flip a]} {
            error "$file: unparsed instance line: $line"
        }
        set at [attrs $a $line]
        switch -- $sym {
            devices/iopin.sym {}
            devices/lab_pin.sym {
                set key [format "%.3f %.3f" $x $y]
                if {[dict exists $labels $key]} { error "$file: two labels at $key" }
                dict set labels $key [dict get $at lab]
            }
            default {
                if {$rot != 0 || $flip != 0} { error "$file: device rotated or flipped: $line" }
                lappend devs [list $sym $x $y $at]
            }
        }
    }
    set out {}
    set pincache [dict create]
    foreach d $devs {
        lassign $d sym x y at
        if {![dict exists $pincache $sym]} { dict set pincache $sym [kit_pins $sym] }
        set nets [dict create]
        dict for {pin xy} [dict get $pincache $sym] {
            set key [format "%.3f %.3f" [expr {$x + [lindex $xy 0]}] [expr {$y + [lindex $xy 1]}]]
            if {![dict exists $labels $key]} { error "$file: device [dict get $at name] pin $pin has no label" }
            dict set nets $pin [dict get $labels $key]
        }
        lappend out [list [dict get $at name] $sym $nets $at]
    }
    return $out
}

# Round the widths
proc krab::test::prims::rounded {br} {
    set out [dict create]
    foreach net [lsort [dict keys $br]] {
        lassign [dict get $br $net] c w
        dict set out $net [list $c [format %.3f $w]]
    }
    return $out
}

# Inside Magic
# Magic runs one tech, the kit's.
krab::test::case prims_inside_magic {
    krab::test::check {[llength [info commands ::magic::*]] > 0} \
        "no magic:: commands: these tests draw with Magic and must run inside it, started with the kit's magicrc (make tests)"
    set tech [krab::test::prims::adapter tech]
    krab::test::check {[tech name] eq $tech} "Magic runs the [tech name] tech, the $krab::test::prims::kit tests need $tech"
}

# Kits
krab::test::case prims_kit_nokit_fails {
    foreach gen {krab::mirror krab::pair krab::guardring} {
        set msg [krab::test::prims::fails_clean nokit_cell [list $gen nokit nokit_cell] "*nokit*"]
        krab::test::check {[string match *sky130* $msg] && [string match *sg13g2* $msg]} \
            "$gen nokit: the message does not name sky130 and sg13g2: $msg"
    }
}

# Kit names are exact
krab::test::case prims_kit_name_exact {
    foreach name {SKY130 SG13G2 {sky130 } sg13g2_ {}} {
        foreach gen {krab::mirror krab::pair krab::guardring} {
            krab::test::prims::fails_clean bad_kit_cell [list $gen $name bad_kit_cell] "kit: unknown kit '$name'; the kit is one of: sky130, sg13g2"
        }
    }
}

# The other kit's tech
# Magic holds one tech per process, so a call for the other kit fails naming its tech and writes
# nothing.
krab::test::case prims_kit_other_tech_refused {
    set other [lsearch -inline -not -exact $krab::test::kits $krab::test::prims::kit]
    foreach gen {krab::mirror krab::pair krab::guardring} {
        krab::test::prims::fails_clean other_kit_cell [list $gen $other other_kit_cell] \
            "kit: $other needs Magic's * tech, but [tech name] is loaded"
    }
}

# A cell of the kit
# Its layout is in the kit's tech and its schematic holds the kit's nmos symbol only.
krab::test::case prims_kit_cell_builds {
    krab::test::prims::need nfet_mirror_interdigitated
    set tech [krab::test::prims::adapter tech]
    set symbol [dict get [krab::kit::mos nmos] symbol]
    set lines [krab::test::lines [krab::test::prims::magfile nfet_mirror_interdigitated]]
    krab::test::check {[lsearch -exact $lines "tech $tech"] >= 0} "nfet_mirror_interdigitated.mag is not in the $tech tech"
    set symbols [lsort -unique [lmap d [krab::test::prims::sch_devices [krab::test::prims::schfile nfet_mirror_interdigitated]] {lindex $d 1}]]
    krab::test::check {$symbols eq [list $symbol]} "nfet_mirror_interdigitated.sch uses {$symbols}, not {$symbol}"
}

# SKY130 roles on SG13G2
# SG13G2 has nmos and pmos only, and each generator refuses a SKY130 role naming them. SKY130 has
# both SG13G2 roles, so the case is SG13G2's.
krab::test::case_on sg13g2 prims_kit_sky130_role_refused {
    foreach {gen cell extra roles} {
        krab::mirror    bad_m {}        "nmos, pmos"
        krab::pair      bad_p {}        "nmos, pmos"
        krab::guardring bad_g {-type n} "none, nmos, pmos"
    } {
        krab::test::prims::fails_clean $cell [concat [list $gen sg13g2 $cell -device pmos_lvt] $extra] \
            "option -device: 'pmos_lvt' is not one of: $roles"
    }
}

# Smallest devices
# Each role at its adapter's smallest w and l, with one finger, builds a mirror. They go to a
# build folder of their own, so that the other cases find none of their device cells.
krab::test::case prims_min_size_builds {
    set kit $krab::test::prims::kit
    krab::kit::use $kit
    set folder [file join $krab::test::prims::tmp build_min_size]
    set krab::build $folder
    set failed {}
    foreach role [krab::kit::roles] {
        set mos [krab::kit::mos $role]
        set call [list krab::mirror $kit min_size_$role -device $role -w [dict get $mos wmin] -l [dict get $mos lmin] -nf 1]
        if {[catch {uplevel #0 $call} msg]} {
            lappend failed "$role (-w [dict get $mos wmin] -l [dict get $mos lmin]): $msg"
        } elseif {![file exists [file join $folder $kit mag min_size_$role.mag]]} {
            lappend failed "$role: no .mag"
        } else {
            puts "# min_size_$role: -w [dict get $mos wmin] -l [dict get $mos lmin] -nf 1, bbox [dict get $msg bbox]"
        }
    }
    set krab::build $krab::test::prims::build
    krab::test::check {![llength $failed]} "[join $failed {; }]"
}

# Bad option values
# Each is malformed, or one grid step or one count past a limit of the adapter or generator. KIT
# stands for the run's kit. The smallest sizes and the roles differ between the kits, so their
# cases have each kit's values.
namespace eval krab::test::prims {
    variable bad_calls {
        mirror_bad_w_over_max        w       {krab::mirror KIT bad_m -w 50.005}
        mirror_bad_w_off_grid        w       {krab::mirror KIT bad_m -w 2.003}
        mirror_bad_w_off_device_grid w       {krab::mirror KIT bad_m -w 2.005}
        mirror_bad_l_off_device_grid l       {krab::mirror KIT bad_m -l 1.005}
        mirror_bad_l_device_step_over_max l  {krab::mirror KIT bad_m -l 20.01}
        pair_bad_w_off_device_grid   w       {krab::pair KIT bad_p -w 0.445}
        guardring_bad_l_off_device_grid l    {krab::guardring KIT bad_g -device nmos -l 0.155}
        mirror_bad_w_zero            w       {krab::mirror KIT bad_m -w 0}
        mirror_bad_w_negative        w       {krab::mirror KIT bad_m -w -1}
        mirror_bad_w_not_number      w       {krab::mirror KIT bad_m -w 2u}
        mirror_bad_l_over_max        l       {krab::mirror KIT bad_m -l 20.005}
        mirror_bad_nf_zero           nf      {krab::mirror KIT bad_m -nf 0}
        mirror_bad_nf_17             nf      {krab::mirror KIT bad_m -nf 17}
        mirror_bad_nf_not_integer    nf      {krab::mirror KIT bad_m -nf 2.5}
        mirror_bad_units_zero        units   {krab::mirror KIT bad_m -units 0}
        mirror_bad_units_17          units   {krab::mirror KIT bad_m -units 17}
        mirror_bad_ratio_51          ratio   {krab::mirror KIT bad_m -ratio 1:51}
        mirror_bad_ratio_zero_branch ratio   {krab::mirror KIT bad_m -ratio 1:0}
        mirror_bad_ratio_9_branches  ratio   {krab::mirror KIT bad_m -ratio 1:1:1:1:1:1:1:1:1}
        mirror_bad_ratio_1_branch    ratio   {krab::mirror KIT bad_m -ratio 1}
        mirror_bad_ratio_garbled     ratio   {krab::mirror KIT bad_m -ratio 1/3}
        mirror_bad_rows_zero         rows    {krab::mirror KIT bad_m -pattern centroid -rows 0}
        mirror_bad_rows_3            rows    {krab::mirror KIT bad_m -pattern centroid -rows 3}
        mirror_bad_rows_interdigitated rows  {krab::mirror KIT bad_m -ratio 1:1 -units 2 -pattern interdigitated -rows 2}
        mirror_bad_dummies_3         dummies {krab::mirror KIT bad_m -dummies 3}
        mirror_bad_dummies_negative  dummies {krab::mirror KIT bad_m -dummies -1}
        mirror_bad_diode_2           diode   {krab::mirror KIT bad_m -diode 2}
        mirror_bad_ring_over_max     ring    {krab::mirror KIT bad_m -ring 5.005}
        mirror_bad_pattern_abba_1_3  pattern {krab::mirror KIT bad_m -ratio 1:3 -pattern ABBA}
        mirror_bad_pattern_rows_counts pattern {krab::mirror KIT bad_m -ratio 1:1 -units 2 -pattern ABBA/BAAB}
        mirror_bad_pattern_rows_lengths pattern {krab::mirror KIT bad_m -ratio 1:1 -units 3 -pattern ABBA/BA}
        mirror_bad_pattern_foreign_letter pattern {krab::mirror KIT bad_m -ratio 1:1 -units 2 -pattern ABCA}
        mirror_bad_pattern_lowercase pattern {krab::mirror KIT bad_m -ratio 1:1 -units 2 -pattern abba}
        mirror_bad_pattern_centroid_two_odd pattern {krab::mirror KIT bad_m -ratio 1:1 -units 1 -pattern centroid}
        mirror_bad_pattern_centroid_rows2_odd pattern {krab::mirror KIT bad_m -ratio 1:3 -units 1 -pattern centroid -rows 2}
        mirror_bad_device            device  {krab::mirror KIT bad_m -device nfet}
        mirror_bad_unknown_option    foo     {krab::mirror KIT bad_m -foo 1}
        mirror_bad_missing_value     nf      {krab::mirror KIT bad_m -w 2 -nf}
        pair_bad_ratio_51            ratio   {krab::pair KIT bad_p -ratio 51}
        pair_bad_ratio_zero          ratio   {krab::pair KIT bad_p -ratio 0}
        pair_bad_units_17            units   {krab::pair KIT bad_p -units 17}
        pair_bad_units_zero          units   {krab::pair KIT bad_p -units 0}
        pair_bad_nf_17               nf      {krab::pair KIT bad_p -nf 17}
        pair_bad_share               share   {krab::pair KIT bad_p -share drain}
        pair_bad_pattern_ratio       pattern {krab::pair KIT bad_p -units 2 -ratio 3 -pattern ABBA}
        pair_bad_device              device  {krab::pair KIT bad_p -device npn}
        pair_bad_unknown_option      fingers {krab::pair KIT bad_p -fingers 2}
        pair_bad_missing_value       ratio   {krab::pair KIT bad_p -ratio}
        guardring_bad_type           type    {krab::guardring KIT bad_g -type x}
        guardring_bad_box_x2_eq_x1   box     {krab::guardring KIT bad_g -box {5 0 5 10}}
        guardring_bad_box_x2_lt_x1   box     {krab::guardring KIT bad_g -box {6 0 5 10}}
        guardring_bad_box_y2_eq_y1   box     {krab::guardring KIT bad_g -box {0 5 10 5}}
        guardring_bad_box_three      box     {krab::guardring KIT bad_g -box {0 0 10}}
        guardring_bad_box_off_grid   box     {krab::guardring KIT bad_g -box {0 0 10.003 10}}
        guardring_bad_box_over_bound box     {krab::guardring KIT bad_g -box {0 0 1000.005 10}}
        guardring_bad_box_over_bound_y box   {krab::guardring KIT bad_g -box {0 -500 10 500.005}}
        guardring_bad_width_over_max width   {krab::guardring KIT bad_g -width 5.005}
        guardring_bad_net            net     {krab::guardring KIT bad_g -net 1B}
        guardring_bad_unknown_option ring    {krab::guardring KIT bad_g -ring 0.5}
        guardring_bad_missing_value  width   {krab::guardring KIT bad_g -width}
        guardring_bad_device_unknown device  {krab::guardring KIT bad_g -device nfet}
        guardring_bad_device_n_in_n_ring device {krab::guardring KIT bad_g -type n -device nmos}
        guardring_bad_w_over_max     w       {krab::guardring KIT bad_g -device nmos -w 50.005}
        guardring_bad_w_off_grid     w       {krab::guardring KIT bad_g -device nmos -w 2.003}
        guardring_bad_l_over_max     l       {krab::guardring KIT bad_g -device nmos -l 20.005}
        guardring_bad_nf_zero        nf      {krab::guardring KIT bad_g -device nmos -nf 0}
        guardring_bad_nf_17          nf      {krab::guardring KIT bad_g -device nmos -nf 17}
        guardring_bad_w_no_device    w       {krab::guardring KIT bad_g -w 2}
        guardring_bad_nf_no_device   nf      {krab::guardring KIT bad_g -device none -nf 1}
        guardring_bad_net_device_port net    {krab::guardring KIT bad_g -device nmos -net s}
    }
    variable bad_sizes [dict get {
        sky130 {
                mirror_bad_w_under_min       w       {krab::mirror sky130 bad_m -w 0.415}
                mirror_bad_w_device_step_under_min w {krab::mirror sky130 bad_m -w 0.41}
                mirror_bad_w_pmos_under_min  w       {krab::mirror sky130 bad_m -device pmos -w 0.415}
                mirror_bad_l_nmos_under_min  l       {krab::mirror sky130 bad_m -l 0.145}
                mirror_bad_l_pmos_lvt_under_min l    {krab::mirror sky130 bad_m -device pmos_lvt -l 0.345}
                mirror_bad_ring_under_min    ring    {krab::mirror sky130 bad_m -ring 0.405}
                pair_bad_w_under_min         w       {krab::pair sky130 bad_p -w 0.415}
                pair_bad_l_under_min         l       {krab::pair sky130 bad_p -l 0.145}
                guardring_bad_width_under_min width  {krab::guardring sky130 bad_g -width 0.405}
                guardring_bad_device_p_in_p_ring device {krab::guardring sky130 bad_g -type p -device pmos_lvt}
                guardring_bad_w_under_min    w       {krab::guardring sky130 bad_g -device nmos -w 0.415}
                guardring_bad_w_pmos_under_min w     {krab::guardring sky130 bad_g -type n -device pmos -w 0.415}
                guardring_bad_l_under_min    l       {krab::guardring sky130 bad_g -device nmos -l 0.145}
                guardring_bad_l_pmos_lvt_under_min l {krab::guardring sky130 bad_g -type n -device pmos_lvt -l 0.345}
        }
        sg13g2 {
            mirror_bad_w_under_min       w       {krab::mirror sg13g2 bad_m -w 0.145}
            mirror_bad_w_device_step_under_min w {krab::mirror sg13g2 bad_m -w 0.14}
            mirror_bad_w_pmos_under_min  w       {krab::mirror sg13g2 bad_m -device pmos -w 0.145}
            mirror_bad_l_nmos_under_min  l       {krab::mirror sg13g2 bad_m -l 0.125}
            mirror_bad_l_pmos_under_min  l       {krab::mirror sg13g2 bad_m -device pmos -l 0.125}
            mirror_bad_ring_under_min    ring    {krab::mirror sg13g2 bad_m -ring 0.295}
            pair_bad_w_under_min         w       {krab::pair sg13g2 bad_p -w 0.145}
            pair_bad_l_under_min         l       {krab::pair sg13g2 bad_p -l 0.125}
            guardring_bad_width_under_min width  {krab::guardring sg13g2 bad_g -width 0.295}
            guardring_bad_device_p_in_p_ring device {krab::guardring sg13g2 bad_g -type p -device pmos}
            guardring_bad_w_under_min    w       {krab::guardring sg13g2 bad_g -device nmos -w 0.145}
            guardring_bad_w_pmos_under_min w     {krab::guardring sg13g2 bad_g -type n -device pmos -w 0.145}
            guardring_bad_l_under_min    l       {krab::guardring sg13g2 bad_g -device nmos -l 0.125}
            guardring_bad_l_pmos_under_min l     {krab::guardring sg13g2 bad_g -type n -device pmos -l 0.125}
        }
    } $kit]
    foreach {name opt call} [concat [string map [list KIT $kit] $bad_calls] $bad_sizes] {
        bad $name $opt $call
    }
}

# Largest box within the latch-up reach
# The ring is the enclosed device's only tap. Its contacts reach a box whose side is twice the
# kit's latch-up distance less the ring's width, 29.5 um on SKY130 and 39.8 um on SG13G2, and
# one grid step more is refused. On SKY130 the gallery's cells guard_ring_reach_edge and
# guard_ring_n_reach_edge are clean in Magic's LU.2 and LU.3, and at 32 um the rules fail when the
# check is taken out.
krab::test::case guardring_reach_edge {
    set kit $krab::test::prims::kit
    krab::kit::use $kit
    set reach [krab::kit::rule latchup_reach]
    set width [krab::kit::rule ring_width]
    set edge [krab::fmt [expr {2 * ($reach - $width / 2.0)}]]
    set past [list [krab::fmt [expr {$edge + [krab::kit::rule grid]}]]]
    if {$kit eq "sky130"} { lappend past 32 }
    puts "# box side $edge um from latchup_reach $reach um and ring width [krab::fmt $width] um; refused: [join $past {, }] um"
    set outer [lmap v [list -$width -$width [expr {$edge + $width}] [expr {$edge + $width}]] {krab::fmt $v}]
    foreach {type net device} {p VSS nmos n VDD pmos} {
        set inside [krab::guardring $kit ring_reach_$type -type $type -box [list 0 0 $edge $edge] -net $net -device $device -w 2 -l 1 -nf 3]
        krab::test::check {[dict get $inside bbox] eq $outer} "ring_reach_$type: bbox [dict get $inside bbox], not $outer"
        foreach size $past {
            krab::test::prims::fails_clean ring_past_$type [list krab::guardring $kit ring_past_$type -type $type -box [list 0 0 $size $size] -net $net -device $device -w 2 -l 1 -nf 3] \
                "option -box: the $device device*beyond the latch-up distance ([krab::fmt $reach] um from a tap contact)*"
        }
    }
}

# Largest ring box
krab::test::case guardring_box_bound_builds {
    set r [krab::guardring $krab::test::prims::kit ring_box_bound -type p -box {0 0 1000 1000}]
    krab::test::check {[dict get $r bbox] eq {-0.5 -0.5 1000.5 1000.5}} "ring_box_bound: bbox [dict get $r bbox]"
}

# Smallest box of the minimum ring
# One grid step less on either side fails naming -box, before and after the device cell is in the
# build.
krab::test::case guardring_box_min {
    lassign [dict get {
        sky130 {{krab::guardring sky130 bad_g_box -type p -width 0.41 -device nmos -w 0.42 -l 0.15 -nf 1} 1.27 1.53 {-0.41 -0.41 1.68 1.94}}
        sg13g2 {{krab::guardring sg13g2 bad_g_box -type p -width 0.3 -device nmos -w 0.15 -l 0.13 -nf 1} 1.53 1.45 {-0.3 -0.3 1.83 1.75}}
    } $krab::test::prims::kit] call x y bbox
    set step [krab::kit::rule grid]
    set before [krab::test::listing $krab::test::prims::build]
    foreach box [list [list 0 0 [krab::fmt [expr {$x - $step}]] $y] [list 0 0 $x [krab::fmt [expr {$y - $step}]]]] {
        krab::test::prims::fails_clean bad_g_box [concat $call [list -box $box]] \
            "option -box:*needs at least $x x $y um*"
    }
    set r [krab::test::prims::need guard_ring_min]
    krab::test::check {[dict get $r bbox] eq $bbox} "guard_ring_min: bbox [dict get $r bbox], not $bbox"
    set uses [krab::test::prims::mag_uses [krab::test::prims::magfile guard_ring_min]]
    krab::test::check {[llength $uses] == 1} "guard_ring_min: [llength $uses] device instances, not 1"
    set device [krab::test::prims::magfile [lindex $uses 0 1]]
    krab::test::check {[file exists $device] && $device ni $before} \
        "guard_ring_min: its device cell [file tail $device] was in the build before the failing calls, or is not now"
    krab::test::prims::fails_clean bad_g_box [concat $call [list -box [list 0 0 [krab::fmt [expr {$x - $step}]] $y]]] "option -box:*"
}

# Ports in the dict, .sym and .mag
proc krab::test::prims::ports_case {cell want} {
    krab::test::ports_agree $cell [need $cell] $want [sym_pins [symfile $cell]] [krab::test::mag_ports [magfile $cell]]
}

krab::test::case mirror_ports_interdigitated {
    krab::test::prims::ports_case nfet_mirror_interdigitated {D0 D1 S B}
}
krab::test::case mirror_ports_1_1_3_rows2 {
    krab::test::prims::ports_case $krab::test::prims::mirror_1_1_3 {D0 D1 D2 S B}
}
krab::test::case pair_ports_share_source {
    krab::test::prims::ports_case nfet_pair_abba {D1 D2 G1 G2 S B}
}
krab::test::case pair_ports_share_gate {
    krab::test::prims::ports_case nfet_pair_1_8 {G D1 D2 S1 S2 B}
}
krab::test::case guardring_ports {
    krab::test::prims::ports_case guard_ring {D G S VSS}
}
krab::test::case guardring_ports_no_device {
    krab::test::prims::ports_case guard_ring_alone {B}
}

# Ports of rings an odd number of grid steps wide
# The ring's port label is centred on the ring, which such a width puts half a step off the grid.
krab::test::case mirror_ports_ring_odd {
    krab::test::prims::ports_case nfet_mirror_ring_odd {D0 D1 S B}
}
krab::test::case guardring_ports_width_odd {
    krab::test::prims::ports_case guard_ring_width_odd {D G S VSS}
}

# Device totals, layout and schematic
proc krab::test::prims::totals_case {cell_id cell_cc counts} {
    set w 2.0; set l 1.0; set nf 2
    need $cell_id
    need $cell_cc
    set want [dict create "" [list 2 [format %.3f [expr {2 * $w * $nf}]]]]
    set i 0
    foreach c $counts {
        dict set want D$i [list $c [format %.3f [expr {$c * $w * $nf}]]]
        incr i
    }
    set want [rounded $want]
    foreach cell [list $cell_id $cell_cc] {
        set lay [rounded [layout_branches $cell $l]]
        set sch [rounded [sch_branches $cell B $l]]
        krab::test::check {$lay eq $want} "$cell: drawn units per branch {count width}: $lay, expected $want"
        krab::test::check {$sch eq $want} "$cell: schematic devices per branch {count width}: $sch, expected $want"
    }
}

krab::test::case mirror_totals_1_1_units2 {
    krab::test::prims::totals_case nfet_mirror_interdigitated nfet_mirror_1_1_centroid {2 2}
}
krab::test::case mirror_totals_1_3_units2 {
    krab::test::prims::totals_case nfet_mirror_1_3_interdigitated nfet_mirror_1_3_centroid {2 6}
}

# Centroids of a fixed .mag
# Its unit centres, in .mag units, are D0_0_1 (1000, 200), D0_0_3 mirrored in x (2980, 200) and
# D1_0_2 rotated (1950, 600). The dummy is left out. Each kit has a copy in its own tech.
krab::test::case prims_centroid_known_mag {
    set c [krab::test::prims::centroids [krab::test::prims::fixture prims_centroid]]
    krab::test::check {[lsort [dict keys $c]] eq {D0 D1}} "branches [dict keys $c], expected D0 D1"
    foreach {net x y n} {D0 9.95 1.0 2 D1 9.75 3.0 1} {
        lassign [dict get $c $net] cx cy cn
        krab::test::check {abs($cx - $x) < 1e-9 && abs($cy - $y) < 1e-9 && $cn == $n} \
            "$net: centroid ($cx, $cy) of $cn units, expected ($x, $y) of $n"
    }
}

# Garbled .mag, and one of the other kit
krab::test::case prims_centroid_garbled_mag_fails {
    krab::test::expect_error {
        krab::test::prims::centroids [krab::test::prims::fixture prims_centroid_garbled]
    } "*D1_0_2 has no transform*"
    set other [lsearch -inline -not -exact $krab::test::kits $krab::test::prims::kit]
    krab::test::expect_error {
        krab::test::prims::centroids [krab::test::prims::fixture prims_centroid $other]
    } "*not a [krab::test::prims::adapter tech] .mag*"
}

# Common-centroid cells within one grid step
proc krab::test::prims::centroid_case {cell nets counts} {
    variable grid
    need $cell
    set c [centroids [magfile $cell]]
    foreach net $nets n $counts {
        krab::test::check {[dict exists $c $net] && [lindex [dict get $c $net] 2] == $n} \
            "$cell: branch $net has [expr {[dict exists $c $net] ? [lindex [dict get $c $net] 2] : 0}] drawn units, expected $n"
    }
    lassign [spread $c $nets] dx dy
    set text [join [lmap net $nets {format "%s (%.4f, %.4f)" $net {*}[lrange [dict get $c $net] 0 1]}] ", "]
    puts "# $cell centroids (um): $text; spread dx [format %.4f $dx] dy [format %.4f $dy]"
    krab::test::check {$dx <= $grid + 1e-9 && $dy <= $grid + 1e-9} \
        "$cell: branch centroids differ by dx $dx dy $dy um (over $grid): $text"
}

krab::test::case mirror_centroid_1_1_units2 {
    krab::test::prims::centroid_case nfet_mirror_1_1_centroid {D0 D1} {2 2}
}
krab::test::case mirror_centroid_1_3_units2 {
    krab::test::prims::centroid_case nfet_mirror_1_3_centroid {D0 D1} {2 6}
}
krab::test::case mirror_centroid_1_1_3_rows2 {
    krab::test::prims::centroid_case $krab::test::prims::mirror_1_1_3 {D0 D1 D2} {2 2 6}
}
krab::test::case pair_centroid_abba {
    krab::test::prims::centroid_case nfet_pair_abba {D1 D2} {2 2}
}
krab::test::case pair_centroid_1_8 {
    krab::test::prims::centroid_case nfet_pair_1_8 {D1 D2} {1 8}
}

# Interdigitated offsets, printed only
krab::test::case mirror_centroid_interdigitated_report {
    foreach {cell counts} {nfet_mirror_interdigitated {2 2} nfet_mirror_1_3_interdigitated {2 6}} {
        krab::test::prims::need $cell
        set c [krab::test::prims::centroids [krab::test::prims::magfile $cell]]
        lassign [krab::test::prims::spread $c {D0 D1}] dx dy
        set text [join [lmap net {D0 D1} {format "%s (%.4f, %.4f)" $net {*}[lrange [dict get $c $net] 0 1]}] ", "]
        puts "# $cell centroids (um): $text; offset dx [format %.4f $dx] dy [format %.4f $dy] (not bounded)"
        foreach net {D0 D1} n $counts {
            krab::test::check {[lindex [dict get $c $net] 2] == $n} "$cell: branch $net has [lindex [dict get $c $net] 2] drawn units, expected $n"
        }
    }
}

krab::test::case mirror_centroid_3_3_1_one_row {
    krab::test::prims::centroid_case nfet_mirror_3_3_1_centroid {D0 D1 D2} {3 3 1}
}
krab::test::case mirror_centroid_1_1_1_units3_one_row {
    krab::test::prims::centroid_case pfet_mirror_1_1_1_units3_centroid {D0 D1 D2} {3 3 3}
}

# Centroid rule refusals of the generators
krab::test::case pair_centroid_two_odd_refused {
    krab::test::prims::fails_clean bad_p [list krab::pair $krab::test::prims::kit bad_p -units 1 -ratio 3] \
        "option -pattern: a common-centroid row needs an odd number of branches of odd unit count*unit counts 1, 3 (from -ratio and -units), where branches A and B are odd. Each of these gives a pattern: -units 2 (unit counts 2, 6); -pattern interdigitated (not common-centroid)."
}
krab::test::case pair_centroid_rows2_odd_refused {
    krab::test::prims::fails_clean bad_p [list krab::pair $krab::test::prims::kit bad_p -units 1 -ratio 2 -rows 2] \
        "option -pattern: a common-centroid pattern in two rows (-rows 2) needs an even unit count*unit counts 1, 2 (from -ratio and -units), where branch A is odd. Each of these gives a pattern: -rows 1; -units 2 (unit counts 2, 4); -pattern interdigitated -rows 1 (not common-centroid)."
}
krab::test::case mirror_centroid_two_single_refused {
    krab::test::prims::fails_clean bad_m [list krab::mirror $krab::test::prims::kit bad_m -ratio 1:1:3 -units 1 -pattern centroid] \
        "option -pattern: a common-centroid row allows at most one branch of a single unit*where branches A and B have one unit. Each of these gives a pattern: -units 2 (unit counts 2, 2, 6); -pattern interdigitated (not common-centroid)."
}

# Remedies of the centroid refusals
# Each remedy is read from the refusal's message and drawn in place of the refused options.

# Remedies named by a refusal
# Returns a list of option lists. A message without the remedy sentence fails.
proc krab::test::prims::remedies {message} {
    if {![regexp {Each of these gives a pattern: (.*)\.$} $message -> text]} {
        error "no remedy in the message: $message"
    }
    set out {}
    foreach remedy [split $text ";"] {
        regsub {\s*\([^)]*\)\s*$} [string trim $remedy] {} options
        if {![regexp {^(-[a-z]+ \S+)( -[a-z]+ \S+)*$} $options]} { error "remedy '$remedy' is not a list of options" }
        lappend out $options
    }
    return $out
}

# Call with options replaced
proc krab::test::prims::with_options {call cell options} {
    set head [list [lindex $call 0] [lindex $call 1] $cell]
    set given [lrange $call 3 end]
    foreach {option value} $options { dict set given $option $value }
    return [concat $head $given]
}

krab::test::case prims_centroid_remedies_draw {
    set kit $krab::test::prims::kit
    set drawn 0
    foreach call [list \
        [list krab::pair $kit bad_p -units 1 -ratio 3] \
        [list krab::pair $kit bad_p -units 1 -ratio 2 -rows 2] \
        [list krab::mirror $kit bad_m -ratio 1:1:3 -units 1 -pattern centroid] \
        [list krab::mirror $kit bad_m -ratio 1:2 -units 3 -pattern centroid -rows 2] \
    ] {
        set message [krab::test::prims::fails_clean [lindex $call 2] $call "option -pattern:*"]
        set remedies [krab::test::prims::remedies $message]
        krab::test::check {[llength $remedies] >= 2} "[lrange $call 3 end]: [llength $remedies] remedies in: $message"
        set k 0
        foreach options $remedies {
            set cell remedy_[incr k]_[lindex $call 2]
            set fixed [krab::test::prims::with_options $call $cell $options]
            if {[catch {uplevel #0 $fixed} r]} { error "[lrange $call 3 end]: the remedy '$options' does not draw: $r" }
            set mag [krab::test::prims::magfile $cell]
            krab::test::check {[file exists $mag]} "[lrange $call 3 end]: the remedy '$options' wrote no $mag"
            incr drawn
        }
    }
    puts "# centroid remedies: $drawn drawn"
}
krab::test::once prims_centroid_remedies_garbled_fail {
    krab::test::expect_error {krab::test::prims::remedies "option -pattern: no such row."} "no remedy in the message*"
    krab::test::expect_error {krab::test::prims::remedies "option -pattern: x. Each of these gives a pattern: units 2."} "*is not a list of options"
}

# Branches off the centre of letter rows
# A branch is centred when twice its position sum is its count times the row length less one, in
# x and, over the rows, in y. Integers only, so the check is exact.
proc krab::test::prims::off_centre {rows counts} {
    set length [string length [lindex $rows 0]]
    set height [llength $rows]
    set off {}
    set i 0
    foreach count $counts {
        set letter [krab::letter $i]
        set have 0; set sum_x 0; set sum_y 0
        set y 0
        foreach row $rows {
            if {[string length $row] != $length} { error "rows $rows differ in length" }
            for {set x 0} {$x < $length} {incr x} {
                if {[string index $row $x] eq $letter} { incr have; incr sum_x $x; incr sum_y $y }
            }
            incr y
        }
        if {$have != $count} { error "rows $rows have $have units of branch $letter, not $count" }
        if {2 * $sum_x != $count * ($length - 1) || 2 * $sum_y != $count * ($height - 1)} { lappend off $letter }
        incr i
    }
    set units [tcl::mathop::+ {*}$counts]
    if {$length * $height != $units} { error "rows $rows hold letters of no branch (counts $counts)" }
    return $off
}

# Letter rows
# These cases call no generator and read no kit, so they run once, in the first kit's run.

# Centre check cases
# Each row is one unit moved by one place from a centred one, in both orders.
krab::test::once pattern_off_centre_cases {
    foreach {rows counts want} {
        ABBA      {2 2}   {}
        BABA      {2 2}   {A B}
        ABAB      {2 2}   {A B}
        BAAB      {2 2}   {}
        ABBCAAB   {3 3 1} {}
        ABCBAAB   {3 3 1} {B C}
        ABBACAB   {3 3 1} {A C}
        {AB BA}   {2 2}   {}
        {AB AB}   {2 2}   {A B}
        {BA BA}   {2 2}   {A B}
        {AA BB}   {2 2}   {A B}
        {BB AA}   {2 2}   {A B}
    } {
        set off [krab::test::prims::off_centre $rows $counts]
        krab::test::check {$off eq $want} "rows $rows: off centre [list $off], expected [list $want]"
    }
}
krab::test::once pattern_off_centre_garbled_fails {
    krab::test::expect_error {krab::test::prims::off_centre {AB A} {2 1}} "*differ in length*"
    krab::test::expect_error {krab::test::prims::off_centre {ABC} {1 1}} "*letters of no branch*"
    krab::test::expect_error {krab::test::prims::off_centre {AAB} {1 2}} "*2 units of branch A, not 1*"
}

# Centroid rows without drawing
krab::test::once pattern_centroid_palindromes_kept {
    foreach {counts rows want} {
        {2 2}   1 {ABBA}
        {1 8}   1 {BBBBABBBB}
        {2 6}   1 {BABBBBAB}
        {4 2}   1 {ABAABA}
        {2 2}   2 {AB BA}
        {4 4}   2 {ABAB BABA}
        {2 2 6} 2 {CABCC CCBAC}
    } {
        set have [krab::pattern_rows centroid $counts $rows]
        krab::test::check {$have eq $want} "counts $counts in $rows rows give [list $have], not [list $want]"
    }
}
krab::test::once pattern_centroid_three_odd_drawn {
    foreach {counts want} {
        {3 3 1}   {ABBCAAB}
        {3 3 3}   {ABCCABBCA}
        {1 3 3 2} {DBCCABBCD}
    } {
        set have [krab::pattern_rows centroid $counts 1]
        krab::test::check {$have eq $want} "counts $counts give [list $have], not [list $want]"
        krab::test::check {[krab::test::prims::off_centre $have $counts] eq {}} "counts $counts: $have is off centre"
    }
}
krab::test::once pattern_centroid_two_odd_refused {
    krab::test::expect_error {krab::pattern_rows centroid {1 3} 1} \
        "option -pattern: a common-centroid row needs an odd number of branches of odd unit count, or none, as a branch of odd count is centred only in a row of odd length. No such row exists for unit counts 1, 3 (from -ratio and -units), where branches A and B are odd. Each of these gives a pattern: -units 2 (unit counts 2, 6); -pattern interdigitated (not common-centroid)."
    krab::test::expect_error {krab::pattern_rows centroid {3 2 5 3 3} 1} "*where branches A, C, D and E are odd. Each of these*"
}
krab::test::once pattern_centroid_two_single_refused {
    krab::test::expect_error {krab::pattern_rows centroid {1 3 1} 1} \
        "option -pattern: a common-centroid row allows at most one branch of a single unit, as that unit must sit on the centre. No such row exists for unit counts 1, 3, 1 (from -ratio and -units), where branches A and C have one unit. Each of these gives a pattern: -units 2 (unit counts 2, 6, 2); -pattern interdigitated (not common-centroid)."
}
krab::test::once pattern_centroid_rows2_odd_refused {
    krab::test::expect_error {krab::pattern_rows centroid {2 3} 2} \
        "option -pattern: a common-centroid pattern in two rows (-rows 2) needs an even unit count in every branch, as a branch is centred between the rows only with as many units in each. No such pattern exists for unit counts 2, 3 (from -ratio and -units), where branch B is odd. Each of these gives a pattern: -rows 1; -units 2 (unit counts 4, 6); -pattern interdigitated -rows 1 (not common-centroid)."
    krab::test::expect_error {krab::pattern_rows centroid {3 3 1} 2} "*where branches A, B and C are odd. Each of these*"
}

# Search bound
# Counts 3, 3, 1 take 32 steps, so 31 steps are one short.
krab::test::once pattern_centroid_search_bound {
    set have [krab::pattern_rows centroid {3 3 1} 1 1 32]
    krab::test::check {$have eq {ABBCAAB}} "counts 3, 3, 1 in 32 steps give [list $have]"
    krab::test::expect_error {krab::pattern_rows centroid {3 3 1} 1 1 31} \
        "option -pattern: no centred common-centroid row was found within the bound of 31 search steps for unit counts 3, 3, 1 (from -ratio and -units). Each of these gives a pattern: -units 2 (unit counts 6, 6, 2); -pattern interdigitated (not common-centroid)."
}

# Every list of 2 to 4 branches of 1 to 7 units
# A list the rules admit is drawn centred or refused as not found within the bound, which counts as
# a miss. A list they refuse fails with its rule.
proc krab::test::prims::count_lists {branches most} {
    if {$branches == 0} { return {{}} }
    set out {}
    foreach rest [count_lists [expr {$branches - 1}] $most] {
        for {set k 1} {$k <= $most} {incr k} { lappend out [concat $rest $k] }
    }
    return $out
}
krab::test::once pattern_centroid_sweep {
    set tally [dict create drawn 0 searched 0 rule 0 bound 0 remedies 0]
    set misses {}
    foreach branches {2 3 4} {
        foreach counts [krab::test::prims::count_lists $branches 7] {
            set odd 0; set single 0
            foreach count $counts { incr odd [expr {$count % 2}]; incr single [expr {$count == 1}] }
            foreach rows {1 2} {
                if {$rows == 2 && $odd} {
                    set rule "*in two rows (-rows 2) needs an even unit count*"
                } elseif {$rows == 1 && $odd % 2 == 0 && $odd} {
                    set rule "*needs an odd number of branches of odd unit count*"
                } elseif {$rows == 1 && $single > 1} {
                    set rule "*at most one branch of a single unit*"
                } else {
                    set rule ""
                }
                set failed [catch {krab::pattern_rows centroid $counts $rows} have]
                if {$rule ne ""} {
                    krab::test::check {$failed && [string match $rule $have]} \
                        "counts $counts in $rows rows: expected the refusal $rule, got [list $have]"
                    dict incr tally rule

                    # Check the remedies give a pattern
                    foreach options [krab::test::prims::remedies $have] {
                        set remedy_counts $counts
                        set remedy_rows $rows
                        set remedy_pattern centroid
                        foreach {option value} $options {
                            switch -- $option {
                                -units { set remedy_counts [lmap count $counts {expr {$count * $value}}] }
                                -rows { set remedy_rows $value }
                                -pattern { set remedy_pattern $value }
                                default { error "counts $counts in $rows rows: unknown remedy option $option" }
                            }
                        }
                        if {[catch {krab::pattern_rows $remedy_pattern $remedy_counts $remedy_rows} remedy_have]} {
                            error "counts $counts in $rows rows: the remedy '$options' gives no pattern: $remedy_have"
                        }
                        dict incr tally remedies
                    }
                } elseif {$failed} {
                    krab::test::check {[string match "*no centred common-centroid row was found within the bound*" $have]} \
                        "counts $counts in $rows rows: refused with [list $have]"
                    dict incr tally bound
                    lappend misses $counts
                } else {
                    krab::test::check {[llength $have] == $rows} "counts $counts: [llength $have] rows, not $rows"
                    set off [krab::test::prims::off_centre $have $counts]
                    krab::test::check {$off eq {}} "counts $counts in $rows rows: $have has branches $off off centre"
                    dict incr tally drawn
                    if {$odd > 1} { dict incr tally searched }
                }
            }
        }
    }
    puts "# centroid sweep: [dict get $tally drawn] drawn centred ([dict get $tally searched] of them searched rows), [dict get $tally rule] refused by a rule with [dict get $tally remedies] remedies that give a pattern, [dict get $tally bound] not found within the bound"
    krab::test::check {![llength $misses]} "not found within the bound: $misses"
}

# Short gates with several fingers
# The SKY130 kit draws their gate contacts above and below the stripes, which the array's wiring
# would short: each generator refuses them and writes nothing. At -l 0.26 the contacts are on top
# only. The SG13G2 kit draws them on top at its shortest -l, so there the same cells build.
krab::test::case_on sky130 prims_short_gate_fingers_refused {
    foreach {cell call} {
        bad_short_mirror {krab::mirror sky130 bad_short_mirror -device nmos -w 1 -l 0.15 -nf 2}
        bad_short_pmirror {krab::mirror sky130 bad_short_pmirror -device pmos -w 1 -l 0.25 -nf 2}
        bad_short_pair {krab::pair sky130 bad_short_pair -device nmos -w 1 -l 0.15 -nf 3}
    } {
        krab::test::prims::fails_clean $cell $call "option -l:*gate contacts below the source and drain stripes*"
    }
}
krab::test::case_on sky130 prims_short_gate_edge_builds {
    set r [krab::mirror sky130 short_gate_edge -device nmos -w 1 -l 0.26 -nf 2]
    krab::test::check {[dict keys [dict get $r ports]] eq {D0 D1 S B}} "short_gate_edge: ports [dict keys [dict get $r ports]]"
    krab::test::check {[file exists [krab::test::prims::magfile short_gate_edge]]} "short_gate_edge: no .mag"
}
krab::test::case_on sg13g2 prims_short_gate_fingers_build {
    foreach {cell call ports} {
        short_mirror  {krab::mirror sg13g2 short_mirror -device nmos -w 1 -l 0.13 -nf 2} {D0 D1 S B}
        short_pmirror {krab::mirror sg13g2 short_pmirror -device pmos -w 1 -l 0.13 -nf 2} {D0 D1 S B}
        short_pair    {krab::pair sg13g2 short_pair -device nmos -w 1 -l 0.13 -nf 3} {D1 D2 G1 G2 S B}
    } {
        set r [uplevel #0 $call]
        krab::test::check {[dict keys [dict get $r ports]] eq $ports} "$cell: ports [dict keys [dict get $r ports]]"
        krab::test::check {[file exists [krab::test::prims::magfile $cell]]} "$cell: no .mag"
    }
}

# .mag unit from its scale line
# Magic writes a .mag in lambda (0.01 um) when all its geometry is on that grid, and in half
# lambda with "magscale 1 2" otherwise. Both case files hold the same rectangles. The reader takes
# no kit from them, so these cases run once.
krab::test::once prims_mag_scale_both_units {
    set here $krab::test::prims::here
    set lambda [krab::mag_rects [file join $here cases unit_scale_lambda.mag] {nmos metal1}]
    set half [krab::mag_rects [file join $here cases unit_scale_half_lambda.mag] {nmos metal1}]
    foreach name {lambda half} {
        set rects [set $name]
        set gate [lmap v [lindex [dict get $rects nmos] 0] {krab::fmt $v}]
        set metal [lmap v [lindex [dict get $rects metal1] 0] {krab::fmt $v}]
        krab::test::check {$gate eq {-1.71 -0.49 1.71 0.18}} "$name: gate rectangle $gate, expected -1.71 -0.49 1.71 0.18"
        krab::test::check {$metal eq {0 0 1 0.5}} "$name: metal1 rectangle $metal, expected 0 0 1 0.5"
    }
}
krab::test::once prims_mag_scale_garbled_fails {
    krab::test::expect_error {
        krab::mag_rects [file join $krab::test::prims::here cases unit_scale_garbled.mag] metal1
    } "*unreadable scale line 'magscale 1 two'*"
    krab::test::expect_error {
        krab::test::mag_ports [file join $krab::test::prims::here cases unit_scale_garbled.mag]
    } "*unreadable scale line 'magscale 1 two'*"
}

# Units drawn as asked
# On each kit the first unit's .mag is in lambda and the others' in half lambda, and the gate of
# every finger must be w by l. On SKY130 the first was measured at half size before the scale line
# was read.
krab::test::case prims_unit_drawn_as_asked {
    set kit $krab::test::prims::kit
    set seen_lambda 0
    set seen_half 0
    foreach {role w l nf gate_layer} [dict get {
        sky130 {
            nmos     0.67 3.42  1 nmos
            pmos_hvt 0.45 7.53  7 pmoshvt
            nmos_lvt 0.44 14.87 1 nmoslvt
            nmos     2    1     2 nmos
        }
        sg13g2 {
            nmos     0.67 3.42  1 nmos
            pmos     0.45 7.53  7 pmos
            nmos     1.01 0.5   1 nmos
            nmos     0.15 0.13  1 nmos
            nmos     2    1     2 nmos
        }
    } $kit] {
        set unit [krab::measure_unit $kit $role $w $l $nf]
        set file [file join $krab::build $kit mag [dict get $unit cell].mag]
        if {![file exists $file]} { krab::mos_unit $role $w $l $nf [file join $krab::build $kit mag] }
        set text [krab::test::read_file $file]
        if {[string match "*\nmagscale 1 2\n*" $text]} { incr seen_half } else { incr seen_lambda }
        set gates [krab::pieces [dict get [krab::mag_rects $file $gate_layer] $gate_layer]]
        krab::test::check {[llength $gates] == $nf} "$role $w x $l: [llength $gates] gates, expected $nf"
        foreach g $gates {
            lassign $g x1 y1 x2 y2
            krab::test::check {abs(($x2 - $x1) - $l) < 1e-6 && abs(($y2 - $y1) - $w) < 1e-6} \
                "$role: a gate is [krab::fmt [expr {$y2 - $y1}]] x [krab::fmt [expr {$x2 - $x1}]] um, asked $w x $l"
        }
        set width [expr {[lindex [dict get $unit bbox] 2] - [lindex [dict get $unit bbox] 0]}]
        krab::test::check {$width > $nf * $l} "$role $w x $l: unit measured [krab::fmt $width] um wide, under its $nf gates of $l"
    }
    krab::test::check {$seen_lambda >= 1 && $seen_half >= 1} "units in lambda: $seen_lambda, in half lambda: $seen_half; both are needed"
}

# Random draw sets
# The random draw runs on SKY130 only, so its sets and their regression cases are SKY130's.

# Sizes off the device grid
# The kit's device generator draws w and l on 0.01 um and would draw 0.445 as 0.45, so the
# random draw's set is refused naming -w, and its neighbour naming -l.
krab::test::case_on sky130 draw_offgrid_size_refused {
    krab::test::prims::fails_clean draw_offgrid_w {krab::mirror sky130 draw_offgrid_w -device pmos_hvt -w 0.445 -l 7.525 -nf 7 -units 4 -ratio 1:5:6:6 -pattern centroid -rows 1 -dummies 0 -diode 0 -ring 3.465} \
        "option -w: 0.445 is not on the 0.01 um grid on which the kit's device generator draws w and l"
    krab::test::prims::fails_clean draw_offgrid_l {krab::mirror sky130 draw_offgrid_l -device pmos_hvt -w 0.45 -l 7.525 -nf 7 -units 1 -ratio 1:5 -dummies 0 -diode 0} \
        "option -l: 7.525 is not on the 0.01 um grid on which the kit's device generator draws w and l"
    krab::test::prims::fails_clean draw_offgrid_pair {krab::pair sky130 draw_offgrid_pair -w 2 -l 1.005} "option -l: 1.005 is not on the 0.01 um grid*"
    krab::test::prims::fails_clean draw_offgrid_ring {krab::guardring sky130 draw_offgrid_ring -device nmos -w 2.005} "option -w: 2.005 is not on the 0.01 um grid*"
}

# The narrow set of the random draw
# Its sizes are off the device grid, so it is refused; its drawn neighbour is a gallery cell.
krab::test::case_on sky130 draw_narrow_nfet_set_refused {
    krab::test::prims::fails_clean draw_narrow {krab::mirror sky130 draw_narrow -device nmos -w 0.665 -l 3.415 -nf 1 -units 12 -ratio 7:1:7 -pattern centroid -rows 2 -dummies 1 -diode 0 -ring 4.915} \
        "option -w: 0.665 is not on the 0.01 um grid*"
}

# The tall set of the random draw
# Its sizes are off the device grid, so it is refused; its drawn neighbour is a gallery cell.
krab::test::case_on sky130 draw_tall_pfet_set_refused {
    krab::test::prims::fails_clean draw_tall {krab::pair sky130 draw_tall -device pmos -w 16.745 -l 9.225 -nf 2 -units 2 -ratio 3 -pattern centroid -rows 2 -dummies 2 -share source -ring 1.4} \
        "option -w: 16.745 is not on the 0.01 um grid*"
}

# Row length
# A row of units and dummies longer than 1000 um is refused before anything is drawn. One nfet
# finger has a pitch of 20 um at -l 19.15 on SKY130 and 19.1 on SG13G2, and two pfet fingers at
# -l 9.43 and 9.36, so 50 units fill the bound, and one -l step of 0.01 um more passes it.
namespace eval krab::test::prims {
    variable row_length [dict get {
        sky130 {
            mirror      {krab::mirror sky130 row_length_mirror -device nmos -w 0.42 -l 19.15 -nf 1 -ratio 1:47 -units 1}
            mirror_past {krab::mirror sky130 row_length_mirror_past -device nmos -w 0.42 -l 19.16 -nf 1 -ratio 1:47 -units 1}
            pair        {krab::pair sky130 row_length_pair -device pmos -w 1 -l 9.43 -nf 2 -units 2 -ratio 23}
            pair_past   {krab::pair sky130 row_length_pair_past -device pmos -w 1 -l 9.44 -nf 2 -units 2 -ratio 23}
            pair_rows2  {krab::pair sky130 row_length_pair_rows2 -device pmos -w 1 -l 9.44 -nf 2 -units 2 -ratio 23 -rows 2}
        }
        sg13g2 {
            mirror      {krab::mirror sg13g2 row_length_mirror -device nmos -w 0.35 -l 19.1 -nf 1 -ratio 1:47 -units 1}
            mirror_past {krab::mirror sg13g2 row_length_mirror_past -device nmos -w 0.35 -l 19.11 -nf 1 -ratio 1:47 -units 1}
            pair        {krab::pair sg13g2 row_length_pair -device pmos -w 1 -l 9.36 -nf 2 -units 2 -ratio 23}
            pair_past   {krab::pair sg13g2 row_length_pair_past -device pmos -w 1 -l 9.37 -nf 2 -units 2 -ratio 23}
            pair_rows2  {krab::pair sg13g2 row_length_pair_rows2 -device pmos -w 1 -l 9.37 -nf 2 -units 2 -ratio 23 -rows 2}
        }
    } $kit]
}
krab::test::case prims_row_length_mirror_inside {
    set r [uplevel #0 [dict get $krab::test::prims::row_length mirror]]
    krab::test::check {[file exists [krab::test::prims::magfile row_length_mirror]]} "row_length_mirror: no .mag"
    puts "# row_length_mirror: 50 units of 20 um, bbox [dict get $r bbox]"
}
krab::test::case prims_row_length_mirror_past {
    krab::test::prims::fails_clean row_length_mirror_past [dict get $krab::test::prims::row_length mirror_past] \
        "row length: a row of 50 units with its dummies at a pitch of 20.01 um is 1000.5 um long, over the bound of 1000 um; give fewer -units, a smaller -ratio,*-nf*-pattern centroid -rows 2*"
}
krab::test::case prims_row_length_pair_inside {
    set r [uplevel #0 [dict get $krab::test::prims::row_length pair]]
    krab::test::check {[file exists [krab::test::prims::magfile row_length_pair]]} "row_length_pair: no .mag"
    puts "# row_length_pair: 50 units of 20 um, bbox [dict get $r bbox]"
}
krab::test::case prims_row_length_pair_past {
    krab::test::prims::fails_clean row_length_pair_past [dict get $krab::test::prims::row_length pair_past] \
        "row length: a row of 50 units with its dummies at a pitch of 20.02 um is 1001 um long, over the bound of 1000 um; give fewer -units, a smaller -ratio,*-nf*-pattern centroid -rows 2*"
}

# The same units in two rows, as the message offers
krab::test::case prims_row_length_pair_past_rows2_builds {
    set r [uplevel #0 [dict get $krab::test::prims::row_length pair_rows2]]
    krab::test::check {[file exists [krab::test::prims::magfile row_length_pair_rows2]]} "row_length_pair_rows2: no .mag"
}

# The random draw's pair of 37 units, 6.2 mm long, whose extraction crashed Magic
krab::test::case_on sky130 prims_row_length_draw_refused {
    krab::test::prims::fails_clean draw_pair_wide_row \
        {krab::pair sky130 draw_pair_wide_row -device nmos_lvt -w 0.44 -l 14.87 -nf 11 -units 1 -ratio 34 -pattern interdigitated -rows 1 -dummies 1 -share source -ring 2.49} \
        "row length: a row of 37 units with its dummies at a pitch of 167.32 um is 6190.84 um long, over the bound of 1000 um;*"
}

# The longest row of several, in both orders
# A unit 20 um wide less the kit's unit_space has a pitch of 20 um. A unit without a bbox fails.
krab::test::case prims_row_length_longest_row {
    krab::kit::use $krab::test::prims::kit
    set unit [list bbox [list 0 0 [krab::fmt [expr {20 - [krab::kit::rule unit_space]}]] 5]]
    set row50 [lrepeat 50 u]
    set row51 [lrepeat 51 u]
    krab::check_row_length $unit [list $row50 $row50]
    foreach rows [list [list $row50 $row51] [list $row51 $row50]] {
        set msg [krab::test::expect_error {krab::check_row_length $unit $rows} "row length: a row of 51 units*at a pitch of 20 um is 1020 um long*"]
        krab::test::check {![string match "*-rows 2*" $msg]} "two rows: the message offers -rows 2: $msg"
    }
    krab::test::expect_error {krab::check_row_length {cell u} [list $row50]} "*bbox*"
}

# A row with tap columns at their wider pitch
# The tall units need a tap column beside each. On SKY130, 178 units at 5.82 um are refused,
# which at the plain pitch of 5.14 um would be 915 um long. On SG13G2, 167 units at 6.02 um are
# refused, which at 5.28 um would be 882 um long.
krab::test::case prims_row_length_tap_columns {
    set kit $krab::test::prims::kit
    krab::kit::use $kit
    lassign [dict get {
        sky130 {{-2.435 -20.285 2.435 20.285} 178 5.82 1035.96
                {krab::mirror sky130 row_length_columns -device nmos -w 40 -l 2 -nf 2 -ratio 3:8 -units 16 -pattern interdigitated}}
        sg13g2 {{-2.53 -20.275 2.53 20.275} 167 6.02 1005.34
                {krab::mirror sg13g2 row_length_columns -device nmos -w 40 -l 2 -nf 2 -ratio 3:8 -units 15 -pattern interdigitated}}
    } $kit] bbox count pitch length call
    set unit [list bbox $bbox]
    set row [lrepeat $count u]
    krab::check_row_length $unit [list $row]
    krab::test::expect_error {krab::check_row_length $unit [list $row] $pitch} "row length: a row of $count units*$pitch um is $length um long*"
    krab::test::prims::fails_clean row_length_columns $call \
        "row length: a row of $count units with its dummies at a pitch of $pitch um is $length um long*"
}

# Tall fingers on wide units in one row
# The unit of set 8 of the draw of seed 20261226: fingers of 22.45 um on units 34.61 um wide, too
# wide for the tap columns, which the stripes beside the row reach. The set's own counts make a
# row of 457 units that the row bound refuses (next case), so the cell has counts that fit.
krab::test::case_on sky130 draw_latchup_row_stripes {
    set r [krab::pair sky130 draw_latchup_row_stripes -device nmos_lvt -w 22.45 -l 4 -nf 8 -units 2 -ratio 3 -pattern interdigitated -rows 1 -dummies 1 -share gate -ring 1.355]
    krab::test::check {[file exists [krab::test::prims::magfile draw_latchup_row_stripes]]} "draw_latchup_row_stripes: no .mag"
}

# Draw's sets past the columns' reach
# Sets 8 and 28 of the draw of seed 20261226 have units too wide for the tap columns and fingers
# that stripes beside the row reach. The generator plans the taps before it judges the row
# length, so each set is refused for its row length and no longer for the latch-up distance.
krab::test::case_on sky130 draw_latchup_sets_row_length {
    foreach {cell call pattern} {
        draw_latchup_set8  {krab::pair sky130 draw_latchup_set8 -device nmos_lvt -w 22.45 -l 4 -nf 8 -units 13 -ratio 34 -pattern interdigitated -rows 1 -dummies 1 -share gate -ring 1.355}
            "row length: a row of 457 units * is 15940.16 um long*"
        draw_latchup_set28 {krab::pair sky130 draw_latchup_set28 -device nmos_lvt -w 27.44 -l 17.94 -nf 2 -units 9 -ratio 9 -pattern interdigitated -rows 1 -dummies 0 -share gate -ring 3.87}
            "row length: a row of 90 units * is 3331.8 um long*"
    } {
        set msg [krab::test::prims::fails_clean $cell $call $pattern]
        puts "# $cell: $msg"
    }
}

# Same bytes from a second Magic process
krab::test::case prims_same_bytes_second_process {
    set cells {nfet_mirror_interdigitated nfet_pair_abba guard_ring}
    foreach cell $cells { krab::test::prims::need $cell }
    set magic [auto_execok magic]
    krab::test::check {$magic ne ""} "magic is not on PATH: the second run cannot be made"
    set rc [file join $::env(PDK_ROOT) [krab::test::prims::adapter pdk] libs.tech magic [krab::test::prims::adapter tech].magicrc]
    set b2 [file join $krab::test::prims::tmp build_second_process]
    file delete -force $b2
    set script [file join $krab::test::prims::tmp second_process.tcl]
    set f [open $script w]
    puts $f "foreach g {guardring mirror pair} { source [list [file join $krab::test::prims::root prims]]/\$g.tcl }"
    puts $f "set krab::build [list $b2]"
    puts $f "if {\[catch {"
    foreach cell $cells { puts $f "    [dict get $krab::test::prims::calls $cell]" }
    puts $f "} msg\]} { puts \"SECOND_RUN_ERROR \$msg\"; exit 1 }"
    puts $f "puts SECOND_RUN_DONE"
    puts $f "quit -noprompt"
    close $f
    set failed [catch {exec {*}$magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1} out]
    krab::test::check {!$failed && [string match *SECOND_RUN_DONE* $out]} \
        "the second Magic run failed: [string range $out end-600 end]"
    set compared {}
    foreach cell $cells {
        set files [list mag/$cell.mag xschem/$cell.sym xschem/$cell.sch]
        foreach u [krab::test::prims::mag_uses [krab::test::prims::magfile $cell]] {
            set dev mag/[lindex $u 1].mag
            if {$dev ni $files} { lappend files $dev }
        }
        foreach rel $files {
            if {$rel in $compared} continue
            set a [file join $krab::test::prims::build $krab::test::prims::kit $rel]
            set b [file join $b2 $krab::test::prims::kit $rel]
            krab::test::check {[file exists $b]} "the second run wrote no $rel"
            krab::test::check {[krab::test::read_file $a] eq [krab::test::read_file $b]} "$rel differs between the two runs"
            lappend compared $rel
        }
    }
    puts "# same bytes in two runs: [join $compared {, }]"
}

# Unit measurement in two runs at once
# Both runs measure the same units, new to their build folders, at the same time and with one
# TMPDIR. Each must measure every unit, and neither may leave a file in TMPDIR or its build.
krab::test::case prims_measure_unit_two_runs_at_once {
    set magic [auto_execok magic]
    krab::test::check {$magic ne ""} "magic is not on PATH: the two runs cannot be made"
    set rc [file join $::env(PDK_ROOT) [krab::test::prims::adapter pdk] libs.tech magic [krab::test::prims::adapter tech].magicrc]
    set base [file join $krab::test::prims::tmp two_runs]
    file delete -force $base
    set shared_tmp [file join $base tmp]
    file mkdir $shared_tmp
    set count 12

    # Write one script per run
    set pipes {}
    foreach run {1 2} {
        set build [file join $base build_$run]
        set script [file join $base run_$run.tcl]
        set f [open $script w]
        puts $f "foreach g {guardring mirror pair} { source [list [file join $krab::test::prims::root prims]]/\$g.tcl }"
        puts $f "set krab::build [list $build]"
        puts $f "krab::kit::use $krab::test::prims::kit"
        puts $f "if {\[catch {"
        puts $f "    for {set k 0} {\$k < $count} {incr k} {"
        puts $f "        set w \[krab::fmt \[expr {1 + 0.1 * \$k}\]\]"
        puts $f "        set u \[krab::measure_unit $krab::test::prims::kit nmos \$w 1 2\]"
        puts $f "        puts \"MEASURED \$w \[dict get \$u bbox\]\""
        puts $f "    }"
        puts $f "} msg\]} { puts \"RUN_ERROR \$msg\"; exit 1 }"
        puts $f "puts RUN_DONE"
        puts $f "quit -noprompt"
        close $f
        lappend pipes [open |[list env TMPDIR=$shared_tmp {*}$magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1] r]
    }

    # Read both runs
    set outputs {}
    foreach pipe $pipes {
        set out [read $pipe]
        if {[catch {close $pipe} msg]} { append out "\n(exit: $msg)" }
        lappend outputs $out
    }
    set run 0
    foreach out $outputs {
        incr run
        krab::test::check {[string match *RUN_DONE* $out]} "run $run did not finish: [string range $out end-600 end]"
        set measured [regexp -all -line {^MEASURED } $out]
        krab::test::check {$measured == $count} "run $run measured $measured units, not $count"
    }
    set lines [lmap out $outputs {join [regexp -all -inline -line {^MEASURED .*$} $out] \n}]
    krab::test::check {[lindex $lines 0] eq [lindex $lines 1]} "the two runs measured different units"

    # Check nothing is left
    set left [glob -nocomplain -directory $shared_tmp *]
    krab::test::check {![llength $left]} "TMPDIR holds after the runs: $left"
    foreach run {1 2} {
        set files [krab::test::listing [file join $base build_$run]]
        krab::test::check {![llength $files]} "run $run wrote into its build: $files"
    }
    puts "# two runs at once: $count units each, the same figures, nothing left in TMPDIR or either build"
}

# Same call twice in one session
# The second call rewrites guard_ring's files. It may fail, but never returns without its files.
krab::test::case prims_same_bytes_same_session {
    set cell guard_ring
    krab::test::prims::need $cell
    set first {}
    foreach f [list [krab::test::prims::magfile $cell] [krab::test::prims::symfile $cell] [krab::test::prims::schfile $cell]] {
        lappend first $f [krab::test::read_file $f]
    }
    if {![catch {uplevel #0 [dict get $krab::test::prims::calls $cell]} r]} {
        foreach {f data} $first {
            krab::test::check {[file exists $f]} "the second call returned a dict but [file tail $f] does not exist"
            krab::test::check {[krab::test::read_file $f] eq $data} "[file tail $f] differs from the first call's"
        }
    } else {
        puts "# the second call failed: $r"
    }
}

# Second build folder, same session
# The device cell drawn before must be written to the new folder too.
krab::test::case prims_second_build_folder {
    krab::test::prims::need nfet_mirror_interdigitated
    set b3 [file join $krab::test::prims::tmp build_second_folder]
    file delete -force $b3
    set krab::build $b3
    set failed [catch {krab::mirror $krab::test::prims::kit nfet_mirror_second_folder -device nmos -w 2 -l 1 -nf 2 -ratio 1:1 -units 2 -pattern interdigitated} r]
    set krab::build $krab::test::prims::build
    krab::test::check {!$failed} "the call in a second build folder failed: $r"
    set mag [file join $b3 $krab::test::prims::kit mag nfet_mirror_second_folder.mag]
    krab::test::check {[file exists $mag]} "no $mag"
    foreach u [krab::test::prims::mag_uses $mag] {
        set dev [file join $b3 $krab::test::prims::kit mag [lindex $u 1].mag]
        krab::test::check {[file exists $dev]} "the device cell [lindex $u 1] is not in the second build folder"
    }
}

# Guard rings
# The device and wiring inside the box are left out, and nothing may cross the box's edge.

# Length left uncovered
proc krab::test::prims::uncovered {ivs a b} {
    set at $a
    set gap 0.0
    foreach iv [lsort -real -index 0 $ivs] {
        lassign $iv lo hi
        if {$lo > $at + 1e-9} { set gap [expr {$gap + min($lo, $b) - $at}] }
        if {$hi > $at} { set at $hi }
        if {$at >= $b - 1e-9} break
    }
    if {$at < $b - 1e-9} { set gap [expr {$gap + $b - $at}] }
    return $gap
}

# Check one closed ring
# A .mag gives a contact area a type of its own, so a tap is its diffusion and contact together.
# With INNER, metal1 rectangles wholly inside it are the device's wiring and are left out. A
# rectangle of another layer wholly inside it, or one of any layer across its edge, is an error.
proc krab::test::prims::closed_ring {file layers box width {inner {}}} {
    if {![file readable $file]} { error "closed_ring: no file $file" }
    set rects {}
    set layer [join $layers +]
    dict for {l rs} [krab::mag_rects $file $layers] {
        foreach r $rs {
            if {[llength $inner] == 4} {
                lassign $inner ix1 iy1 ix2 iy2
                lassign $r rx1 ry1 rx2 ry2
                if {$rx1 >= $ix1 - 1e-9 && $ry1 >= $iy1 - 1e-9 && $rx2 <= $ix2 + 1e-9 && $ry2 <= $iy2 + 1e-9} {
                    if {$l eq "metal1"} continue
                    error "closed_ring: $l rectangle {$r} lies inside the box {$inner}, where only the device's metal1 wiring may be"
                }
                if {$rx1 < $ix2 - 1e-9 && $rx2 > $ix1 + 1e-9 && $ry1 < $iy2 - 1e-9 && $ry2 > $iy1 + 1e-9} {
                    error "closed_ring: $l rectangle {$r} crosses the edge of the box {$inner}"
                }
            }
            lappend rects $r
        }
    }
    if {![llength $rects]} { error "closed_ring: no $layer in [file tail $file]" }
    lassign $box x1 y1 x2 y2
    set h [expr {$width / 2.0}]
    # Cover each side's centre line
    foreach {side axis c a b} [list bottom x [expr {$y1 + $h}] $x1 $x2  top x [expr {$y2 - $h}] $x1 $x2 \
                                     left y [expr {$x1 + $h}] $y1 $y2   right y [expr {$x2 - $h}] $y1 $y2] {
        set ivs {}
        foreach r $rects {
            lassign $r rx1 ry1 rx2 ry2
            if {$axis eq "x" && $ry1 <= $c && $c <= $ry2} { lappend ivs [list $rx1 $rx2] }
            if {$axis eq "y" && $rx1 <= $c && $c <= $rx2} { lappend ivs [list $ry1 $ry2] }
        }
        set cut [krab::test::prims::uncovered $ivs [expr {$a + $h}] [expr {$b - $h}]]
        if {$cut > 1e-9} { error "closed_ring: $layer is broken on the $side side ([format %.3f $cut] um uncovered)" }
    }
    set n [llength [krab::pieces $rects]]
    if {$n != 1} { error "closed_ring: $layer is in $n pieces" }
}

# Layers of a ring, from the tap up to metal1
# Each layer counts the contacts stored on it. SKY130's taps reach metal1 through li, SG13G2's
# directly.
proc krab::test::prims::ring_layers {tap} {
    variable kit
    return [dict get [list \
        sky130 [list [list $tap ${tap}cont] ${tap}cont [list locali ${tap}cont viali] viali {metal1 viali}] \
        sg13g2 [list [list $tap ${tap}cont] ${tap}cont [list metal1 ${tap}cont]]] $kit]
}

# Box and width of a shared ring cell, from its call
proc krab::test::prims::ring_box {cell} {
    variable calls
    set options [lrange [dict get $calls $cell] 3 end]
    if {[dict exists $options -width]} {
        set width [dict get $options -width]
    } else {
        set width [dict get [adapter rules] ring_width]
    }
    return [list [dict get $options -box] $width]
}

# Check a ring cell, its net last in PORTS
proc krab::test::prims::ring_holds {cell r box w tap ports} {
    set mag [krab::test::prims::magfile $cell]
    set net [lindex $ports end]
    lassign $box x1 y1 x2 y2
    set outer [list [expr {$x1 - $w}] [expr {$y1 - $w}] [expr {$x2 + $w}] [expr {$y2 + $w}]]
    foreach layers [ring_layers $tap] {
        krab::test::prims::closed_ring $mag $layers $outer $w $box
    }
    krab::test::check {[dict keys [dict get $r ports]] eq $ports} "$cell: ports [dict keys [dict get $r ports]], not $ports"
    foreach p $ports {
        krab::test::check {[dict get $r ports $p layer] eq "metal1"} "$cell: port $p is not on metal1"
    }
    if {$tap eq "nsubdiff"} {
        set wells [krab::pieces [dict get [krab::mag_rects $mag nwell] nwell]]
        krab::test::check {[llength $wells] == 1} "$cell: the n-well is in [llength $wells] pieces"
        lassign [lindex $wells 0] a b c d
        lassign $outer p q u v
        krab::test::check {$a <= $p && $b <= $q && $c >= $u && $d >= $v} "$cell: the n-well $a $b $c $d does not cover the ring $outer"
    }
}

# Gallery ring, with and without a device
krab::test::case prims_guardring_closed_one_net {
    set r [krab::test::prims::need guard_ring]
    krab::test::prims::ring_holds guard_ring $r {0 0 10 6} [krab::kit::rule ring_width] psubdiff {D G S VSS}
    set r [krab::test::prims::need guard_ring_alone]
    krab::test::prims::ring_holds guard_ring_alone $r {0 0 10 6} [krab::kit::rule ring_width] psubdiff B
}

# N-tap ring and minimum ring
krab::test::case prims_guardring_n_and_min_closed {
    foreach {cell tap ports} {
        guard_ring_n_vdd nsubdiff {D G S VDD}
        guard_ring_min   psubdiff {D G S B}
    } {
        lassign [krab::test::prims::ring_box $cell] box w
        krab::test::prims::ring_holds $cell [krab::test::prims::need $cell] $box $w $tap $ports
    }
}

# Schematic of a ring cell
# Its one device is the kit's symbol of the role.
krab::test::case guardring_schematic_one_device {
    foreach {cell role net} {
        guard_ring       nmos VSS
        guard_ring_n_vdd pmos VDD
        guard_ring_min   nmos B
    } {
        krab::test::prims::need $cell
        set symbol [dict get [krab::kit::mos $role] symbol]
        set devs [krab::test::prims::sch_devices [krab::test::prims::schfile $cell]]
        krab::test::check {[llength $devs] == 1} "$cell: [llength $devs] devices in the schematic, not 1"
        lassign [lindex $devs 0] name sym nets
        krab::test::check {$sym eq $symbol} "$cell: device $name is a $sym, not a $symbol"
        set want [dict create D D G G S S B $net]
        foreach pin {D G S B} {
            krab::test::check {[dict get $nets $pin] eq [dict get $want $pin]} \
                "$cell: device $name pin $pin is on [dict get $nets $pin], not [dict get $want $pin]"
        }
    }
    krab::test::prims::need guard_ring_alone
    set devs [krab::test::prims::sch_devices [krab::test::prims::schfile guard_ring_alone]]
    krab::test::check {[llength $devs] == 0} "guard_ring_alone: [llength $devs] devices in the schematic, not 0"
}

# Schematic reader cases
# The reader takes no kit from its fixed SKY130 files, so these cases run once.
krab::test::once guardring_sch_devices_cases {
    set d [file join $krab::test::prims::here cases]
    set devs [krab::test::prims::sch_devices [file join $d ring_sch_one_device.sch]]
    krab::test::check {[llength $devs] == 1 && [dict get [lindex $devs 0 2] B] eq "VSS"} "ring_sch_one_device.sch: read as {$devs}"
    krab::test::expect_error {krab::test::prims::sch_devices [file join $d ring_sch_unlabelled.sch]} "*pin B has no label*"
    krab::test::expect_error {krab::test::prims::sch_devices [file join $d ring_sch_garbled.sch]} "*unparsed instance line*"
    krab::test::expect_error {krab::test::prims::sch_devices [file join $d no_such_ring.sch]} "*no file*"
}

# Ring check on fixed rings, once
krab::test::once prims_closed_ring_check_cases {
    set d [file join $krab::test::prims::here cases]
    set box {0 0 10 6}
    krab::test::prims::closed_ring [file join $d ring_closed.mag] metal1 $box 0.5
    krab::test::expect_error {krab::test::prims::closed_ring [file join $d ring_gap.mag] metal1 $box 0.5} \
        "*broken on the top side (0.005 um*"
    krab::test::expect_error {krab::test::prims::closed_ring [file join $d ring_open_side.mag] metal1 $box 0.5} \
        "*broken on the left side*"
    krab::test::expect_error {krab::test::prims::closed_ring [file join $d no_such_ring.mag] metal1 $box 0.5} \
        "*no file*"
    krab::test::expect_error {krab::test::prims::closed_ring [file join $d ring_closed.mag] psubdiff $box 0.5} \
        "*no psubdiff*"
    # a piece inside the box is left out only when the box is given; one across its edge fails
    set inner {0.5 0.5 9.5 5.5}
    krab::test::prims::closed_ring [file join $d ring_with_device.mag] metal1 $box 0.5 $inner
    krab::test::expect_error {krab::test::prims::closed_ring [file join $d ring_with_device.mag] metal1 $box 0.5} \
        "*metal1 is in 2 pieces*"
    krab::test::expect_error {krab::test::prims::closed_ring [file join $d ring_device_across.mag] metal1 $box 0.5 $inner} \
        "*crosses the edge of the box*"
    # a tap piece inside the box is no wiring of the device, and fails
    krab::test::expect_error {krab::test::prims::closed_ring [file join $d ring_inner_tap.mag] psubdiff $box 0.5} \
        "*psubdiff is in 2 pieces*"
    krab::test::expect_error {krab::test::prims::closed_ring [file join $d ring_inner_tap.mag] psubdiff $box 0.5 $inner} \
        "*psubdiff rectangle * lies inside the box*"
}

# Route grid

# Whole pitches within 1e-6
proc krab::test::prims::on_pitch {v p} {
    return [expr {abs($v / $p - round($v / $p)) < 1e-6}]
}

# Size and metal3 ports on the grid
krab::test::case prims_ports_on_route_grid {
    set rp [krab::kit::rule route_pitch]
    foreach cell [list nfet_mirror_interdigitated $krab::test::prims::mirror_1_1_3 nfet_pair_abba nfet_pair_1_8] {
        set r [krab::test::prims::need $cell]
        lassign [dict get $r bbox] x1 y1 x2 y2
        krab::test::check {$x1 == 0 && $y1 == 0} "$cell: bbox starts at $x1 $y1, not 0 0"
        krab::test::check {[krab::test::prims::on_pitch $x2 $rp] && [krab::test::prims::on_pitch $y2 $rp]} \
            "$cell: size $x2 x $y2 um is not whole $rp um pitches"
        dict for {net p} [dict get $r ports] {
            if {[dict get $p layer] ne "metal3"} continue
            lassign [dict get $p rect] a b c d
            set xc [expr {($a + $c) / 2.0}]
            krab::test::check {[krab::test::prims::on_pitch $xc $rp]} "$cell: port $net centred at x $xc, off the $rp um grid"
            krab::test::check {abs($d - $y2) < 1e-9} "$cell: port $net stub ends at y $d, not the top edge $y2"
        }
    }
}

# Pitch check cases, once
krab::test::once prims_on_pitch_cases {
    krab::test::check {[krab::test::prims::on_pitch 24.64 0.56]} "24.64 is 44 pitches of 0.56"
    krab::test::check {![krab::test::prims::on_pitch 24.645 0.56]} "24.645 is one grid step off the pitch"
    krab::test::check {![krab::test::prims::on_pitch 24.635 0.56]} "24.635 is one grid step off the pitch"
}

# Latch-up reach
# Magic checks the latch-up rules (LU.2 and LU.3 on SKY130, LU.a and LU.b on SG13G2) by growing
# the taps in squares and flagging any diffusion left outside. The sky130A tech grows the tap
# contacts, the ihp-sg13g2 tech the tap diffusion with its contacts. These cases read the drawn
# cells and Magic's tech file the same way.

# What Magic grows on each kit
# The .mag layers that the reach layers ntap_reach and ptap_reach grow, and a pattern of the
# layers their templayer starts from.
namespace eval krab::test::prims {
    variable reach_grown [dict get {
        sky130 {
            ntap_reach {layers nsubdiffcont first nsc,*}
            ptap_reach {layers psubdiffcont first psc,*}
        }
        sg13g2 {
            ntap_reach {layers {nsubdiff nsubdiffcont} first (*nsd,*}
            ptap_reach {layers {psubdiff psubdiffcont} first (*psd,*}
        }
    } $kit]
}

# Distance from a tap's centre line to the edge of what Magic grows, in um
# It is half the 0.17 um contact on SKY130 (licon.1) and half a ring_min tap on SG13G2.
proc krab::test::prims::grown_edge {} {
    variable kit
    if {$kit eq "sky130"} { return 0.085 }
    return [expr {[dict get [adapter rules] ring_min] / 2.0}]
}

# Lines of the kit's Magic tech
# A line "include NAME" stands for the lines of NAME.tech in the same folder.
proc krab::test::prims::tech_lines {{file ""}} {
    if {$file eq ""} {
        set file [file join $::env(PDK_ROOT) [adapter pdk] libs.tech magic [adapter tech].tech]
    }
    set out {}
    foreach line [krab::test::lines $file] {
        if {[regexp {^\s*include\s+(\S+)\s*$} $line -> name]} {
            lappend out {*}[tech_lines [file join [file dirname $file] $name.tech]]
        } else {
            lappend out $line
        }
    }
    return $out
}

# Grow of a reach layer of Magic's tech
# It returns the total grow in um and the layers the templayer starts from. The techs grow in
# steps given in nm, so that no step crosses a well edge, and ihp-sg13g2 repeats a step in a
# repeat block. A step other than these fails, as the total would not be Magic's.
proc krab::test::prims::magic_grow {templayer {lines ""}} {
    variable grow_cache
    if {$lines eq ""} {
        if {[info exists grow_cache($templayer)]} { return $grow_cache($templayer) }
        set grow_cache($templayer) [magic_grow $templayer [tech_lines]]
        return $grow_cache($templayer)
    }
    set start [lsearch -regexp $lines "^\\s*templayer ${templayer}(\\s|\$)"]
    if {$start < 0} { error "Magic's tech has no templayer $templayer" }
    regexp "^\\s*templayer $templayer\\s*(\\S*)" [lindex $lines $start] -> first
    set total 0
    set times 1
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {[regexp {^\s*(templayer|layer|style|end)(\s|$)} $line]} break
        if {[regexp {^\s*repeat\s+(\d+)\s*$} $line -> times]} continue
        if {[regexp {^\s*endrepeat\s*$} $line]} { set times 1; continue }
        if {[regexp {^\s*grow\s+(\d+)\s*$} $line -> nm]} { incr total [expr {$nm * $times}]; continue }
        if {[regexp {^\s*or\s+(\S+)\s*$} $line -> layers] && $first eq ""} { set first $layers; continue }
        if {[regexp {^\s*(and|and-not)\s+\S+\s*$} $line]} continue
        error "templayer $templayer: unread step '[string trim $line]'"
    }
    if {$total == 0} { error "templayer $templayer has no grow step" }
    return [list [expr {$total / 1000.0}] $first]
}
# Rectangles of a cell and of its instances, in um
# Each instance's rectangles are moved by its transform. Instances one level down only, so a
# child with instances of its own fails.
proc krab::test::prims::flat_rects {file layers} {
    if {![file readable $file]} { error "flat_rects: no file $file" }
    set out [krab::mag_rects $file $layers]
    set unit [krab::lambda_um]
    set uses {}
    foreach line [krab::test::lines $file] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set unit [expr {[krab::lambda_um] * $numerator / double($denominator)}]
        } elseif {[regexp {^use (\S+)} $line -> cell]} {
            lappend uses [list $cell ""]
        } elseif {[string match "transform*" $line]} {
            if {![regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d e f]} {
                error "$file: unparsed transform line: $line"
            }
            if {![llength $uses]} { error "$file: a transform line before any use line" }
            lset uses end 1 [list $a $b $c $d $e $f]
        }
    }
    foreach use $uses {
        lassign $use cell transform
        if {$transform eq ""} { error "$file: the instance of $cell has no transform line" }
        lassign $transform a b c d e f
        set child [file join [file dirname $file] $cell.mag]
        if {![file readable $child]} { error "flat_rects: no file $child" }
        if {[lsearch -glob [krab::test::lines $child] "use *"] >= 0} { error "$child: instances of its own are not read" }
        dict for {layer rects} [krab::mag_rects $child $layers] {
            foreach r $rects {
                lassign $r x1 y1 x2 y2
                set u1 [expr {$a * $x1 + $b * $y1 + $c * $unit}]
                set v1 [expr {$d * $x1 + $e * $y1 + $f * $unit}]
                set u2 [expr {$a * $x2 + $b * $y2 + $c * $unit}]
                set v2 [expr {$d * $x2 + $e * $y2 + $f * $unit}]
                dict lappend out $layer [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
            }
        }
    }
    return $out
}

# Diffusion rectangles beyond the reach of every contact
# Each contact grown by GROW covers a rectangle. A diffusion rectangle is cut at the edges of the
# covers across it, and each piece thicker than 1e-6 um must have its centre in a cover.
proc krab::test::prims::out_of_reach {diffusion contacts grow} {
    set covers [lmap c $contacts {krab::grow $c $grow}]
    set out {}
    foreach r $diffusion {
        lassign $r x1 y1 x2 y2
        set xs [list $x1 $x2]; set ys [list $y1 $y2]
        set near {}
        set inside 0
        foreach c $covers {
            lassign $c cx1 cy1 cx2 cy2
            if {$cx1 >= $x2 || $cx2 <= $x1 || $cy1 >= $y2 || $cy2 <= $y1} continue
            if {$cx1 <= $x1 + 1e-6 && $cy1 <= $y1 + 1e-6 && $cx2 >= $x2 - 1e-6 && $cy2 >= $y2 - 1e-6} { set inside 1; break }
            lappend near $c
            foreach v [list $cx1 $cx2] { if {$v > $x1 + 1e-6 && $v < $x2 - 1e-6} { lappend xs $v } }
            foreach v [list $cy1 $cy2] { if {$v > $y1 + 1e-6 && $v < $y2 - 1e-6} { lappend ys $v } }
        }
        if {$inside} continue

        # Test the centre of each piece
        set xs [lsort -real -unique $xs]; set ys [lsort -real -unique $ys]
        set missed 0
        foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
            foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
                set mx [expr {($xa + $xb) / 2.0}]; set my [expr {($ya + $yb) / 2.0}]
                set hit 0
                foreach c $near {
                    lassign $c cx1 cy1 cx2 cy2
                    if {$cx1 <= $mx && $mx <= $cx2 && $cy1 <= $my && $my <= $cy2} { set hit 1; break }
                }
                if {!$hit} { set missed 1; break }
            }
            if {$missed} break
        }
        if {$missed} { lappend out $r }
    }
    return $out
}

# Check that a cell keeps the latch-up rules
# p diffusion needs an n tap in reach, n diffusion a p tap.
proc krab::test::prims::reach_holds {cell} {
    variable reach_grown
    set taps [concat [dict get $reach_grown ntap_reach layers] [dict get $reach_grown ptap_reach layers]]
    set rects [flat_rects [magfile $cell] [concat {pdiff pdiffc ndiff ndiffc} $taps]]
    set checked 0
    foreach {diffusion templayer} {{pdiff pdiffc} ntap_reach {ndiff ndiffc} ptap_reach} {
        set diff_rects {}
        foreach layer $diffusion { lappend diff_rects {*}[dict get $rects $layer] }
        if {![llength $diff_rects]} continue
        set tap_layers [dict get $reach_grown $templayer layers]
        set tap_rects {}
        foreach layer $tap_layers { lappend tap_rects {*}[dict get $rects $layer] }
        set out [out_of_reach $diff_rects $tap_rects [lindex [magic_grow $templayer] 0]]
        if {[llength $out]} {
            set first [lmap v [lindex $out 0] {format %.3f $v}]
            error "$cell: [llength $out] of [llength $diff_rects] [join $diffusion /] rectangles out of reach of [join $tap_layers /], first {$first}"
        }
        incr checked [llength $diff_rects]
    }
    if {!$checked} { error "$cell: no diffusion in [magfile $cell] or its instances" }
    return $checked
}

# Tap stripes and columns inside the ring
# A .mag splits a contact into pieces where others cross it, so pieces are counted by their
# centre line, stripes by y and columns by x.
proc krab::test::prims::inner_taps {cell result ring} {
    lassign [dict get $result bbox] x1 y1 width top
    set height [expr {$top - [krab::kit::rule route_pitch]}]
    set rects [krab::mag_rects [magfile $cell] {nsubdiffcont psubdiffcont}]
    set stripes {}; set columns {}
    foreach r [concat [dict get $rects nsubdiffcont] [dict get $rects psubdiffcont]] {
        lassign $r a b c d
        set cx [expr {($a + $c) / 2.0}]; set cy [expr {($b + $d) / 2.0}]
        if {$cx <= $ring || $cx >= $width - $ring || $cy <= $ring || $cy >= $height - $ring} continue
        if {$c - $a > $d - $b} { lappend stripes [format %.3f $cy] } else { lappend columns [format %.3f $cx] }
    }
    return [list [llength [lsort -unique $stripes]] [llength [lsort -unique $columns]]]
}

# Kit's reach is Magic's
# The kit's latchup_reach, from a tap's centre line, is Magic's grow plus the distance from that
# line to the edge of what Magic grows, and Magic's templayer starts from the kit's tap layers.
krab::test::case prims_latchup_rule_is_magics {
    set reach [dict get [krab::test::prims::adapter rules] latchup_reach]
    set edge [krab::test::prims::grown_edge]
    foreach templayer {ntap_reach ptap_reach} {
        lassign [krab::test::prims::magic_grow $templayer] grow first
        set pattern [dict get $krab::test::prims::reach_grown $templayer first]
        puts "# Magic's $templayer grows $first by [format %.3f $grow] um, the kit's latchup_reach is $reach um from the tap's centre line, [krab::fmt $edge] um inside"
        krab::test::check {[string match $pattern $first]} "$templayer starts from $first, not from layers $pattern"
        krab::test::check {abs($reach - $edge - $grow) < 1e-9} "$templayer grows $grow um, not latchup_reach $reach less [krab::fmt $edge] um"
    }
    krab::test::expect_error {krab::test::prims::magic_grow no_such_reach} "*no templayer no_such_reach*"
}

# Tech reader on fixed lines, once
# Steps in a repeat block count as many times, and a step the reader does not know fails.
krab::test::once prims_magic_grow_cases {
    foreach {lines want} {
        {{ templayer a nsc,mvnsc} { # a comment} { grow 100} { and nwell,pnp} { grow 45} { templayer b nsc} { grow 7}}
            {0.145 nsc,mvnsc}
        {{ templayer a} { or (*psd,*ptap)/a} { repeat 3} { grow 620} { and-not nwell} { endrepeat} { grow 160}}
            {2.02 (*psd,*ptap)/a}
        {{ templayer b x} { grow 1} { templayer a psc} { grow 300} {} { layer out a}}
            {0.3 psc}
    } {
        set have [krab::test::prims::magic_grow a $lines]
        krab::test::check {abs([lindex $have 0] - [lindex $want 0]) < 1e-9 && [lindex $have 1] eq [lindex $want 1]} \
            "lines {$lines}: read as {$have}, expected {$want}"
    }
    krab::test::expect_error {krab::test::prims::magic_grow a {{ templayer a psc} { shrink 10} { grow 100}}} "*unread step 'shrink 10'*"
    krab::test::expect_error {krab::test::prims::magic_grow a {{ templayer a psc} { and nwell}}} "*has no grow step*"
    krab::test::expect_error {krab::test::prims::magic_grow a {{ templayer ab psc} { grow 100}}} "*no templayer a*"
}

# Reach check on fixed rectangles, once
# Contacts A and B, 0.17 um square, 30 um apart, reach 14.915 um from their edges.
krab::test::once prims_latchup_reach_check_cases {
    set grow 14.915
    set a {0 0 0.17 0.17}
    set b {30 0 30.17 0.17}
    foreach {diffusion contacts misses why} [list \
        {14 0 15.085 1}      [list $a]    0 "just inside along x" \
        {14 0 15.09 1}       [list $a]    1 "one grid step past along x" \
        {15 15 15.085 15.085} [list $a]   0 "in the corner of the square" \
        {15 15 15.09 15.085} [list $a]    1 "one grid step past the corner" \
        {14 0 16 1}          [list $a $b] 0 "half from A, half from B" \
        {14 0 16 1}          [list $b $a] 0 "half from B, half from A" \
        {14 0 16 1}          [list $a]    1 "half from A alone" \
        {14 0 16 1}          [list $b]    1 "half from B alone" \
        {14 0 15.09 1}       [list $b $a] 0 "past A but in reach of B" \
        {14 0 15.09 1}       {}           1 "no contact" \
    ] {
        set out [krab::test::prims::out_of_reach [list $diffusion] $contacts $grow]
        krab::test::check {[llength $out] == $misses} "$why: {$diffusion} gives [llength $out] misses, expected $misses"
    }
}

# Instance reader, once
# A child in lambda placed by a parent in half lambda, moved and mirrored.
krab::test::once prims_latchup_flat_rects_cases {
    set dir [file join $krab::test::prims::tmp flat_cases]
    file mkdir $dir
    set lambda [krab::lambda_um]
    foreach {name text} {
        child.mag "magic\ntech sky130A\ntimestamp 1\n<< pdiff >>\nrect 0 0 10 20\n<< end >>\n"
        moved.mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\nuse child c1\ntransform 1 0 200 0 1 100\nbox 0 0 20 40\n<< end >>\n"
        mirrored.mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\nuse child c1\ntransform -1 0 200 0 1 100\nbox 0 0 20 40\n<< end >>\n"
        garbled.mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\nuse child c1\ntransform 1 0 x 0 1 100\nbox 0 0 20 40\n<< end >>\n"
        untransformed.mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\nuse child c1\nbox 0 0 20 40\n<< end >>\n"
        orphan.mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\nuse no_such_child c1\ntransform 1 0 0 0 1 0\n<< end >>\n"
    } {
        set f [open [file join $dir $name] w]; puts -nonewline $f [subst -nocommands -novariables $text]; close $f
    }
    set half [expr {$lambda / 2.0}]
    foreach {name want} [list moved.mag [list [expr {200 * $half}] [expr {100 * $half}] [expr {200 * $half + 10 * $lambda}] [expr {100 * $half + 20 * $lambda}]] \
                              mirrored.mag [list [expr {200 * $half - 10 * $lambda}] [expr {100 * $half}] [expr {200 * $half}] [expr {100 * $half + 20 * $lambda}]]] {
        set have [lindex [dict get [krab::test::prims::flat_rects [file join $dir $name] pdiff] pdiff] 0]
        foreach h $have w $want {
            krab::test::check {abs($h - $w) < 1e-9} "$name: pdiff at {$have}, expected {$want}"
        }
    }
    krab::test::expect_error {krab::test::prims::flat_rects [file join $dir garbled.mag] pdiff} "*unparsed transform line*"
    krab::test::expect_error {krab::test::prims::flat_rects [file join $dir untransformed.mag] pdiff} "*has no transform line*"
    krab::test::expect_error {krab::test::prims::flat_rects [file join $dir orphan.mag] pdiff} "*no file*no_such_child.mag*"
    krab::test::expect_error {krab::test::prims::flat_rects [file join $dir no_such.mag] pdiff} "*no file*"
}

# Planner's cover test, once
krab::test::once prims_latchup_covered_cases {
    foreach {rect covers want why} {
        {0 0 2 1} {{0 0 2 1}}                 1 "one cover, same size"
        {0 0 2 1} {{-1 -1 1.005 2} {1 -1 3 2}} 1 "two covers overlapping"
        {0 0 2 1} {{1 -1 3 2} {-1 -1 1.005 2}} 1 "the same two in the other order"
        {0 0 2 1} {{-1 -1 0.995 2} {1 -1 3 2}} 0 "a gap of 0.005 between two covers"
        {0 0 2 1} {{1 -1 3 2} {-1 -1 0.995 2}} 0 "the same gap, covers in the other order"
        {0 0 2 1} {{-1 -1 3 0.995}}            0 "0.005 short at the top"
        {0 0 2 1} {}                           0 "no cover"
    } {
        krab::test::check {[krab::covered $rect $covers] == $want} "$why: krab::covered gives [krab::covered $rect $covers], expected $want"
    }
}

# Tall cells in reach
# Tall cells get stripes, columns or both, and keep the reach. On SKY130 they are the random
# draw's pfet pair and the cells near it, and two cells with stripes beside a row.
krab::test::case prims_latchup_tall_cells_in_reach {
    foreach {cell ring want} [dict get {
        sky130 {
            draw_pfet_pair_tall_rows2          1.4 {1 0}
            nfet_lvt_mirror_tall_rows2         0.5 {1 0}
            nfet_pair_tall_tap_columns         0.5 {0 11}
            pfet_mirror_tall_tap_columns_rows2 0.5 {1 7}
            nfet_pair_abba                     0.5 {0 0}
            draw_nfet_lvt_pair_row_stripes     1.355 {2 0}
            pfet_mirror_row_stripes_rows2      0.5 {4 0}
        }
        sg13g2 {
            pfet_pair_tall_rows2               1.4 {1 0}
            nfet_pair_tall_tap_columns         0.5 {0 11}
            pfet_mirror_tall_tap_columns_rows2 0.5 {1 11}
            nfet_pair_abba                     0.5 {0 0}
        }
    } $krab::test::prims::kit] {
        set r [krab::test::prims::need $cell]
        set n [krab::test::prims::reach_holds $cell]
        set taps [krab::test::prims::inner_taps $cell $r $ring]
        puts "# $cell: $n diffusion rectangles in reach; inside the ring, stripes [lindex $taps 0], columns [lindex $taps 1]"
        krab::test::check {$taps eq $want} "$cell: stripes [lindex $taps 0] and columns [lindex $taps 1], expected [lindex $want 0] and [lindex $want 1]"
    }
}

# Taps at the edge of need
# One 0.01 um step of -w adds the stripe or the columns. On SKY130 one step of -l, which widens
# the unit past the columns' reach, swaps the columns for stripes beside the row. Both sides keep
# the reach.
krab::test::case prims_latchup_edge_of_need {
    foreach {cell call ring want} [dict get {
        sky130 {
            stripe_edge_in   {krab::pair sky130 stripe_edge_in -device pmos -w 10.68 -l 9.23 -nf 2 -units 2 -ratio 3 -pattern centroid -rows 2 -dummies 2 -ring 1.4} 1.4 {0 0}
            stripe_edge_past {krab::pair sky130 stripe_edge_past -device pmos -w 10.69 -l 9.23 -nf 2 -units 2 -ratio 3 -pattern centroid -rows 2 -dummies 2 -ring 1.4} 1.4 {1 0}
            column_edge_in   {krab::pair sky130 column_edge_in -device nmos -w 23.05 -l 2 -nf 2 -units 4 -pattern centroid} 0.5 {0 0}
            column_edge_past {krab::pair sky130 column_edge_past -device nmos -w 23.06 -l 2 -nf 2 -units 4 -pattern centroid} 0.5 {0 11}
            beside_edge_in   {krab::pair sky130 beside_edge_in -device nmos -w 28 -l 14.09 -nf 2 -units 1 -pattern AB -dummies 0} 0.5 {0 3}
            beside_edge_past {krab::pair sky130 beside_edge_past -device nmos -w 28 -l 14.1 -nf 2 -units 1 -pattern AB -dummies 0} 0.5 {2 0}
        }
        sg13g2 {
            stripe_edge_in   {krab::pair sg13g2 stripe_edge_in -device pmos -w 15.87 -l 9.23 -nf 2 -units 2 -ratio 3 -pattern centroid -rows 2 -dummies 2 -ring 1.4} 1.4 {0 0}
            stripe_edge_past {krab::pair sg13g2 stripe_edge_past -device pmos -w 15.88 -l 9.23 -nf 2 -units 2 -ratio 3 -pattern centroid -rows 2 -dummies 2 -ring 1.4} 1.4 {1 0}
            column_edge_in   {krab::pair sg13g2 column_edge_in -device nmos -w 33.23 -l 2 -nf 2 -units 4 -pattern centroid} 0.5 {0 0}
            column_edge_past {krab::pair sg13g2 column_edge_past -device nmos -w 33.24 -l 2 -nf 2 -units 4 -pattern centroid} 0.5 {0 11}
        }
    } $krab::test::prims::kit] {
        set r [uplevel #0 $call]
        krab::test::prims::reach_holds $cell
        set taps [krab::test::prims::inner_taps $cell $r $ring]
        krab::test::check {$taps eq $want} "$cell: stripes [lindex $taps 0] and columns [lindex $taps 1], expected [lindex $want 0] and [lindex $want 1]"
    }
}

# Units no tap can reach
# Units of -w 40 and -nf 2 are too wide for columns on both sides one -l step past 14.09 um on
# SKY130 (29.05 and 29.07 um wide) and past 19.14 um on SG13G2 (39.34 and 39.36 um wide). The
# refusal names -w and writes nothing.
krab::test::case prims_latchup_refused {
    set kit $krab::test::prims::kit
    lassign [dict get {sky130 {14.09 14.1} sg13g2 {19.14 19.15}} $kit] near far
    set reach [krab::fmt [dict get [krab::test::prims::adapter rules] latchup_reach]]
    foreach {cell call} [list \
        latchup_far_pair   [list krab::pair $kit latchup_far_pair -device nmos -w 40 -l $far -nf 2 -units 1 -pattern AB -dummies 0] \
        latchup_far_mirror [list krab::mirror $kit latchup_far_mirror -device pmos -w 40 -l $far -nf 2 -dummies 0] \
    ] {
        set msg [krab::test::prims::fails_clean $cell $call "option -w:*latch-up distance ($reach um from a tap contact)*"]
        puts "# $cell: $msg"
    }
    set r [krab::pair $kit latchup_near_pair -device nmos -w 40 -l $near -nf 2 -units 1 -pattern AB -dummies 0]
    krab::test::prims::reach_holds latchup_near_pair
    set taps [krab::test::prims::inner_taps latchup_near_pair $r 0.5]
    krab::test::check {$taps eq {0 3}} "latchup_near_pair: stripes [lindex $taps 0] and columns [lindex $taps 1], expected 0 and 3"
}

# Stripes beside a row at the end of their reach
# The stripes beside a row contact li only, which SG13G2 has no layer for, so the case is SKY130's.
# Units of -l 4 and -nf 8 are 34.61 um wide, too wide for the columns. Stripes below and above the
# row reach an outline up to 29.05 um tall. An nfet unit is 29.05 um tall at -w 28.48, and a pfet
# unit, whose gate pads are larger, 29.045 um at -w 28.43. One 0.01 um step of -w more is refused.
krab::test::case_on sky130 prims_latchup_beside_refused {
    foreach {cell call tall} {
        beside_far_pair   {krab::pair sky130 beside_far_pair -device nmos -w 28.49 -l 4 -nf 8 -units 1 -pattern AB -dummies 0} 29.06
        beside_far_mirror {krab::mirror sky130 beside_far_mirror -device pmos -w 28.44 -l 4 -nf 8 -dummies 0} 29.055
    } {
        set msg [krab::test::prims::fails_clean $cell $call "option -w:*latch-up distance (15 um from a tap contact)*units 34.61 um wide and $tall um tall*"]
        puts "# $cell: $msg"
    }
    foreach {cell call role w} {
        beside_near_pair   {krab::pair sky130 beside_near_pair -device nmos -w 28.48 -l 4 -nf 8 -units 1 -pattern AB -dummies 0} nmos 28.48
        beside_near_mirror {krab::mirror sky130 beside_near_mirror -device pmos -w 28.43 -l 4 -nf 8 -dummies 0} pmos 28.43
    } {
        lassign [dict get [krab::measure_unit sky130 $role $w 4 8] bbox] x1 y1 x2 y2
        puts "# $cell: units [krab::fmt [expr {$x2 - $x1}]] um wide and [krab::fmt [expr {$y2 - $y1}]] um tall"
        krab::test::check {$x2 - $x1 > 29.05 && $y2 - $y1 <= 29.05 + 1e-9} "$cell: units [expr {$x2 - $x1}] um wide and [expr {$y2 - $y1}] um tall, not past the columns' reach and within the stripes'"
        set r [uplevel #0 $call]
        krab::test::prims::reach_holds $cell
        set taps [krab::test::prims::inner_taps $cell $r 0.5]
        krab::test::check {$taps eq {2 0}} "$cell: stripes [lindex $taps 0] and columns [lindex $taps 1], expected 2 and 0"
    }
}


# The ring alone at the end of its reach
# SG13G2 has no stripes beside a row, so units too wide for the columns are reached by the ring
# alone. Units of -l 19.2 and -nf 2 are 39.46 um wide. The ring reaches them up to -w 33.23 in the
# pair's row and up to -w 33.79 in the mirror's, and one 0.01 um step more is refused.
krab::test::case_on sg13g2 prims_latchup_ring_only_refused {
    foreach {cell call} {
        ring_far_pair   {krab::pair sg13g2 ring_far_pair -device nmos -w 33.24 -l 19.2 -nf 2 -units 1 -pattern AB -dummies 0}
        ring_far_mirror {krab::mirror sg13g2 ring_far_mirror -device pmos -w 33.8 -l 19.2 -nf 2 -dummies 0}
    } {
        set msg [krab::test::prims::fails_clean $cell $call "option -w:*latch-up distance (20.15 um from a tap contact)*units 39.46 um wide and*"]
        puts "# $cell: $msg"
    }
    foreach {cell call} {
        ring_near_pair   {krab::pair sg13g2 ring_near_pair -device nmos -w 33.23 -l 19.2 -nf 2 -units 1 -pattern AB -dummies 0}
        ring_near_mirror {krab::mirror sg13g2 ring_near_mirror -device pmos -w 33.79 -l 19.2 -nf 2 -dummies 0}
    } {
        set r [uplevel #0 $call]
        krab::test::prims::reach_holds $cell
        set taps [krab::test::prims::inner_taps $cell $r 0.5]
        krab::test::check {$taps eq {0 0}} "$cell: stripes [lindex $taps 0] and columns [lindex $taps 1], expected 0 and 0"
    }
}

# Restore the build folder
set krab::build $krab::test::prims::saved_build
file delete -force $krab::test::prims::tmp
