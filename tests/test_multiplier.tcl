# Tests of the multiplier rule on the project's netlists

namespace eval krab::test::multiplier {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases multiplier]
    variable tmp [krab::test::scratch multiplier]
}

# Show a path relative to the repository
proc krab::test::multiplier::shown {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Split a line into words
# Quotes and braces keep their spaces, so an expression such as ad='W/nf * 0.29' is one word. A
# quote or brace left open raises an error.
proc krab::test::multiplier::words {line} {
    set word {(?:[^\s'"{}]+|'[^']*'|"[^"]*"|\{[^{}]*\})+}
    set words [regexp -all -inline $word $line]
    regsub -all $word $line {} rest
    if {[string trim $rest] ne ""} { error "a quote or brace left open" }
    return $words
}

# Read the words of an X line
# Returns a dict of where, instance, subckt (the last word before the parameters) and m (its m=
# and mult= parameters, any case, each as key=value with the key in lower case).
proc krab::test::multiplier::xline {where words} {
    set instance [lindex $words 0]
    set subckt ""
    set m {}
    set in_params 0
    foreach word [lrange $words 1 end] {
        if {[string equal -nocase $word params:]} {
            set in_params 1
            continue
        }
        if {[string first = $word] < 0} {
            if {$in_params} { error "$where: the word '$word' after the parameters of $instance" }
            set subckt $word
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_.]*)=(.+)$} $word -> key value]} {
            error "$where: an unparsed parameter '$word' of $instance"
        }
        set in_params 1
        if {[string tolower $key] in {m mult}} { lappend m [string tolower $key]=$value }
    }
    if {$subckt eq ""} { error "$where: the X instance $instance names no subcircuit" }
    return [dict create where $where instance $instance subckt $subckt m $m]
}

# Kit folder, normalized, or ""
proc krab::test::multiplier::kit_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { return "" }
    return [file normalize $::env(PDK_ROOT)]
}

