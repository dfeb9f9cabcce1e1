# Shared parts of the bench tests (tests/test_mirror_bench.tcl, tests/test_pair_bench.tcl): a gallery
# bench netlisted by xschem against device-less symbols with the cells' port lists, and one ngspice
# run of it on ideal stand-ins. xschem and ngspice must be on PATH (a check that can't run fails).
# (prims/xschem.tcl is sourced only when no other test file has: sourcing it again resets its variables)
if {[info commands krab::xschem::write] eq ""} {
    source [file join [file dirname [file normalize [info script]]] .. prims xschem.tcl]
}
namespace eval krab::test::bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# netlist TB CELLS TMP: prims/bench/TB.sch netlisted with the sky130 xschemrc into TMP, where CELLS
# (a dict cell -> ports) are written as device-less symbols; returns the deck without its title
# line and without the .subckt copies of CELLS that xschem appends (as signoff drops a deck's own
# cells).
proc krab::test::bench::netlist {tb cells tmp} {
    variable root
    foreach tool {xschem ngspice} {
        if {[auto_execok $tool] eq ""} { error "$tool is not on PATH: the bench $tb cannot be checked" }
    }
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set lib [file join $tmp symbols]
    file mkdir $lib
    dict for {cell ports} $cells { krab::xschem::write $lib $cell $ports {} }
    set home [file join $tmp home]
    file mkdir [file join $home .xschem]
    set saved {}
    foreach v {HOME PDK XSCHEM_USER_LIBRARY_PATH} { if {[info exists ::env($v)]} { dict set saved $v $::env($v) } }
    set ::env(HOME) $home
    set ::env(PDK) sky130A
    set ::env(XSCHEM_USER_LIBRARY_PATH) $lib
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    set failed [catch {exec xschem -n -s -q -x --rcfile $rc --tcl {set undo_type memory} -o $tmp \
                           -N $tb.spice [file join $root prims bench $tb.sch] 2>@1} msg]
    foreach v {HOME PDK XSCHEM_USER_LIBRARY_PATH} {
        if {[dict exists $saved $v]} { set ::env($v) [dict get $saved $v] } else { unset ::env($v) }
    }
    if {$failed} { error "xschem failed on the bench: $msg" }
    set file [file join $tmp $tb.spice]
    if {![file isfile $file]} { error "xschem wrote no bench deck: $msg" }
    set text [krab::test::read_file $file]
    if {[string match "*IS MISSING*" $text]} { error "xschem did not find a symbol of the bench:\n$text" }
    set out {}
    set in_cell 0
    foreach l [lrange [split $text \n] 1 end] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> name] && [dict exists $cells $name]} { set in_cell 1 }
        if {!$in_cell} { lappend out $l }
        if {$in_cell && [regexp -nocase {^\.ends} $l]} { set in_cell 0 }
    }
    return [join $out \n]
}

# run DIR TITLE PARAMS FIXTURE BODY: writes DIR/deck.spice (a title line, .param vdd=1.8 and PARAMS
# (a dict), the stand-ins' file FIXTURE unless it is "", BODY) and runs ngspice on it; returns a dict
# of every printed 'name = number'. Figures printed without a number are left out.
proc krab::test::bench::run {dir title params fixture body} {
    file mkdir $dir
    set deck "* $title\n.param vdd=1.8"
    dict for {k v} $params { append deck " $k=$v" }
    append deck \n
    if {$fixture ne ""} { append deck ".include $fixture\n" }
    append deck $body \n
    set f [open [file join $dir deck.spice] w]
    puts -nonewline $f $deck
    close $f
    catch {exec ngspice -b [file join $dir deck.spice] 2>@1} log
    set figures {}
    foreach l [split $log \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)\s*$} $l -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}
