# Random draw tests

namespace eval krab::test::draw {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root prims draw draw.py]
    variable cases [file join $root tests cases draw]
    variable tmp [krab::test::scratch draw]

    # Ranges of each profile
    # table is the option tables' ranges.
    variable profiles {
        table {
            w_max 50  l_max 20  ring_max 5  nf {1 16}  units {1 16}  dummies {0 2}  rows {1 2}
            branches {2 8}  step {1 50}  pair_ratio {1 50}
        }
        small {
            w_max 10  l_max 4  ring_max 5  nf {1 8}  units {1 4}  dummies {0 2}  rows {1 2}
            branches {2 4}  step {1 8}  pair_ratio {1 16}
        }
    }
    variable options {
        mirror {device w l nf ratio units pattern rows dummies diode ring}
        pair   {device w l nf units ratio pattern rows dummies share ring}
    }

    # Read the kit adapter in an interpreter of its own
    variable kit [interp create]
    $kit eval [list source [file join $root prims kit sky130.tcl]]
    variable roles [$kit eval {set ::krab::kit::sky130::mos}]
    variable ring_min [$kit eval {dict get $::krab::kit::sky130::rules ring_min}]
    interp delete $kit
}

# Run draw.py
# Returns {exit output}, with stderr in the output. Only a run of python3 that exits counts, so a
# missing python3 raises an error.
proc krab::test::draw::run {arguments} {
    variable script
    lassign [krab::test::exit_output [list python3 $script {*}$arguments]] code output
    set lines [split $output \n]
    puts "  draw.py [join [lrange $arguments 0 3]]: exit $code, [llength $lines] lines, [string range [lindex $lines 0] 0 99]"
    return [list $code $output]
}

# Expect a run that passes
proc krab::test::draw::passes {arguments} {
    lassign [run $arguments] code output
    krab::test::check {$code == 0} "draw.py exited $code: [string range $output 0 400]"
    return $output
}

# Expect a failure with its message
proc krab::test::draw::fails {arguments pattern} {
    lassign [run $arguments] code output
    krab::test::check {$code != 0} "draw.py exited 0 and printed: [string range $output 0 400]"
    krab::test::check {[string match "draw: $pattern" $output]} "expected 'draw: $pattern', got: $output"
}

# Sets as a list of {number generator cell options}
proc krab::test::draw::sets {seed count {profile table}} {
    set sets {}
    foreach line [split [passes [list sample $seed $count $profile]] \n] {
        set words [split $line " "]
        set number [lindex $words 0]
        set generator [lindex $words 1]
        krab::test::check {[lrange $words 2 3] eq [list krab::$generator sky130]} "not a command line: $line"
        set options [lrange $words 5 end]
        krab::test::check {[llength $options] % 2 == 0} "an option without a value: $line"
        set values [dict create]
        foreach {option value} $options { dict set values [string range $option 1 end] $value }
        lappend sets [list $number $generator [lindex $words 4] $values]
    }
    return $sets
}

# Test a length: within the range and on the grid
proc krab::test::draw::length {name value low high grid_nm} {
    krab::test::check {[string is double -strict $value]} "-$name '$value' is not a number"
    krab::test::check {$value >= $low - 1e-9 && $value <= $high + 1e-9} "-$name $value is outside $low to $high"
    set nm [expr {$value * 1000}]
    krab::test::check {abs($nm - round($nm)) < 1e-6 && round($nm) % $grid_nm == 0} \
        "-$name $value is not on the [expr {$grid_nm / 1000.0}] um grid"
}

# Test a count within a range
proc krab::test::draw::count {name value range} {
    lassign $range low high
    krab::test::check {[string is integer -strict $value] && $value >= $low && $value <= $high} \
        "-$name $value is outside $low to $high"
}

# Sampler
krab::test::case draw_same_seed_same_sets {
    set krab::test::draw::first [krab::test::draw::passes {sample 5 100}]
    krab::test::check {$krab::test::draw::first eq [krab::test::draw::passes {sample 5 100}]} \
        "seed 5 gave other sets the second time"
    krab::test::check {$krab::test::draw::first ne [krab::test::draw::passes {sample 6 100}]} \
        "seeds 5 and 6 gave the same sets"
    krab::test::check {[string first [krab::test::draw::passes {sample 5 99}] $krab::test::draw::first] == 0} \
        "the first 99 sets of seed 5 differ when 100 are drawn"
}

