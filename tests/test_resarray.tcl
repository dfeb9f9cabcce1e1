# Resistor array tests

namespace eval krab::test::resarray {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable tmp [krab::test::scratch resarray]
    variable build [file join $tmp build]
    variable kit $krab::test::kit

    # Kit values of the cases
    # The smallest width and length, a width and length past them, and the kit's models, which
    # the extracted netlists need in ngspice.
    variable sizes [dict get {
        sky130 {w 0.35 l 5 wide 5.73 lmin 0.51 w_bad 0.36 l_bad 0.5}
        sg13g2 {w 0.5 l 5 wide 20 lmin 0.96 w_bad 0.49 l_bad 0.95}
    } $kit]
    variable models [dict get {
        sky130 {osdi {} lib {sky130A/libs.tech/combined/sky130.lib.spice tt}}
        sg13g2 {osdi {ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi} lib {ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ}}
    } $kit]

    # Cells of the cases, made on first use
    variable calls {}
    variable results [dict create]
    variable saved_build ""
}

# Load the generator
source [file join $krab::test::resarray::root prims resarray.tcl]

# Build into a scratch folder, restored at the end
set krab::test::resarray::saved_build $krab::build
set krab::build $krab::test::resarray::build

namespace eval krab::test::resarray {
    set w [dict get $sizes w]
    set l [dict get $sizes l]
    set calls [list \
        mixed      [list krab::resarray $kit mixed -w $w -l $l -ratio 3:2:1 -connect {series parallel series} -pattern ABACBA -dummies 1] \
        r1_r2_rs   [list krab::resarray $kit r1_r2_rs -w $w -l $l -ratio 4:18:6 -pattern centroid -dummies 2] \
        one_unit   [list krab::resarray $kit one_unit -w $w -l $l -ratio 1 -dummies 0] \
        parallel_4 [list krab::resarray $kit parallel_4 -w $w -l $l -ratio 4:1 -connect parallel -dummies 1] \
    ]
}

# Helpers

# Make a case cell once
proc krab::test::resarray::need {cell} {
    return [krab::test::need krab::test::resarray::calls krab::test::resarray::results $cell]
}

# Paths of a cell's files
proc krab::test::resarray::file_of {cell kind {folder ""}} {
    variable build; variable kit
    if {$folder eq ""} { set folder $build }
    return [file join $folder $kit [dict get {mag mag sym xschem sch xschem} $kind] $cell.$kind]
}

# Expect a failure that writes no file
proc krab::test::resarray::fails_clean {call pattern} {
    variable build
    return [krab::test::fails_clean $build $call $pattern]
}

