# Shared parts of the bench tests (tests/test_mirror_bench.tcl, tests/test_pair_bench.tcl): a gallery
# bench netlisted by prims/netlist.sh --bench against device-less symbols with the cells' port lists, and one ngspice
# run of it on ideal stand-ins. xschem and ngspice must be on PATH (a check that can't run fails).
# (prims/xschem.tcl is sourced only when no other test file has: sourcing it again resets its variables)
if {[info commands krab::xschem::write] eq ""} {
    source [file join [file dirname [file normalize [info script]]] .. prims xschem.tcl]
}
namespace eval krab::test::bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# netlist TB CELLS TMP: prims/bench/TB.sch netlisted by `prims/netlist.sh --bench sky130 TB` with
# TMP as its build folder, where CELLS (a dict cell -> ports) are written as device-less symbols;
# returns the deck without its title line and without the .subckt copies of CELLS that xschem
# appends (as signoff drops a deck's own cells).
proc krab::test::bench::netlist {tb cells tmp} {
    variable root
    foreach tool {xschem ngspice} {
        if {[auto_execok $tool] eq ""} { error "$tool is not on PATH: the bench $tb cannot be checked" }
    }
    set lib [file join $tmp sky130 xschem]
    file mkdir $lib
    dict for {cell ports} $cells { krab::xschem::write $lib $cell $ports {} }
    set home [file join $tmp home]
    if {[catch {exec env HOME=$home KRAB_BUILD=$tmp /bin/sh [file join $root prims netlist.sh] \
                    --bench sky130 $tb 2>@1} msg]} {
        error "prims/netlist.sh --bench failed on $tb: $msg"
    }
    set text [krab::test::read_file [file join $tmp sky130 bench $tb.spice]]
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
