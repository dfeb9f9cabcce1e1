# Bench test helpers

# Source prims/xschem.tcl only once, as sourcing it again resets its variables.
if {[info commands krab::xschem::write] eq ""} {
    source [file join [file dirname [file normalize [info script]]] .. prims xschem.tcl]
}
namespace eval krab::test::bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Netlist a bench against device-less cells
proc krab::test::bench::netlist {tb cells tmp {kit sky130}} {
    variable root

    # Fail without xschem or ngspice
    foreach tool {xschem ngspice} {
        if {[auto_execok $tool] eq ""} { error "$tool is not on PATH: the bench $tb cannot be checked" }
    }

    # Write the cells' symbols
    set lib [file join $tmp $kit xschem]
    file mkdir $lib
    dict for {cell ports} $cells { krab::xschem::write $lib $cell $ports {} }

    # Netlist the bench
    set home [file join $tmp home]
    if {[catch {exec env HOME=$home KRAB_BUILD=$tmp /bin/sh [file join $root prims netlist.sh] \
                    --bench $kit $tb 2>@1} msg]} {
        error "prims/netlist.sh --bench failed on $tb: $msg"
    }

    # Drop the title line and xschem's copies of the cells, as signoff drops a deck's own cells.
    set text [krab::test::read_file [file join $tmp $kit bench $tb.spice]]
    set out {}
    set in_cell 0
    foreach l [lrange [split $text \n] 1 end] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> name] && [dict exists $cells $name]} { set in_cell 1 }
        if {!$in_cell} { lappend out $l }
        if {$in_cell && [regexp -nocase {^\.ends} $l]} { set in_cell 0 }
    }
    return [join $out \n]
}

# Run a deck on the stand-ins
proc krab::test::bench::run {dir title params fixture body {vdd 1.8}} {
    # Write the deck
    file mkdir $dir
    set deck "* $title\n.param vdd=$vdd"
    dict for {k v} $params { append deck " $k=$v" }
    append deck \n
    if {$fixture ne ""} { append deck ".include $fixture\n" }
    append deck $body \n
    set f [open [file join $dir deck.spice] w]
    puts -nonewline $f $deck
    close $f

    # Ignore ngspice's exit status, as the cases judge the figures it prints.
    catch {exec ngspice -b [file join $dir deck.spice] 2>@1} log

    # Keep the figures printed as numbers
    set figures {}
    foreach l [split $log \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)\s*$} $l -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}