# Unit instances of a .mag: name, cell and x of the box centre
proc krab::test::resarray::mag_units {file} {
    set lines [krab::test::lines $file]
    set um [krab::test::mag_unit $file $lines]
    set out {}
    set current ""
    foreach line $lines {
        if {[regexp {^use (\S+)\s+(\S+)} $line -> cell name]} {
            set current [list $name $cell]
        } elseif {$current ne "" && [regexp {^transform (-?\d+) 0 (-?\d+) 0 (-?\d+) (-?\d+)$} $line -> a c e f]} {
            lappend current $c
        } elseif {$current ne "" && [regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lassign $current name cell c
            lappend out [list $name $cell [expr {($c + ($x1 + $x2) / 2.0) * $um}]]
            set current ""
        }
    }
    return $out
}

# Device names of a .sch
proc krab::test::resarray::sch_devices {file} {
    set out {}
    foreach line [split [krab::test::read_file $file] \n] {
        if {[regexp {^C \{([^{}]+)\} \S+ \S+ \S+ \S+ \{name=(\S+)} $line -> symbol name]} {
            if {[string match devices/* $symbol]} continue
            lappend out $name
        }
    }
    return $out
}

# Extract cells in a Magic of their own, flat, with the kit's tech
proc krab::test::resarray::extract {cells dir} {
    variable build; variable kit
    file mkdir $dir
    set script "addpath [list [file join $build $kit mag]]\ncd [list $dir]\n"
    foreach cell $cells {
        append script "load $cell\nextract no all\nextract all\next2spice lvs\next2spice hierarchy off\n"
        append script "ext2spice subcircuit top on\next2spice -o [list [file join $dir $cell.spice]]\n"
    }
    krab::test::magic_run $kit [file join $dir extract.tcl] $script "the extraction"
    foreach cell $cells {
        krab::test::check {[file exists [file join $dir $cell.spice]]} "no extracted netlist of $cell"
    }
}

# Resistance of each branch in ngspice
# Each branch gets 10 mV across it with every other port and the body at 0 V, so that the model's
# voltage dependence stays far below the 1 % of the checks.
proc krab::test::resarray::branch_ohms {cell branches dir} {
    variable models
    set pdk $::env(PDK_ROOT)
    set deck "resistor array $cell\n"
    foreach osdi [dict get $models osdi] { append deck ".control\npre_osdi [file join $pdk $osdi]\n.endc\n" }
    append deck ".lib [file join $pdk [lindex [dict get $models lib] 0]] [lindex [dict get $models lib] 1]\n"
    append deck ".include [file join $dir $cell.spice]\n"
    set pins {}
    for {set i 0} {$i < $branches} {incr i} { lappend pins p$i 0 }
    append deck "X1 [join $pins] 0 $cell\n"
    for {set i 0} {$i < $branches} {incr i} { append deck "V$i p$i 0 0.01\n" }
    append deck ".control\nset num_threads=1\nop\n"
    for {set i 0} {$i < $branches} {incr i} { append deck "let r$i = 0.01 / (-i(V$i))\nprint r$i\n" }
    append deck ".endc\n.end\n"
    set file [file join $dir $cell.deck.spice]
    set f [open $file w]; puts -nonewline $f $deck; close $f
    set ngspice [auto_execok ngspice]
    krab::test::check {$ngspice ne ""} "ngspice is not on PATH"
    set failed [catch {exec {*}$ngspice -b $file 2>@1} out]
    set ohms {}
    for {set i 0} {$i < $branches} {incr i} {
        set values [regexp -all -inline -line "^r$i = (\\S+)\$" $out]
        krab::test::check {[llength $values] == 2} "ngspice printed no single r$i for $cell: [string range $out end-600 end]"
        set value [lindex $values 1]
        krab::test::check {[string is double -strict $value] && $value > 0} "r$i of $cell is '$value', not a positive number"
        lappend ohms $value
    }
    return $ohms
}

# Bad values
# Each is one step or count past a limit, or malformed, and must name its option and write nothing.
namespace eval krab::test::resarray {
    set wide [dict get $sizes wide]
    set ring_min [expr {$kit eq "sky130" ? 0.41 : 0.30}]
    set bad [list \
        w_off_list      w       [list -w [dict get $sizes w_bad]] \
        w_not_number    w       {-w wide} \
        l_under_min     l       [list -l [dict get $sizes l_bad]] \
        l_over_max      l       {-l 100.01} \
        l_off_grid      l       {-l 5.005} \
        ratio_zero      ratio   {-ratio 0:1} \
        ratio_over      ratio   {-ratio 101:1} \
        ratio_branches  ratio   {-ratio 1:1:1:1:1:1:1:1:1} \
        ratio_garbled   ratio   {-ratio 1::2} \
        pattern_counts  pattern {-ratio 2:1 -pattern ABB} \
        pattern_letter  pattern {-ratio 1:1 -pattern ABC} \
        pattern_rows    pattern {-ratio 2:2 -pattern ABBA/BAAB} \
        pattern_word    pattern {-ratio 1:1 -pattern centred} \
        pattern_centroid pattern {-ratio 1:1 -pattern centroid} \
        connect_word    connect {-connect serial} \
        connect_count   connect {-ratio 1:1 -connect {series parallel series}} \
        connect_empty   connect {-connect {}} \
        dummies_over    dummies {-dummies 5} \
        dummies_under   dummies {-dummies -1} \
        ring_under      ring    [list -ring [krab::fmt [expr {$ring_min - 0.005}]]] \
        ring_over       ring    {-ring 5.005} \
        ring_off_grid   ring    {-ring 0.503} \
        unknown_option  units   {-units 2} \
    ]
}
foreach {name option arguments} $krab::test::resarray::bad {
    krab::test::case resarray_bad_$name [list krab::test::resarray::fails_clean \
        [concat [list krab::resarray $krab::test::resarray::kit bad_cell] $arguments] "option -$option:*"]
}

# Made-up kit
krab::test::case resarray_nokit_fails {
    set msg [krab::test::resarray::fails_clean {krab::resarray nokit bad_cell} "kit: unknown kit 'nokit'*"]
    krab::test::check {[string match "*sky130*" $msg] && [string match "*sg13g2*" $msg]} "the message does not name both kits: $msg"
}

# A centroid refusal names a ratio that gives a pattern, which then builds
krab::test::case resarray_centroid_remedy_builds {
    set kit $krab::test::resarray::kit
    set msg [krab::test::resarray::fails_clean [list krab::resarray $kit bad_cell -ratio 1:1 -pattern centroid] "option -pattern:*"]
    krab::test::check {[string match "*-ratio 2:2 *" $msg] && ![string match "*-units*" $msg]} "the refusal names no -ratio 2:2, or names -units: $msg"
    set r [krab::resarray $kit centroid_remedy -ratio 2:2 -pattern centroid]
    krab::test::check {[dict exists $r ports P1]} "the remedy drew no port P1"
}

# Row length
# A row of the widest unit one unit over 1000 um is refused; one unit fewer builds.
krab::test::case resarray_row_length {
    set kit $krab::test::resarray::kit
    krab::kit::use $kit
    set wide [dict get $krab::test::resarray::sizes wide]
    set lmin [dict get $krab::test::resarray::sizes lmin]
    set pitch [krab::gsnap [expr {$wide + [krab::kit::rule res_space]}]]
    set fits [expr {int(floor(1000.0 / $pitch + 1e-9))}]
    # Split the units over two branches of at most 100
    set past [expr {$fits + 1 - 2}]
    set ratio_past [expr {$past / 2}]:[expr {$past - $past / 2}]
    set edge [expr {$past - 1}]
    set ratio_edge [expr {$edge / 2}]:[expr {$edge - $edge / 2}]

    set msg [krab::test::resarray::fails_clean [list krab::resarray $kit bad_cell -w $wide -l $lmin -ratio $ratio_past -dummies 1] "row length:*"]
    krab::test::check {[string match "*1000 um*" $msg]} "the message does not name the bound: $msg"
    puts "# -ratio $ratio_past: $msg"
    set r [krab::resarray $kit row_length_edge -w $wide -l $lmin -ratio $ratio_edge -dummies 1]
    puts "# -ratio $ratio_edge, a row of $fits units, builds: bbox [dict get $r bbox]"
}

# Ports in the dict, the .sym and the .mag
krab::test::case resarray_ports {
    foreach {cell want} {mixed {P0 N0 P1 N1 P2 N2 B} one_unit {P0 N0 B}} {
        set r [krab::test::resarray::need $cell]
        krab::test::ports_agree $cell $r $want [krab::xschem::sym_ports [krab::test::resarray::file_of $cell sym]] \
            [krab::test::mag_ports [krab::test::resarray::file_of $cell mag]]

        # Stubs on the route grid
        set pitch [krab::kit::rule route_pitch]
        dict for {name d} [dict get $r ports] {
            if {$name eq "B"} continue
            lassign [dict get $d rect] a b c e
            set centre [expr {($a + $c) / 2.0 / $pitch}]
            krab::test::check {abs($centre - round($centre)) < 1e-6} "$cell: port $name is centred off the $pitch um grid"
        }
    }
}

# Unit count per branch
# The drawn instances of each branch, and of the dummies, from the .mag, and the devices of the
# schematic, against the ratio and -dummies.
krab::test::case resarray_unit_counts {
    foreach {cell counts dummies} {mixed {3 2 1} 1 r1_r2_rs {4 18 6} 2 parallel_4 {4 1} 1} {
        krab::test::resarray::need $cell
        set units [krab::test::resarray::mag_units [krab::test::resarray::file_of $cell mag]]
        set cells [lsort -unique [lmap u $units {lindex $u 1}]]
        krab::test::check {[llength $cells] == 1} "$cell: units of [llength $cells] cells ($cells), not one"
        set devices [krab::test::resarray::sch_devices [krab::test::resarray::file_of $cell sch]]
        set i 0
        foreach count $counts {
            set letter [krab::letter $i]
            set drawn [llength [lsearch -all -regexp [lmap u $units {lindex $u 0}] "^${letter}_\\d+\$"]]
            set schematic [llength [lsearch -all -regexp $devices "^R${letter}_\\d+\$"]]
            krab::test::check {$drawn == $count} "$cell: branch $letter has $drawn drawn units, not $count"
            krab::test::check {$schematic == $count} "$cell: branch $letter has $schematic schematic devices, not $count"
            incr i
        }
        set drawn [llength [lsearch -all -regexp [lmap u $units {lindex $u 0}] {^dummy_\d+$}]]
        set schematic [llength [lsearch -all -regexp $devices {^RDUM_\d+$}]]
        krab::test::check {$drawn == 2 * $dummies} "$cell: $drawn drawn dummies, not [expr {2 * $dummies}]"
        krab::test::check {$schematic == 2 * $dummies} "$cell: $schematic schematic dummies, not [expr {2 * $dummies}]"
        krab::test::check {[llength $units] == [tcl::mathop::+ {*}$counts] + 2 * $dummies} "$cell: [llength $units] units in all"
        puts "# $cell: units per branch [join $counts :], dummies $drawn, in the .mag and the .sch"
    }
}

# Centroid pattern
# The branches of a centroid cell, from the drawn instances, share one centre within a grid step.
krab::test::case resarray_centroid_drawn {
    krab::test::resarray::need r1_r2_rs
    set sums [dict create]
    foreach u [krab::test::resarray::mag_units [krab::test::resarray::file_of r1_r2_rs mag]] {
        lassign $u name cell x
        if {![regexp {^([A-Z])_\d+$} $name -> letter]} continue
        dict lappend sums $letter $x
    }
    set centres {}
    dict for {letter xs} $sums { lappend centres [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}] }
    set spread [expr {[tcl::mathfunc::max {*}$centres] - [tcl::mathfunc::min {*}$centres]}]
    krab::test::check {$spread < 0.005} "r1_r2_rs: branch centres [join $centres {, }] spread $spread um"
}

# Same bytes
# The same call again in this session, and in a second Magic into a new folder. A PCell unit's
# .mag names its GDS by path, so that line is compared with the folder's path put back.
krab::test::case resarray_same_bytes {
    set kit $krab::test::resarray::kit
    set build $krab::test::resarray::build
    set cell mixed
    krab::test::resarray::need $cell
    set unit [lindex [krab::test::resarray::mag_units [krab::test::resarray::file_of $cell mag]] 0 1]
    set files [list mag/$cell.mag xschem/$cell.sym xschem/$cell.sch mag/$unit.mag]
    if {[file exists [file join $build $kit mag $unit.gds]]} { lappend files mag/$unit.gds }
    set first {}
    foreach rel $files { lappend first $rel [krab::test::read_file [file join $build $kit $rel]] }

    # Call again in this session
    uplevel #0 [dict get $krab::test::resarray::calls $cell]
    foreach {rel data} $first {
        krab::test::check {[krab::test::read_file [file join $build $kit $rel]] eq $data} "$rel differs after the second call"
    }

    # Call in a second Magic
    set second [file join $krab::test::resarray::tmp build_second]
    file delete -force $second
    set script "source [list [file join $krab::test::resarray::root prims resarray.tcl]]\n"
    append script "set krab::build [list $second]\n[dict get $krab::test::resarray::calls $cell]"
    krab::test::magic_run $kit [file join $krab::test::resarray::tmp second.tcl] $script "the second Magic"
    foreach {rel data} $first {
        set other [krab::test::read_file [file join $second $kit $rel]]
        set other [string map [list $second $build] $other]
        krab::test::check {$other eq $data} "$rel differs between the two Magic runs"
    }
    puts "# same bytes twice in one session and in a second Magic: [join $files {, }]"
}

# Resistance per branch
# A series branch of n units has n times the unit's resistance and a parallel one 1/n of it, in
# ngspice on Magic's extraction, within 1 %, which a unit more or less or a swapped branch misses.
krab::test::case resarray_branch_resistance {
    set dir [file join $krab::test::resarray::tmp extracted]
    set cases {mixed {3 2 1} {series parallel series} r1_r2_rs {4 18 6} {series series series} parallel_4 {4 1} {parallel parallel}}
    set cells {one_unit}
    foreach {cell counts connect} $cases { lappend cells $cell }
    foreach cell $cells { krab::test::resarray::need $cell }
    krab::test::resarray::extract $cells $dir
    set unit [lindex [krab::test::resarray::branch_ohms one_unit 1 $dir] 0]
    puts "# one unit: [format %.1f $unit] ohm"
    foreach {cell counts connect} $cases {
        set ohms [krab::test::resarray::branch_ohms $cell [llength $counts] $dir]
        set i 0
        foreach r $ohms n $counts c $connect {
            set letter [krab::letter $i]
            incr i
            set want [expr {$c eq "series" ? $n * $unit : $unit / $n}]
            set error [expr {($r / $want - 1) * 100}]
            puts "# $cell branch $letter, $n units in $c: [format %.1f $r] ohm, [format %+.4f $error] % from [format %.1f $want]"
            krab::test::check {abs($error) < 1} "$cell branch $letter: [format %.1f $r] ohm, [format %.2f $error] % from $n units in $c"
        }
    }
}

# The check of the branch resistance on a branch one unit short
# The edited netlist drops one unit of branch A of mixed, joining its two ends, which the 1 % must catch.
krab::test::case resarray_branch_resistance_catches_a_unit {
    set dir [file join $krab::test::resarray::tmp extracted]
    set file [file join $dir mixed.spice]
    krab::test::check {[file exists $file]} "no extracted netlist of mixed (resarray_branch_resistance runs first)"
    set unit [lindex [krab::test::resarray::branch_ohms one_unit 1 $dir] 0]
    set lines [split [krab::test::read_file $file] \n]
    set before [lindex [krab::test::resarray::branch_ohms mixed 3 $dir] 0]

    # Short one unit of branch A
    # A unit between two inner nodes of branch A is replaced by a wire of 1 mohm.
    set shorted 0
    set edited {}
    foreach line $lines {
        if {!$shorted && [regexp {^(X\S+) (\S+) (\S+) (\S+) } $line -> name a b body] && $a ne $b
            && [string match *#* $a] && [string match *#* $b]} {
            lappend edited "R$name $a $b 1e-3"
            set shorted 1
            continue
        }
        lappend edited $line
    }
    krab::test::check {$shorted} "no unit between two inner nodes in mixed.spice"
    set copy [file join $dir short]
    file mkdir $copy
    set f [open [file join $copy mixed.spice] w]; puts -nonewline $f [join $edited \n]; close $f
    file copy -force [file join $dir one_unit.spice] $copy
    set after [lindex [krab::test::resarray::branch_ohms mixed 3 $copy] 0]
    set error [expr {($after / (3 * $unit) - 1) * 100}]
    puts "# mixed branch A with one unit shorted: [format %.1f $after] ohm, [format %+.2f $error] % from 3 units"
    krab::test::check {abs($error) >= 1} "one unit short is within 1 % ($error %)"
    krab::test::check {abs($before / (3 * $unit) - 1) < 0.01} "the unedited branch A is not within 1 %"
}

# Six writes of the kit's rhigh PCell at once
# The kit's PCell library writes its preprocessed modules under fixed names in the temporary
# folder on loading, so runs at once broke each other until each got a folder of its own. Each
# write must exit 0 and give the bytes of the first.
krab::test::case_on sg13g2 resarray_pcell_writes_at_once {
    set dir [file join $krab::test::resarray::tmp pcell_at_once]
    file mkdir $dir
    set python_exe python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} { set python_exe $::env(PYTHON_EXE) }
    set script [file join $krab::test::resarray::root prims kit sg13g2_pcell.py]
    set runs {}
    for {set k 1} {$k <= 6} {incr k} {
        lappend runs "'$python_exe' '$script' rhigh rhigh_w1_l10 '$dir/run$k.gds' w=1u l=10u b=0 > '$dir/run$k.out' 2>&1; echo \$? > '$dir/run$k.rc'"
    }
    lassign [krab::test::exit_output [list sh -c "[join [lmap run $runs {string cat "($run) &"}] { }] wait"]] code output
    krab::test::check {$code == 0} "the six writes did not run: $output"
    set first [krab::test::read_file [file join $dir run1.gds]]
    for {set k 1} {$k <= 6} {incr k} {
        set rc [string trim [krab::test::read_file [file join $dir run$k.rc]]]
        puts "  write $k: exit $rc"
        krab::test::check {$rc eq "0"} "write $k exited $rc: [krab::test::read_file [file join $dir run$k.out]]"
        krab::test::check {[krab::test::read_file [file join $dir run$k.gds]] eq $first} "write $k gave other bytes than write 1"
    }
}

# Restore the build folder
set krab::build $krab::test::resarray::saved_build
file delete -force $krab::test::resarray::tmp