# Test every set of a profile
# The sets are kept for the case of the range ends.
proc krab::test::draw::in_range {profile} {
    variable profiles; variable options; variable roles; variable ring_min; variable drawn
    set ranges [dict get $profiles $profile]
    set prefix [expr {$profile eq "table" ? "draw" : "draw_$profile"}]
    dict set drawn $profile [sets 12 2000 $profile]
    set number 0
    foreach set [dict get $drawn $profile] {
        lassign $set n generator cell values
        incr number
        krab::test::check {$n == $number} "set $n is numbered out of turn"
        krab::test::check {$generator eq [expr {$number % 2 ? "mirror" : "pair"}]} "set $n is a $generator"
        krab::test::check {$cell eq [format %s_12_%02d $prefix $number]} "set $n is named $cell"
        krab::test::check {[dict keys $values] eq [dict get $options $generator]} \
            "set $n has the options [dict keys $values]"
        set role [dict get $values device]
        krab::test::check {[dict exists $roles $role]} "set $n: -device $role is no role of the adapter"
        length w [dict get $values w] [dict get $roles $role wmin] [dict get $ranges w_max] 10
        length l [dict get $values l] [dict get $roles $role lmin] [dict get $ranges l_max] 10
        length ring [dict get $values ring] $ring_min [dict get $ranges ring_max] 5
        foreach name {nf units dummies} { count $name [dict get $values $name] [dict get $ranges $name] }
        set pattern [dict get $values pattern]
        krab::test::check {$pattern in {interdigitated centroid}} "set $n: -pattern $pattern"
        if {$pattern eq "interdigitated"} {
            krab::test::check {[dict get $values rows] eq "1"} "set $n: interdigitated with -rows [dict get $values rows]"
        } else {
            count rows [dict get $values rows] [dict get $ranges rows]
        }
        if {$generator eq "mirror"} {
            set steps [split [dict get $values ratio] :]
            count branches [llength $steps] [dict get $ranges branches]
            foreach step $steps { count ratio $step [dict get $ranges step] }
            krab::test::check {[dict get $values diode] in {0 1}} "set $n: -diode [dict get $values diode]"
        } else {
            count ratio [dict get $values ratio] [dict get $ranges pair_ratio]
            krab::test::check {[dict get $values share] in {source gate}} "set $n: -share [dict get $values share]"
        }
    }
}
foreach profile {table small} {
    krab::test::case draw_values_in_range_and_on_grid_$profile [list krab::test::draw::in_range $profile]
}

# Each end of each range is drawn
# The 2000 sets of the case above give the counts and choices. The lengths have thousands of steps,
# so each is drawn alone 30000 times.
proc krab::test::draw::ends_reached {profile} {
    variable profiles; variable roles; variable ring_min; variable drawn
    set ranges [dict get $profiles $profile]
    if {![info exists drawn] || ![dict exists $drawn $profile]} { dict set drawn $profile [sets 12 2000 $profile] }
    set seen [dict create]
    foreach set [dict get $drawn $profile] {
        lassign $set n generator cell values
        dict for {name value} $values {
            if {$name eq "ratio" && $generator eq "mirror"} {
                set steps [split $value :]
                dict lappend seen branches [llength $steps]
                foreach step $steps { dict lappend seen step $step }
            } elseif {$name eq "ratio"} {
                dict lappend seen pair_ratio $value
            } elseif {$name eq "rows" && [dict get $values pattern] eq "centroid"} {
                dict lappend seen rows $value
            } elseif {$name ni {w l ring rows}} {
                dict lappend seen $name $value
            }
        }
    }
    foreach name {nf units dummies rows branches step pair_ratio} {
        foreach end [dict get $ranges $name] {
            krab::test::check {$end in [dict get $seen $name]} "no set has $name $end"
        }
    }
    foreach {name values} [list device [dict keys $roles] pattern {interdigitated centroid} diode {0 1} share {source gate}] {
        foreach value $values {
            krab::test::check {$value in [dict get $seen $name]} "no set has -$name $value"
        }
    }

    # Draw the lengths alone
    set lines [split [krab::test::draw::passes [list values 13 30000 $profile]] \n]
    set ends [dict create ring [list $ring_min [dict get $ranges ring_max]]]
    dict for {role values} $roles {
        dict set ends "w $role" [list [dict get $values wmin] [dict get $ranges w_max]]
        dict set ends "l $role" [list [dict get $values lmin] [dict get $ranges l_max]]
    }
    krab::test::check {[llength $lines] == [dict size $ends]} "[llength $lines] lines, not [dict size $ends]"
    foreach line $lines {
        set words [split $line " "]
        set what [lindex $words 0]
        set values [lrange $words 1 end]
        if {$what ne "ring"} {
            set what [lrange $words 0 1]
            set values [lrange $words 2 end]
        }
        krab::test::check {[dict exists $ends $what]} "a line of no length: [string range $line 0 40]"
        krab::test::check {[llength $values] == 30000} "$what: [llength $values] values, not 30000"
        lassign [dict get $ends $what] low high
        set least [tcl::mathfunc::min {*}$values]
        set most [tcl::mathfunc::max {*}$values]
        krab::test::check {abs($least - $low) < 1e-9 && abs($most - $high) < 1e-9} \
            "$what: from $least to $most, not $low to $high"
        dict unset ends $what
    }
}
foreach profile {table small} {
    krab::test::case draw_range_ends_reached_$profile [list krab::test::draw::ends_reached $profile]
}

