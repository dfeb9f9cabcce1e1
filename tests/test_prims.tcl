# Primitive generator tests

namespace eval krab::test::prims {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable tmp [krab::test::scratch prims]
    variable build [file join $tmp build]
    variable kit sky130
    # um per .mag unit, as magscale 1 2 halves sky130A's lambda of 0.01 um
    variable um 0.005
    variable grid 0.005
    # Shared cells, made on first use
    variable calls {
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
    }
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
    variable calls
    variable results
    if {![dict exists $results $cell]} {
        if {[catch {uplevel #0 [dict get $calls $cell]} r]} {
            dict set results $cell [list error $r]
        } else {
            dict set results $cell [list ok $r]
        }
    }
    lassign [dict get $results $cell] how r
    if {$how eq "error"} { error "generator call for $cell failed: $r" }
    return $r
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

# List the build folder
proc krab::test::prims::listing {{dir ""}} {
    variable build
    if {$dir eq ""} { set dir $build }
    set out {}
    foreach p [glob -nocomplain -directory $dir *] {
        if {[file isdirectory $p]} { lappend out {*}[listing $p] } else { lappend out $p }
    }
    return [lsort $out]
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
    set before [listing]
    set msg [krab::test::expect_error [list uplevel #0 $script] $pattern]
    set have [files_of $cell]
    krab::test::check {![llength $have]} "the failing call wrote: $have"
    set after [listing]
    set new {}
    foreach f $after { if {$f ni $before} { lappend new $f } }
    krab::test::check {$before eq $after} "the failing call changed the build folder (new files: $new)"
    return $msg
}

# Bad-value case naming its option
proc krab::test::prims::bad {name opt call} {
    krab::test::case $name [list krab::test::prims::fails_clean [lindex $call 2] $call "option -$opt:*"]
}

# Read a file's lines
proc krab::test::prims::lines {file} {
    if {![file readable $file]} { error "no file $file" }
    return [split [krab::test::read_file $file] \n]
}

# Pin boxes of an xschem symbol
proc krab::test::prims::sym_boxes {file} {
    set out {}
    foreach line [lines $file] {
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

# Port labels of a .mag
proc krab::test::prims::mag_ports {file} {
    variable um
    set ports {}
    set pending ""
    foreach line [lines $file] {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer a b c d name]} {
            set pending [list $name $layer [lmap v [list $a $b $c $d] {expr {$v * $um}}]]
        } elseif {[regexp {^port (\d+) } $line -> n]} {
            if {$pending eq ""} { error "$file: a port line without its label: $line" }
            lappend ports [list $n {*}$pending]
            set pending ""
        } else {
            set pending ""
        }
    }
    return [lmap p [lsort -integer -index 0 $ports] {lrange $p 1 end}]
}

# Unit instance centres of a .mag
# Each centre is the child's box centre moved by its transform, not read from the pattern.
proc krab::test::prims::mag_uses {file} {
    variable um
    set lines [lines $file]
    if {[lsearch -exact $lines "tech sky130A"] < 0 || [lsearch -exact $lines "magscale 1 2"] < 0} {
        error "$file: not a sky130A .mag with magscale 1 2 (the unit of 0.005 um is not known)"
    }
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
    variable um
    set layer ""
    set out {}
    foreach line [lines [magfile $cell]] {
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
    set f [file join $::env(PDK_ROOT) sky130A libs.tech xschem $symbol]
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

# Schematic devices per drain net
# The kit symbol's W is the total of all fingers, so a device's width is W times mult.
proc krab::test::prims::sch_branches {cell bulk l} {
    set out [dict create]
    foreach d [sch_devices [schfile $cell]] {
        lassign $d name sym nets at
        if {abs([dict get $at L] - $l) > 1e-6} { error "[schfile $cell]: device $name has L=[dict get $at L], not $l" }
        set mult [expr {[dict exists $at mult] ? [dict get $at mult] : 1}]
        set w [expr {[dict get $at W] * $mult}]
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
    foreach line [lines $file] {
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
krab::test::case prims_inside_magic {
    krab::test::check {[llength [info commands ::magic::*]] > 0} \
        "no magic:: commands: these tests draw with Magic and must run inside it (magic -dnull -noconsole -rcfile \$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/run.tcl)"
    krab::test::check {[tech name] eq "sky130A"} "Magic runs the [tech name] tech, the sky130 tests need sky130A"
}

# Kits
krab::test::case prims_kit_nokit_fails {
    foreach gen {krab::mirror krab::pair krab::guardring} {
        set msg [krab::test::prims::fails_clean nokit_cell [list $gen nokit nokit_cell] "*nokit*"]
        krab::test::check {[string match *sky130* $msg] && [string match *sg13g2* $msg]} \
            "$gen nokit: the message does not name sky130 and sg13g2: $msg"
    }
}

krab::test::case prims_kit_sg13g2_not_built {
    foreach gen {krab::mirror krab::pair krab::guardring} {
        krab::test::prims::fails_clean sg13g2_cell [list $gen sg13g2 sg13g2_cell] "*sg13g2*not built yet*"
    }
}

# Bad option values
# Each is malformed, or one grid step or one count past a limit of the adapter or generator.
namespace eval krab::test::prims {
    foreach {name opt call} {
        mirror_bad_w_under_min       w       {krab::mirror sky130 bad_m -w 0.415}
        mirror_bad_w_over_max        w       {krab::mirror sky130 bad_m -w 50.005}
        mirror_bad_w_off_grid        w       {krab::mirror sky130 bad_m -w 2.003}
        mirror_bad_w_zero            w       {krab::mirror sky130 bad_m -w 0}
        mirror_bad_w_negative        w       {krab::mirror sky130 bad_m -w -1}
        mirror_bad_w_not_number      w       {krab::mirror sky130 bad_m -w 2u}
        mirror_bad_w_pmos_under_min  w       {krab::mirror sky130 bad_m -device pmos -w 0.415}
        mirror_bad_l_nmos_under_min  l       {krab::mirror sky130 bad_m -l 0.145}
        mirror_bad_l_pmos_lvt_under_min l    {krab::mirror sky130 bad_m -device pmos_lvt -l 0.345}
        mirror_bad_l_over_max        l       {krab::mirror sky130 bad_m -l 20.005}
        mirror_bad_nf_zero           nf      {krab::mirror sky130 bad_m -nf 0}
        mirror_bad_nf_17             nf      {krab::mirror sky130 bad_m -nf 17}
        mirror_bad_nf_not_integer    nf      {krab::mirror sky130 bad_m -nf 2.5}
        mirror_bad_units_zero        units   {krab::mirror sky130 bad_m -units 0}
        mirror_bad_units_17          units   {krab::mirror sky130 bad_m -units 17}
        mirror_bad_ratio_51          ratio   {krab::mirror sky130 bad_m -ratio 1:51}
        mirror_bad_ratio_zero_branch ratio   {krab::mirror sky130 bad_m -ratio 1:0}
        mirror_bad_ratio_9_branches  ratio   {krab::mirror sky130 bad_m -ratio 1:1:1:1:1:1:1:1:1}
        mirror_bad_ratio_1_branch    ratio   {krab::mirror sky130 bad_m -ratio 1}
        mirror_bad_ratio_garbled     ratio   {krab::mirror sky130 bad_m -ratio 1/3}
        mirror_bad_rows_zero         rows    {krab::mirror sky130 bad_m -pattern centroid -rows 0}
        mirror_bad_rows_3            rows    {krab::mirror sky130 bad_m -pattern centroid -rows 3}
        mirror_bad_rows_interdigitated rows  {krab::mirror sky130 bad_m -ratio 1:1 -units 2 -pattern interdigitated -rows 2}
        mirror_bad_dummies_3         dummies {krab::mirror sky130 bad_m -dummies 3}
        mirror_bad_dummies_negative  dummies {krab::mirror sky130 bad_m -dummies -1}
        mirror_bad_diode_2           diode   {krab::mirror sky130 bad_m -diode 2}
        mirror_bad_ring_under_min    ring    {krab::mirror sky130 bad_m -ring 0.405}
        mirror_bad_ring_over_max     ring    {krab::mirror sky130 bad_m -ring 5.005}
        mirror_bad_pattern_abba_1_3  pattern {krab::mirror sky130 bad_m -ratio 1:3 -pattern ABBA}
        mirror_bad_pattern_rows_counts pattern {krab::mirror sky130 bad_m -ratio 1:1 -units 2 -pattern ABBA/BAAB}
        mirror_bad_pattern_rows_lengths pattern {krab::mirror sky130 bad_m -ratio 1:1 -units 3 -pattern ABBA/BA}
        mirror_bad_pattern_foreign_letter pattern {krab::mirror sky130 bad_m -ratio 1:1 -units 2 -pattern ABCA}
        mirror_bad_pattern_lowercase pattern {krab::mirror sky130 bad_m -ratio 1:1 -units 2 -pattern abba}
        mirror_bad_pattern_centroid_two_odd pattern {krab::mirror sky130 bad_m -ratio 1:1 -units 1 -pattern centroid}
        mirror_bad_pattern_centroid_rows2_odd pattern {krab::mirror sky130 bad_m -ratio 1:3 -units 1 -pattern centroid -rows 2}
        mirror_bad_device            device  {krab::mirror sky130 bad_m -device nfet}
        mirror_bad_unknown_option    foo     {krab::mirror sky130 bad_m -foo 1}
        mirror_bad_missing_value     nf      {krab::mirror sky130 bad_m -w 2 -nf}
        pair_bad_ratio_51            ratio   {krab::pair sky130 bad_p -ratio 51}
        pair_bad_ratio_zero          ratio   {krab::pair sky130 bad_p -ratio 0}
        pair_bad_units_17            units   {krab::pair sky130 bad_p -units 17}
        pair_bad_units_zero          units   {krab::pair sky130 bad_p -units 0}
        pair_bad_w_under_min         w       {krab::pair sky130 bad_p -w 0.415}
        pair_bad_l_under_min         l       {krab::pair sky130 bad_p -l 0.145}
        pair_bad_nf_17               nf      {krab::pair sky130 bad_p -nf 17}
        pair_bad_share               share   {krab::pair sky130 bad_p -share drain}
        pair_bad_pattern_ratio       pattern {krab::pair sky130 bad_p -units 2 -ratio 3 -pattern ABBA}
        pair_bad_device              device  {krab::pair sky130 bad_p -device npn}
        pair_bad_unknown_option      fingers {krab::pair sky130 bad_p -fingers 2}
        pair_bad_missing_value       ratio   {krab::pair sky130 bad_p -ratio}
        guardring_bad_type           type    {krab::guardring sky130 bad_g -type x}
        guardring_bad_box_x2_eq_x1   box     {krab::guardring sky130 bad_g -box {5 0 5 10}}
        guardring_bad_box_x2_lt_x1   box     {krab::guardring sky130 bad_g -box {6 0 5 10}}
        guardring_bad_box_y2_eq_y1   box     {krab::guardring sky130 bad_g -box {0 5 10 5}}
        guardring_bad_box_three      box     {krab::guardring sky130 bad_g -box {0 0 10}}
        guardring_bad_box_off_grid   box     {krab::guardring sky130 bad_g -box {0 0 10.003 10}}
        guardring_bad_width_under_min width  {krab::guardring sky130 bad_g -width 0.405}
        guardring_bad_width_over_max width   {krab::guardring sky130 bad_g -width 5.005}
        guardring_bad_net            net     {krab::guardring sky130 bad_g -net 1B}
        guardring_bad_unknown_option ring    {krab::guardring sky130 bad_g -ring 0.5}
        guardring_bad_missing_value  width   {krab::guardring sky130 bad_g -width}
        guardring_bad_device_unknown device  {krab::guardring sky130 bad_g -device nfet}
        guardring_bad_device_n_in_n_ring device {krab::guardring sky130 bad_g -type n -device nmos}
        guardring_bad_device_p_in_p_ring device {krab::guardring sky130 bad_g -type p -device pmos_lvt}
        guardring_bad_w_under_min    w       {krab::guardring sky130 bad_g -device nmos -w 0.415}
        guardring_bad_w_pmos_under_min w     {krab::guardring sky130 bad_g -type n -device pmos -w 0.415}
        guardring_bad_w_over_max     w       {krab::guardring sky130 bad_g -device nmos -w 50.005}
        guardring_bad_w_off_grid     w       {krab::guardring sky130 bad_g -device nmos -w 2.003}
        guardring_bad_l_under_min    l       {krab::guardring sky130 bad_g -device nmos -l 0.145}
        guardring_bad_l_pmos_lvt_under_min l {krab::guardring sky130 bad_g -type n -device pmos_lvt -l 0.345}
        guardring_bad_l_over_max     l       {krab::guardring sky130 bad_g -device nmos -l 20.005}
        guardring_bad_nf_zero        nf      {krab::guardring sky130 bad_g -device nmos -nf 0}
        guardring_bad_nf_17          nf      {krab::guardring sky130 bad_g -device nmos -nf 17}
        guardring_bad_w_no_device    w       {krab::guardring sky130 bad_g -w 2}
        guardring_bad_nf_no_device   nf      {krab::guardring sky130 bad_g -device none -nf 1}
        guardring_bad_net_device_port net    {krab::guardring sky130 bad_g -device nmos -net s}
    } {
        bad $name $opt $call
    }
}

# Smallest box of the minimum ring
# One grid step less on either side fails naming -box, before and after the device cell is in the build.
krab::test::case guardring_box_min {
    set call {krab::guardring sky130 bad_g_box -type p -width 0.41 -device nmos -w 0.42 -l 0.15 -nf 1}
    set before [krab::test::prims::listing]
    foreach box {{0 0 1.265 1.53} {0 0 1.27 1.525}} {
        krab::test::prims::fails_clean bad_g_box [concat $call [list -box $box]] \
            "option -box:*needs at least 1.27 x 1.53 um*"
    }
    set r [krab::test::prims::need guard_ring_min]
    krab::test::check {[dict get $r bbox] eq {-0.41 -0.41 1.68 1.94}} "guard_ring_min: bbox [dict get $r bbox]"
    set uses [krab::test::prims::mag_uses [krab::test::prims::magfile guard_ring_min]]
    krab::test::check {[llength $uses] == 1} "guard_ring_min: [llength $uses] device instances, not 1"
    set device [krab::test::prims::magfile [lindex $uses 0 1]]
    krab::test::check {[file exists $device] && $device ni $before} \
        "guard_ring_min: its device cell [file tail $device] was in the build before the failing calls, or is not now"
    krab::test::prims::fails_clean bad_g_box [concat $call [list -box {0 0 1.265 1.53}]] "option -box:*"
}

# Ports in the dict, .sym and .mag
proc krab::test::prims::ports_case {cell want} {
    set r [need $cell]
    set keys [dict keys [dict get $r ports]]
    set sym [sym_pins [symfile $cell]]
    set mag [mag_ports [magfile $cell]]
    set magnames [lmap p $mag {lindex $p 0}]
    krab::test::check {$keys eq $want} "$cell: the dict's ports are {$keys}, the documented ports {$want}"
    krab::test::check {$sym eq $keys} "$cell: the .sym's pins are {$sym}, the dict's ports {$keys}"
    krab::test::check {$magnames eq $keys} "$cell: the .mag's port labels are {$magnames}, the dict's ports {$keys}"
    foreach p $mag {
        lassign $p name layer rect
        set d [dict get $r ports $name]
        krab::test::check {[dict get $d layer] eq $layer} "$cell: port $name is on [dict get $d layer] in the dict, on $layer in the .mag"
        foreach a [dict get $d rect] b $rect {
            krab::test::check {abs($a - $b) < 1e-6} "$cell: port $name is at {[dict get $d rect]} in the dict, at {$rect} in the .mag"
        }
    }
}

krab::test::case mirror_ports_interdigitated {
    krab::test::prims::ports_case nfet_mirror_interdigitated {D0 D1 S B}
}
krab::test::case mirror_ports_1_1_3_rows2 {
    krab::test::prims::ports_case pfet_lvt_mirror_1_1_3 {D0 D1 D2 S B}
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
# D1_0_2 rotated (1950, 600). The dummy is left out.
krab::test::case prims_centroid_known_mag {
    set c [krab::test::prims::centroids [file join $krab::test::prims::here cases prims_centroid.mag]]
    krab::test::check {[lsort [dict keys $c]] eq {D0 D1}} "branches [dict keys $c], expected D0 D1"
    foreach {net x y n} {D0 9.95 1.0 2 D1 9.75 3.0 1} {
        lassign [dict get $c $net] cx cy cn
        krab::test::check {abs($cx - $x) < 1e-9 && abs($cy - $y) < 1e-9 && $cn == $n} \
            "$net: centroid ($cx, $cy) of $cn units, expected ($x, $y) of $n"
    }
}

# Garbled .mag
krab::test::case prims_centroid_garbled_mag_fails {
    krab::test::expect_error {
        krab::test::prims::centroids [file join $krab::test::prims::here cases prims_centroid_garbled.mag]
    } "*D1_0_2 has no transform*"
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
    krab::test::prims::centroid_case pfet_lvt_mirror_1_1_3 {D0 D1 D2} {2 2 6}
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

# Short gates with several fingers
# The kit draws their gate contacts above and below the stripes, which the array's wiring would
# short: each generator refuses them and writes nothing. At -l 0.26 the contacts are on top only.
krab::test::case prims_short_gate_fingers_refused {
    foreach {cell call} {
        bad_short_mirror {krab::mirror sky130 bad_short_mirror -device nmos -w 1 -l 0.15 -nf 2}
        bad_short_pmirror {krab::mirror sky130 bad_short_pmirror -device pmos -w 1 -l 0.25 -nf 2}
        bad_short_pair {krab::pair sky130 bad_short_pair -device nmos -w 1 -l 0.15 -nf 3}
    } {
        krab::test::prims::fails_clean $cell $call "option -l:*gate contacts below the source and drain stripes*"
    }
}
krab::test::case prims_short_gate_edge_builds {
    set r [krab::mirror sky130 short_gate_edge -device nmos -w 1 -l 0.26 -nf 2]
    krab::test::check {[dict keys [dict get $r ports]] eq {D0 D1 S B}} "short_gate_edge: ports [dict keys [dict get $r ports]]"
    krab::test::check {[file exists [krab::test::prims::magfile short_gate_edge]]} "short_gate_edge: no .mag"
}

# Row length
# A row of units and dummies longer than 1000 um is refused before anything is drawn. One nfet
# finger at -l 19.15 has a pitch of 20 um, and two pfet fingers at -l 9.43 too, so 50 units fill
# the bound, and one -l step of 0.01 um more passes it.
krab::test::case prims_row_length_mirror_inside {
    set r [krab::mirror sky130 row_length_mirror -device nmos -w 0.42 -l 19.15 -nf 1 -ratio 1:47 -units 1]
    krab::test::check {[file exists [krab::test::prims::magfile row_length_mirror]]} "row_length_mirror: no .mag"
    puts "# row_length_mirror: 50 units of 20 um, bbox [dict get $r bbox]"
}
krab::test::case prims_row_length_mirror_past {
    krab::test::prims::fails_clean row_length_mirror_past \
        {krab::mirror sky130 row_length_mirror_past -device nmos -w 0.42 -l 19.16 -nf 1 -ratio 1:47 -units 1} \
        "row length: a row of 50 units with its dummies at a pitch of 20.01 um is 1000.5 um long, over the bound of 1000 um; give fewer -units, a smaller -ratio,*-nf*-pattern centroid -rows 2*"
}
krab::test::case prims_row_length_pair_inside {
    set r [krab::pair sky130 row_length_pair -device pmos -w 1 -l 9.43 -nf 2 -units 2 -ratio 23]
    krab::test::check {[file exists [krab::test::prims::magfile row_length_pair]]} "row_length_pair: no .mag"
    puts "# row_length_pair: 50 units of 20 um, bbox [dict get $r bbox]"
}
krab::test::case prims_row_length_pair_past {
    krab::test::prims::fails_clean row_length_pair_past \
        {krab::pair sky130 row_length_pair_past -device pmos -w 1 -l 9.44 -nf 2 -units 2 -ratio 23} \
        "row length: a row of 50 units with its dummies at a pitch of 20.02 um is 1001 um long, over the bound of 1000 um; give fewer -units, a smaller -ratio,*-nf*-pattern centroid -rows 2*"
}

# The same units in two rows, as the message offers
krab::test::case prims_row_length_pair_past_rows2_builds {
    set r [krab::pair sky130 row_length_pair_rows2 -device pmos -w 1 -l 9.44 -nf 2 -units 2 -ratio 23 -rows 2]
    krab::test::check {[file exists [krab::test::prims::magfile row_length_pair_rows2]]} "row_length_pair_rows2: no .mag"
}

# The random draw's pair of 37 units, 6.2 mm long, whose extraction crashed Magic
krab::test::case prims_row_length_draw_refused {
    krab::test::prims::fails_clean draw_pair_wide_row \
        {krab::pair sky130 draw_pair_wide_row -device nmos_lvt -w 0.44 -l 14.87 -nf 11 -units 1 -ratio 34 -pattern interdigitated -rows 1 -dummies 1 -share source -ring 2.49} \
        "row length: a row of 37 units with its dummies at a pitch of 167.32 um is 6190.84 um long, over the bound of 1000 um;*"
}

# The longest row of several, in both orders
# A unit of 19.73 um has a pitch of 20 um. A unit without a bbox fails.
krab::test::case prims_row_length_longest_row {
    krab::kit::use sky130
    set unit {bbox {0 0 19.73 5}}
    set row50 [lrepeat 50 u]
    set row51 [lrepeat 51 u]
    krab::check_row_length $unit [list $row50 $row50]
    foreach rows [list [list $row50 $row51] [list $row51 $row50]] {
        set msg [krab::test::expect_error {krab::check_row_length $unit $rows} "row length: a row of 51 units*is 1020 um long*"]
        krab::test::check {![string match "*-rows 2*" $msg]} "two rows: the message offers -rows 2: $msg"
    }
    krab::test::expect_error {krab::check_row_length {cell u} [list $row50]} "*bbox*"
}

# Same bytes from a second Magic process
krab::test::case prims_same_bytes_second_process {
    set cells {nfet_mirror_interdigitated nfet_pair_abba guard_ring}
    foreach cell $cells { krab::test::prims::need $cell }
    set magic [auto_execok magic]
    krab::test::check {$magic ne ""} "magic is not on PATH: the second run cannot be made"
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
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
            set a [file join $krab::test::prims::build sky130 $rel]
            set b [file join $b2 sky130 $rel]
            krab::test::check {[file exists $b]} "the second run wrote no $rel"
            krab::test::check {[krab::test::read_file $a] eq [krab::test::read_file $b]} "$rel differs between the two runs"
            lappend compared $rel
        }
    }
    puts "# same bytes in two runs: [join $compared {, }]"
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
    set failed [catch {krab::mirror sky130 nfet_mirror_second_folder -device nmos -w 2 -l 1 -nf 2 -ratio 1:1 -units 2 -pattern interdigitated} r]
    set krab::build $krab::test::prims::build
    krab::test::check {!$failed} "the call in a second build folder failed: $r"
    set mag [file join $b3 sky130 mag nfet_mirror_second_folder.mag]
    krab::test::check {[file exists $mag]} "no $mag"
    foreach u [krab::test::prims::mag_uses $mag] {
        set dev [file join $b3 sky130 mag [lindex $u 1].mag]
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
# With INNER, rectangles wholly inside it are left out and one across its edge is an error.
proc krab::test::prims::closed_ring {file layers box width {inner {}}} {
    if {![file readable $file]} { error "closed_ring: no file $file" }
    set rects {}
    set layer [join $layers +]
    dict for {l rs} [krab::mag_rects $file $layers] {
        foreach r $rs {
            if {[llength $inner] == 4} {
                lassign $inner ix1 iy1 ix2 iy2
                lassign $r rx1 ry1 rx2 ry2
                if {$rx1 >= $ix1 - 1e-9 && $ry1 >= $iy1 - 1e-9 && $rx2 <= $ix2 + 1e-9 && $ry2 <= $iy2 + 1e-9} continue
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

# Check a ring cell, its net last in PORTS
proc krab::test::prims::ring_holds {cell r box w tap ports} {
    set mag [krab::test::prims::magfile $cell]
    set net [lindex $ports end]
    lassign $box x1 y1 x2 y2
    set outer [list [expr {$x1 - $w}] [expr {$y1 - $w}] [expr {$x2 + $w}] [expr {$y2 + $w}]]
    foreach layers [list [list $tap ${tap}cont] ${tap}cont [list locali ${tap}cont viali] viali {metal1 viali}] {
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
    foreach {cell call box w tap ports} {
        guard_ring_n_vdd {krab::guardring sky130 guard_ring_n_vdd -type n -box {0 0 3 2.51} -net VDD -device pmos -w 1 -l 0.15 -nf 3} {0 0 3 2.51} 0.5 nsubdiff {D G S VDD}
        guard_ring_min   {krab::guardring sky130 guard_ring_min -type p -box {0 0 1.27 1.53} -width 0.41 -device nmos -w 0.42 -l 0.15 -nf 1} {0 0 1.27 1.53} 0.41 psubdiff {D G S B}
    } {
        krab::test::prims::ring_holds $cell [uplevel #0 $call] $box $w $tap $ports
    }
}

# Schematic of a ring cell
krab::test::case guardring_schematic_one_device {
    foreach {cell symbol net} {
        guard_ring       sky130_fd_pr/nfet_01v8.sym VSS
        guard_ring_n_vdd sky130_fd_pr/pfet_01v8.sym VDD
        guard_ring_min   sky130_fd_pr/nfet_01v8.sym B
    } {
        krab::test::prims::need $cell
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
krab::test::case guardring_sch_devices_cases {
    set d [file join $krab::test::prims::here cases]
    set devs [krab::test::prims::sch_devices [file join $d ring_sch_one_device.sch]]
    krab::test::check {[llength $devs] == 1 && [dict get [lindex $devs 0 2] B] eq "VSS"} "ring_sch_one_device.sch: read as {$devs}"
    krab::test::expect_error {krab::test::prims::sch_devices [file join $d ring_sch_unlabelled.sch]} "*pin B has no label*"
    krab::test::expect_error {krab::test::prims::sch_devices [file join $d ring_sch_garbled.sch]} "*unparsed instance line*"
    krab::test::expect_error {krab::test::prims::sch_devices [file join $d no_such_ring.sch]} "*no file*"
}

# Ring check on fixed rings
krab::test::case prims_closed_ring_check_cases {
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
}

# Route grid

# Whole pitches within 1e-6
proc krab::test::prims::on_pitch {v p} {
    return [expr {abs($v / $p - round($v / $p)) < 1e-6}]
}

# Size and metal3 ports on the grid
krab::test::case prims_ports_on_route_grid {
    set rp [krab::kit::rule route_pitch]
    foreach cell {nfet_mirror_interdigitated pfet_lvt_mirror_1_1_3 nfet_pair_abba nfet_pair_1_8} {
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

# Pitch check cases
krab::test::case prims_on_pitch_cases {
    krab::test::check {[krab::test::prims::on_pitch 24.64 0.56]} "24.64 is 44 pitches of 0.56"
    krab::test::check {![krab::test::prims::on_pitch 24.645 0.56]} "24.645 is one grid step off the pitch"
    krab::test::check {![krab::test::prims::on_pitch 24.635 0.56]} "24.635 is one grid step off the pitch"
}

# Restore the build folder
set krab::build $krab::test::prims::saved_build
file delete -force $krab::test::prims::tmp