# Resolve the file of an .include or .lib line
# ngspice expands $NAME and ${NAME} from the environment, and looks for a relative file beside
# the file that includes it, then in the signoff run's source path, the repository. Raises an
# error for an unset variable or a file that does not exist.
proc krab::test::multiplier::include_path {where from name} {
    variable root
    set name [string trim $name {"'}]
    foreach {match braced bare} [regexp -all -inline {\$(?:\{(\w+)\}|(\w+))} $name] {
        set variable [expr {$braced ne "" ? $braced : $bare}]
        if {![info exists ::env($variable)]} { error "$where: the file $name names \$$variable, which is not set" }
    }
    set expanded [subst -nobackslashes -nocommands [regsub -all {\$\{?(\w+)\}?} $name {$::env(\1)}]]
    if {[file pathtype $expanded] eq "absolute"} {
        set places [list $expanded]
    } else {
        set places [list [file join [file dirname $from] $expanded] [file join $root $expanded]]
    }
    foreach place $places {
        if {[file isfile $place]} { return [file normalize $place] }
    }
    error "$where: the file $name does not exist"
}

# Whether a file lies in the kit's folder
proc krab::test::multiplier::in_kit {path} {
    set kit [kit_root]
    return [expr {$kit ne "" && [string first $kit/ [file normalize $path]] == 0}]
}

# Read a netlist as ngspice does
# Returns a dict of subckts (the names it defines), xlines (one dict per X line, see xline),
# devices (the count of device lines of any kind) and includes (a {where path} per .include).
# ngspice drops comment lines before it joins continuation lines, so a comment between a line and
# its '+' lines does not end it. Every line is read, the first too, so a title line that reads as
# an X line is checked like one.
proc krab::test::multiplier::read_netlist {path} {
    set name [shown $path]
    if {[catch {krab::test::read_file $path} data]} { error "$name: cannot read: $data" }
    if {[regexp {[\x00-\x08\x0e-\x1f\x7f]} $data]} { error "$name: not a text file (control bytes)" }

    # Join continuation lines
    set logical {}
    set number 0
    foreach physical [split [string map [list \r\n \n] $data] \n] {
        incr number
        set text [string trimleft $physical " \t\f\v\r"]
        set first [string index $text 0]
        if {$first in {"" * # $}} continue

        # Strip an end-of-line comment
        # On an .include or .lib line a $ starts a comment only before a space, as $NAME there
        # names a variable of the environment.
        if {[regexp -nocase {^\.(inc|lib)} $text]} {
            regsub {\s(\$(\s|$)|;|//).*$} $text {} text
        } else {
            regsub {\s(\$|;|//).*$} $text {} text
        }
        if {$first eq "+"} {
            if {![llength $logical]} { error "$name:$number: a continuation line with no line before it" }
            lset logical end 1 "[lindex $logical end 1] [string range $text 1 end]"
            continue
        }
        lappend logical [list $number $text]
    }
    if {![llength $logical]} { error "$name: holds no SPICE line" }

    # Read the definitions and the X lines
    set subckts {}
    set open {}
    set in_control 0
    set xlines {}
    set devices 0
    set includes {}
    foreach entry $logical {
        lassign $entry number text
        set where "$name:$number"
        set lower [string tolower $text]
        if {$in_control} {
            if {[regexp {^\.endc\M} $lower]} { set in_control 0 }
            continue
        }
        if {[regexp {^\.control\M} $lower]} {
            set in_control 1
            continue
        }
        if {[catch {words [regsub -all {\s*=\s*} $text =]} words]} {
            error "$where: $words: $text"
        }
        set first [string index $text 0]
        if {$first eq "."} {
            if {[regexp {^\.inc(lude)?\M} $lower]} {
                if {[llength $words] != 2} { error "$where: an .include line that names no file or more than one: $text" }
                lappend includes [list $where [include_path $where $path [lindex $words 1]]]
            } elseif {[regexp {^\.lib\M} $lower]} {
                # A kit's library is the kit's, and the check reads no other library.
                if {[llength $words] != 3} { error "$where: a .lib line that names no file and section: $text" }
                set library [include_path $where $path [lindex $words 1]]
                if {![in_kit $library]} {
                    error "$where: a .lib of [shown $library], a file outside the kit that the check does not read"
                }
            } elseif {[regexp {^\.subckt\M} $lower]} {
                if {[llength $words] < 2} { error "$where: a .subckt line with no name" }
                lappend subckts [lindex $words 1]
                lappend open [lindex $words 1]
            } elseif {[regexp {^\.ends\M} $lower]} {
                if {![llength $open]} { error "$where: a .ends with no .subckt before it" }
                set open [lrange $open 0 end-1]
            } elseif {[regexp {^\.endc\M} $lower]} {
                error "$where: a .endc with no .control before it"
            }
            continue
        }
        if {![string is alpha $first]} { error "$where: an unparsed line: $text" }
        incr devices
        if {$first in {x X}} { lappend xlines [xline $where $words] }
    }
    if {[llength $open]} { error "$name: no .ends after .subckt [lindex $open end]" }
    if {$in_control} { error "$name: no .endc after .control" }
    return [dict create subckts $subckts xlines $xlines devices $devices includes $includes]
}

# Read a netlist and the files it includes
# Appends {path netlist} to the list NETLISTS names, once per file. A file in the kit's folder is
# the kit's, and is not read. CHAIN holds the files that include this one.
proc krab::test::multiplier::read_tree {path netlists_name seen_name {chain {}}} {
    upvar $netlists_name netlists $seen_name seen
    set key [file normalize $path]
    if {$key in $chain} {
        error "an .include loop: [join [lmap file [concat $chain [list $key]] {shown $file}] { includes }]"
    }
    if {[dict exists $seen $key]} return
    dict set seen $key 1
    set netlist [read_netlist $path]
    lappend netlists $path $netlist
    foreach include [dict get $netlist includes] {
        set target [lindex $include 1]
        if {[in_kit $target]} continue
        read_tree $target netlists seen [concat $chain [list $key]]
    }
}

# Check netlists for m= on own subcircuits
# Own subcircuits are the .subckt names that FILES and the files they include define and the names
# in OWN, compared without case as ngspice does. Raises an error naming every X instance of an own
# subcircuit that has an m= or a mult=, and any file that can't be read. Returns a dict of files
# (those read, includes too), xlines, own_instances, kit_m (X lines of other subcircuits with m= or
# mult=), per_file (X lines of each file) and devices_per_file.
proc krab::test::multiplier::check {files {own {}}} {
    if {![llength $files]} { error "no netlist to check" }
    set netlists {}
    set seen {}
    foreach path $files { read_tree $path netlists seen }

    # Collect the own names
    set names {}
    foreach name $own { dict set names [string tolower $name] 1 }
    foreach {path netlist} $netlists {
        foreach name [dict get $netlist subckts] { dict set names [string tolower $name] 1 }
    }

    # Check each X line
    set faults {}
    set stats [dict create files [expr {[llength $netlists] / 2}] xlines 0 own_instances 0 kit_m 0 per_file {} \
        devices_per_file {}]
    foreach {path netlist} $netlists {
        set xlines [dict get $netlist xlines]
        dict set stats per_file $path [llength $xlines]
        dict set stats devices_per_file $path [dict get $netlist devices]
        dict incr stats xlines [llength $xlines]
        foreach x $xlines {
            set m [dict get $x m]
            if {[dict exists $names [string tolower [dict get $x subckt]]]} {
                dict incr stats own_instances
                if {[llength $m]} {
                    lappend faults "[dict get $x where]: X instance [dict get $x instance] has\
                        [join $m ,] on the project's own subcircuit [dict get $x subckt]\
                        (repeat the instance instead)"
                }
            } elseif {[llength $m]} {
                dict incr stats kit_m
            }
        }
    }
    if {[llength $faults]} { error [join $faults \n] }
    return $stats
}

# Check every netlist the project generates
# For each kit with an adapter ROOT/prims/kit/KIT.tcl, BUILD/KIT/netlist/*.spice and
# BUILD/KIT/bench/*.spice. Own subcircuits also include the cell names of the netlists. Fails when
# there is no adapter, or a kit has no netlist or no device line. SG13G2's cells hold M lines of
# the kit's MOS models and no X line, so a device line of any kind counts.
proc krab::test::multiplier::generated {root build} {
    set adapters [lsort [glob -nocomplain -directory [file join $root prims kit] *.tcl]]
    if {![llength $adapters]} { error "no kit adapter in [shown [file join $root prims kit]]" }

    # List each kit's files
    set files {}
    set cells {}
    set kits {}
    foreach adapter $adapters {
        set kit [file rootname [file tail $adapter]]
        set netdir [file join $build $kit netlist]
        set netlists [lsort [glob -nocomplain -directory $netdir *.spice]]
        set benches [lsort [glob -nocomplain -directory [file join $build $kit bench] *.spice]]
        if {![llength $netlists]} {
            error "kit $kit has an adapter ([shown $adapter]) but no netlist in [shown $netdir]\
                (make gallery KIT=$kit writes them)"
        }
        puts "# $kit: [llength $netlists] netlists, [llength $benches] bench decks"
        foreach path $netlists { lappend cells [file rootname [file tail $path]] }
        dict set kits $kit [concat $netlists $benches]
        lappend files {*}$netlists {*}$benches
    }

    # Check all files against all own names
    set stats [check $files $cells]
    dict for {kit paths} $kits {
        set count 0
        foreach path $paths { incr count [dict get $stats devices_per_file $path] }
        if {$count == 0} { error "kit $kit: no device line in its [llength $paths] files" }
    }
    return $stats
}

# Expect a netlist to fail
# PATTERN is a glob of the message. Returns the message.
proc krab::test::multiplier::fails {files pattern {own {}}} {
    set message [krab::test::expect_error [list krab::test::multiplier::check $files $own] $pattern]
    puts "# [join [lmap path $files {file tail $path}] {, }] fails: [lindex [split $message \n] 0]"
    return $message
}

# Expect a netlist to pass
# Returns the check's figures.
proc krab::test::multiplier::passes {files {own {}}} {
    set stats [check $files $own]
    puts "# [join [lmap path $files {file tail $path}] {, }] passes:\
        [dict get $stats xlines] X lines, [dict get $stats own_instances] of own subcircuits,\
        [dict get $stats kit_m] kit devices with m= or mult="
    return $stats
}

# A case input by name
proc krab::test::multiplier::input {name} {
    variable cases
    return [file join $cases $name.spice]
}

krab::test::case multiplier_generated_netlists {
    set repository $krab::test::multiplier::root
    set stats [krab::test::multiplier::generated $repository [file join $repository build]]
    puts "# read [dict get $stats files] files and [dict get $stats xlines] X lines:\
        [dict get $stats own_instances] of own subcircuits, none with m= or mult=,\
        [dict get $stats kit_m] kit devices with m= or mult="
}

krab::test::case multiplier_own_subcircuit_fails {
    set message [krab::test::multiplier::fails [krab::test::multiplier::input own_m2] \
        "*own_m2.spice:4: X instance xn_double has m=2 on the project's own subcircuit nfet_mirror_interdigitated*"]
    krab::test::check {[string first xn_eq $message] < 0} "names the instance without m=: $message"
    krab::test::check {[string first XMD $message] < 0} "names a kit device: $message"

    # Check a cell body
    krab::test::multiplier::fails [krab::test::multiplier::input own_m2_in_subckt] \
        "*own_m2_in_subckt.spice:8: X instance xunit1 has m=2 on the project's own subcircuit nfet_unit*"
}

krab::test::case multiplier_kit_device_passes {
    set stats [krab::test::multiplier::passes [krab::test::multiplier::input kit_m]]
    # xn_eq, three with an end-of-line comment, XMK1, XMK2 and the two cell devices
    krab::test::check {[dict get $stats xlines] == 8} "read [dict get $stats xlines] X lines, not 8"
    krab::test::check {[dict get $stats own_instances] == 4} \
        "read [dict get $stats own_instances] instances of own cells, not 4"
    krab::test::check {[dict get $stats kit_m] == 4} \
        "read [dict get $stats kit_m] kit devices with m=, not 4"
}

krab::test::case multiplier_missing_netlist_fails {
    set scratch $krab::test::multiplier::tmp
    krab::test::multiplier::fails [krab::test::multiplier::input absent] "*absent.spice: cannot read*"
    krab::test::multiplier::fails [list [krab::test::multiplier::input kit_m] \
        [krab::test::multiplier::input absent]] "*absent.spice: cannot read*"
    krab::test::expect_error {krab::test::multiplier::check {}} "no netlist to check"

    # Read a folder as a netlist
    file mkdir [file join $scratch unreadable.spice]
    krab::test::multiplier::fails [file join $scratch unreadable.spice] "*unreadable.spice: cannot read*"

    # Read garbled netlists
    foreach {input_name pattern} {
        garbled_nul                   "*garbled_nul.spice: not a text file*"
        garbled_quote                 "*garbled_quote.spice:2: a quote or brace left open*"
        garbled_continuation_first    "*garbled_continuation_first.spice:2: a continuation line with no line before it*"
        garbled_no_ends               "*garbled_no_ends.spice: no .ends after .subckt nfet_mirror_interdigitated*"
        garbled_ends_alone            "*garbled_ends_alone.spice:3: a .ends with no .subckt before it*"
        garbled_no_subckt_name        "*garbled_no_subckt_name.spice:2: the X instance xn_eq names no subcircuit*"
        garbled_parameter             "*garbled_parameter.spice:2: an unparsed parameter 'm=' of xn_eq*"
        garbled_word_after_parameters "*garbled_word_after_parameters.spice:2: the word 'nfet_mirror_interdigitated' after the parameters of xn_eq*"
        garbled_comments_only         "*garbled_comments_only.spice: holds no SPICE line*"
        garbled_xschem                "*garbled_xschem.spice:2: a quote or brace left open*"
    } {
        krab::test::multiplier::fails [krab::test::multiplier::input $input_name] $pattern
    }
}

krab::test::case multiplier_kit_without_netlist_fails {
    set scratch $krab::test::multiplier::tmp

    # Check a repository with no adapter
    set repository [file join $scratch no_adapter]
    file mkdir [file join $repository prims kit] [file join $repository build]
    krab::test::expect_error [list krab::test::multiplier::generated $repository [file join $repository build]] \
        "no kit adapter in *"

    # Check an adapter with no netlist
    set repository [file join $scratch nokit]
    file mkdir [file join $repository prims kit] [file join $repository build nokit netlist] \
        [file join $repository build nokit bench]
    close [open [file join $repository prims kit nokit.tcl] w]
    file copy [krab::test::multiplier::input kit_m] [file join $repository build nokit bench tb_mirror.spice]
    set message [krab::test::expect_error \
        [list krab::test::multiplier::generated $repository [file join $repository build]] \
        "kit nokit has an adapter (*nokit.tcl) but no netlist in */build/nokit/netlist*"]
    puts "# nokit without netlists fails: $message"

    # Check netlists with no device line
    set netdir [file join $repository build nokit netlist]
    file delete [file join $repository build nokit bench tb_mirror.spice]
    set channel [open [file join $netdir guard_ring.spice] w]
    puts $channel ".subckt guard_ring B\n.ends"
    close $channel
    set message [krab::test::expect_error \
        [list krab::test::multiplier::generated $repository [file join $repository build]] \
        "kit nokit: no device line in its 1 files"]
    puts "# nokit with no device line fails: $message"

    # Check netlists with M lines only, as SG13G2's are
    set channel [open [file join $netdir guard_ring.spice] w]
    puts $channel ".subckt guard_ring D G S B\nMM1 D G S B sg13_lv_nmos w=2u l=1u ng=2 m=1\n.ends"
    close $channel
    set stats [krab::test::multiplier::generated $repository [file join $repository build]]
    krab::test::check {[dict get $stats xlines] == 0} "read [dict get $stats xlines] X lines from M lines"
    puts "# nokit with M lines only passes"

    # Check a generated cell with m= on an own cell
    file copy [krab::test::multiplier::input cell_instance_m2] [file join $netdir nfet_mirror_two.spice]
    file copy [krab::test::multiplier::input own_mult] [file join $netdir nfet_pair_abba.spice]
    set message [krab::test::expect_error \
        [list krab::test::multiplier::generated $repository [file join $repository build]] \
        "*nfet_mirror_two.spice:2: X instance xabba has m=2 on the project's own subcircuit nfet_pair_abba*"]
    puts "# nokit with m= on a cell's instance fails: $message"
}

krab::test::case multiplier_cell_name_is_own {
    set path [krab::test::multiplier::input cell_instance_m2]
    krab::test::multiplier::passes $path
    krab::test::multiplier::fails $path \
        "*cell_instance_m2.spice:2: X instance xabba has m=2 on the project's own subcircuit nfet_pair_abba*" \
        {NFET_PAIR_ABBA}
}

krab::test::case multiplier_continuation_line_fails {
    krab::test::multiplier::fails [krab::test::multiplier::input continuation_m2] \
        "*continuation_m2.spice:2: X instance xn_eq has m=2 on the project's own subcircuit nfet_mirror_interdigitated*"
}

krab::test::case multiplier_upper_case_fails {
    set message [krab::test::multiplier::fails [krab::test::multiplier::input upper_m] \
        "*upper_m.spice:2: X instance xn_lower has m=2 on the project's own subcircuit nfet_mirror_interdigitated*"]
    krab::test::check {[string match "*upper_m.spice:3: X instance XN_UPPER has m=2 on the project's own subcircuit NFET_MIRROR_INTERDIGITATED*" $message]} \
        "does not name XN_UPPER: $message"
}

krab::test::case multiplier_spaced_equals_fails {
    set message [krab::test::multiplier::fails [krab::test::multiplier::input spaced_equals] \
        "*spaced_equals.spice:2: X instance xn_both has m=2 *"]
    foreach {line instance} {3 xn_before 4 xn_after} {
        krab::test::check {[string match "*spaced_equals.spice:$line: X instance $instance has m=2 *" $message]} \
            "does not name $instance: $message"
    }
}

krab::test::case multiplier_m1_fails {
    krab::test::multiplier::fails [krab::test::multiplier::input own_m1] \
        "*own_m1.spice:2: X instance xn_eq has m=1 on the project's own subcircuit nfet_mirror_interdigitated*"
}

krab::test::case multiplier_inline_comment_fails {
    krab::test::multiplier::fails [krab::test::multiplier::input inline_comment_m2] \
        "*inline_comment_m2.spice:2: X instance xn_eq has m=2 on the project's own subcircuit nfet_mirror_interdigitated*"
}

krab::test::case multiplier_mult_fails {
    set message [krab::test::multiplier::fails [krab::test::multiplier::input own_mult] \
        "*own_mult.spice:2: X instance xn_mult has mult=2 on the project's own subcircuit nfet_mirror_interdigitated*"]
    krab::test::check {[string first XMK1 $message] < 0} "names the kit device XMK1: $message"
    krab::test::check {[llength [split $message \n]] == 1} "names more than xn_mult: $message"
}

krab::test::case multiplier_kit_mult_passes {
    set stats [krab::test::multiplier::passes [krab::test::multiplier::input kit_mult]]
    # XMK1 has mult= only, XMK2 Mult= and m=, the cell device XMD0_0_1 m=1
    krab::test::check {[dict get $stats own_instances] == 1 && [dict get $stats kit_m] == 3} \
        "read [dict get $stats own_instances] own instances and [dict get $stats kit_m] kit m= or mult=, not 1 and 3"
}

krab::test::case multiplier_include_fails {
    set message [krab::test::multiplier::fails [krab::test::multiplier::input include_own_m2] \
        "*included_own_m2.spice:3: X instance xn_double has m=2 on the project's own subcircuit nfet_mirror_interdigitated*"]
    krab::test::check {[string match "*include_own_m2.spice:3: X instance xunit_double has mult=2 on the project's own subcircuit nfet_unit*" $message]} \
        "does not name xunit_double, an instance of a cell that the included file defines: $message"
    krab::test::check {[string first xn_eq $message] < 0} "names the instance without m=: $message"
}

krab::test::case multiplier_include_kit_passes {
    set stats [krab::test::multiplier::passes [krab::test::multiplier::input include_kit]]
    # The kit's files are not read, so XMK1's subcircuit is a kit device and xn_eq's an own one.
    krab::test::check {[dict get $stats files] == 2} "read [dict get $stats files] files, not the case and its include"
    krab::test::check {[dict get $stats own_instances] == 2 && [dict get $stats kit_m] == 2} \
        "read [dict get $stats own_instances] own instances and [dict get $stats kit_m] kit m= or mult=, not 2 and 2"
}

krab::test::case multiplier_include_missing_fails {
    krab::test::multiplier::fails [krab::test::multiplier::input include_missing] \
        "*include_missing.spice:2: the file included_absent.spice does not exist"
    krab::test::multiplier::fails [krab::test::multiplier::input include_kit_missing] \
        "*include_kit_missing.spice:2: the file \$PDK_ROOT/sky130A/libs.tech/combined/absent.spice does not exist"
    krab::test::multiplier::fails [krab::test::multiplier::input include_unset_variable] \
        "*include_unset_variable.spice:2: the file \$KRAB_UNSET_FOLDER/kit_m.spice names \$KRAB_UNSET_FOLDER, which is not set"
    krab::test::multiplier::fails [krab::test::multiplier::input include_no_file] \
        "*include_no_file.spice:2: an .include line that names no file or more than one: .include"
}

krab::test::case multiplier_include_loop_fails {
    krab::test::multiplier::fails [krab::test::multiplier::input include_loop] \
        "an .include loop: tests/cases/multiplier/include_loop.spice includes tests/cases/multiplier/include_loop.spice"
}

krab::test::case multiplier_own_library_fails {
    krab::test::multiplier::fails [krab::test::multiplier::input lib_own] \
        "*lib_own.spice:2: a .lib of tests/cases/multiplier/included_own_m2.spice, a file outside the kit that the check does not read"
}

krab::test::case multiplier_own_prefix_of_kit_fails {
    set message [krab::test::multiplier::fails [krab::test::multiplier::input own_prefix_of_kit] \
        "*own_prefix_of_kit.spice:3: X instance xshort has m=2 on the project's own subcircuit sky130_fd_pr__nfet *"]
    krab::test::check {[string first XMK1 $message] < 0} "names the kit device XMK1: $message"
}

krab::test::case multiplier_kit_prefix_of_own_fails {
    set message [krab::test::multiplier::fails [krab::test::multiplier::input kit_prefix_of_own] \
        "*kit_prefix_of_own.spice:3: X instance xlong has m=2 on the project's own subcircuit sky130_fd_pr__nfet_01v8_unit *"]
    krab::test::check {[string first XMK1 $message] < 0} "names the kit device XMK1: $message"
}

krab::test::case multiplier_prefix_names_kit_m_passes {
    set stats [krab::test::multiplier::passes [krab::test::multiplier::input prefix_names_kit_m]]
    krab::test::check {[dict get $stats own_instances] == 2 && [dict get $stats kit_m] == 3} \
        "read [dict get $stats own_instances] own instances and [dict get $stats kit_m] kit m=, not 2 and 3"
}