krab::test::case draw_bad_arguments_fail {
    krab::test::draw::fails {} "usage: *"
    krab::test::draw::fails {sample -1 3} "SEED '-1' is not a whole number of at least 0"
    krab::test::draw::fails {sample 1 0} "COUNT '0' is not a whole number of at least 1"
    krab::test::draw::fails {values 1 5 w} "PROFILE 'w' is not one of: table, small"
    krab::test::draw::fails {sample 1 5 Small} "PROFILE 'Small' is not one of: table, small"
    krab::test::draw::fails {run 1 5 big} "PROFILE 'big' is not one of: table, small"
    krab::test::draw::fails {sample 1 5 small extra} "usage: *"
}

# The table profile is the default
krab::test::case draw_table_profile_default {
    krab::test::check {[krab::test::draw::passes {sample 4 20}] eq [krab::test::draw::passes {sample 4 20 table}]} \
        "seed 4 gives other sets with the profile table named"
    krab::test::check {[krab::test::draw::passes {sample 4 20}] ne [krab::test::draw::passes {sample 4 20 small}]} \
        "seed 4 gives the same sets in both profiles"
}

# Report reader
# Copy the fixture to a scratch file with string map edits
proc krab::test::draw::report {name {edits {}}} {
    variable tmp
    variable cases
    set path [file join $tmp $name.json]
    set f [open $path wb]
    puts -nonewline $f [string map $edits [krab::test::read_file [file join $cases report.json]]]
    close $f
    return $path
}

# Expect these outcome lines
proc krab::test::draw::outcomes {path cells lines} {
    set printed [passes [concat read [list $path] $cells]]
    krab::test::check {$printed eq [join $lines \n]} "expected:\n[join $lines \n]\ngot:\n$printed"
}

# A clean cell, a DRC failure, an LVS failure, both, and an error item
krab::test::case draw_report_outcomes {
    krab::test::draw::outcomes [krab::test::draw::report outcomes] {draw_3_01 draw_3_02 draw_3_03 draw_3_04 draw_3_10} {
        "draw_3_01: clean"
        "draw_3_02: drc: LU.3 (Magic, 78), met1.2 (KLayout, 4)"
        "draw_3_03: lvs: XMD1_0_1 is nfet_01v8 W=6 L=1 in the schematic and W=8 L=1 in the layout"
        "draw_3_04: drc: nsd.2 (KLayout, 1); lvs: port_order: the .subckt line has D0 D1 S B"
        "draw_3_10: error: lvs: netgen ended without a verdict"
    }
}

krab::test::case draw_report_missing_cell_fails {
    krab::test::draw::fails [list read [krab::test::draw::report missing_cell] draw_3_01 draw_3_05] \
        "*missing_cell.json: no drc item of draw_3_05"
}

krab::test::case draw_report_cell_missing_from_lvs_fails {
    krab::test::draw::fails [list read [krab::test::draw::report missing_lvs {{"name": "draw_3_01", "status": "pass", "text": "5 devices} {"name": "draw_3_09", "status": "pass", "text": "5 devices}}] \
        draw_3_01] "*missing_lvs.json: no lvs item of draw_3_01"
}

krab::test::case draw_report_prefix_of_a_cell_fails {
    krab::test::draw::fails [list read [krab::test::draw::report prefix] draw_3_10 draw_3_1] \
        "*prefix.json: no drc item of draw_3_1"
}

krab::test::case draw_report_missing_file_fails {
    krab::test::draw::fails [list read [file join $krab::test::draw::tmp nosuch.json] draw_3_01] \
        "*nosuch.json: *No such file*"
}

krab::test::case draw_report_garbled_fails {
    krab::test::draw::fails [list read [krab::test::draw::report garbled {{"items": [} {"items": }}] draw_3_01] \
        "*garbled.json: *"
}

krab::test::case draw_report_no_lvs_check_fails {
    krab::test::draw::fails [list read [krab::test::draw::report no_lvs {{"lvs": } {"pex": }}] draw_3_01] \
        "*no_lvs.json: no lvs check with items *"
}

# A check that could not run
# The draw signs off each cell alone, so the check's item "run" is that cell's error. In a report of
# several cells it belongs to none, and the reader fails.
krab::test::case draw_report_check_not_run_one_cell {
    krab::test::draw::outcomes [krab::test::draw::report check_not_run_one {{"name": "draw_3_10", "status": "pass", "text": "no violation"} {"name": "run", "status": "error", "text": "magic had not finished after 60 minutes"}}] {draw_3_10} {
        "draw_3_10: error: drc: magic had not finished after 60 minutes; lvs: netgen ended without a verdict"
    }
}

krab::test::case draw_report_check_not_run_cells_fails {
    krab::test::draw::fails [list read [krab::test::draw::report check_not_run {{"name": "draw_3_10", "status": "pass", "text": "no violation"} {"name": "run", "status": "error", "text": "magic had not finished after 60 minutes"}}] draw_3_01 draw_3_10] \
        "*check_not_run.json: signoff's drc check could not run: magic had not finished after 60 minutes"
}

krab::test::case draw_report_unknown_status_fails {
    krab::test::draw::fails [list read [krab::test::draw::report unknown_status {{"status": "error"} {"status": "skipped"}}] draw_3_01] \
        "*unknown_status.json: lvs item draw_3_10 has the status 'skipped'"
}

krab::test::case draw_report_drc_text_unread_fails {
    krab::test::draw::fails [list read [krab::test::draw::report drc_text {{"Magic: 78 of} {"Magic: many of}}] draw_3_02] \
        "*drc_text.json: drc item draw_3_02/LU.3 is not a rule with a count: *"
}

# Outcome lines of a Magic run
# A refusal names an option or the row length; any other error of a generator is counted as a failure.
krab::test::case draw_outcome_lines {
    foreach {line want} {
        {drawn 0 0 163.52 19.6}                                  {drawn: 163.52 by 19.6 um}
        {raised option -w: 0.445 is not on the 0.01 um grid}     {refused: option -w: 0.445 is not on the 0.01 um grid}
        {raised row length: a row of 37 units is 6190.84 um long} {refused: row length: a row of 37 units is 6190.84 um long}
        {raised unit_array: rows of unequal length}              {error: unit_array: rows of unequal length}
        {raised row lengths differ}                              {error: row lengths differ}
    } {
        set output [krab::test::draw::passes [list outcome $line]]
        krab::test::check {$output eq $want} "'$line' is counted as '$output', expected '$want'"
    }
}
krab::test::case draw_outcome_garbled_fails {
    krab::test::draw::fails {outcome {drawn 0 0 wide 5}} "the outcome holds a line that is not understood: 'drawn 0 0 wide 5'"
    krab::test::draw::fails {outcome {}} "the outcome holds a line that is not understood: ''"
    krab::test::draw::fails {outcome {broken no kit.tcl}} "Magic could not load the generators: no kit.tcl"
}

# Remove the scratch folder
file delete -force $krab::test::draw::tmp
