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

# Check a deck tightens the solver after its operating point
# The option must stand between the one op and the first sweep, indented or not.
proc krab::test::bench::sweeps_tight {body} {
    set op [string first "\nop\n" $body]
    set option [string first "\noption reltol=1e-6 abstol=1e-15 vntol=1e-9\n" $body]
    set sweep [expr {[regexp -indices {\n\s*dc\s} $body where] ? [lindex $where 0] : -1}]
    krab::test::check {$option >= 0} "the bench does not tighten the solver for its sweeps"
    krab::test::check {$op >= 0 && $op < $option} "the bench tightens the solver before its operating point"
    krab::test::check {$sweep > $option} "the bench sweeps before it tightens the solver"
    krab::test::check {[string first "\nop\n" $body [expr {$op + 1}]] < 0} "the bench runs a second operating point"
}

# Check one figure within 1e-6
proc krab::test::bench::near {figures name want} {
    if {![dict exists $figures $name]} { error "$name was not printed (printed: [dict keys $figures])" }
    set got [dict get $figures $name]
    if {abs($got - $want) > 1e-6 * max(1.0, abs($want))} { error "$name = $got, expected $want" }
}

# Factors of every pair PCT off its ratio
proc krab::test::bench::pairs_at {pairs pct} {
    set p {}
    foreach {fig k nominal} $pairs { dict set p $k [expr {$nominal * (1 + $pct / 100.0)}] }
    return $p
}

# Limit cases of a pair bench
# NS holds the bench's run procedure and its pairs {figure factor ratio ...}; PREFIX names the cases.
proc krab::test::bench::pair_limit_cases {prefix ns} {
    # D2 1.1 % high, past the limit
    krab::test::case ${prefix}_err_just_past_limit_high [list krab::test::bench::pair_limit_check $ns 1.1 1.1]
    # D2 1.1 % low, past the limit
    krab::test::case ${prefix}_err_just_past_limit_low [list krab::test::bench::pair_limit_check $ns -1.1 1.1]
    # D2 0.9 % off, inside the limit
    krab::test::case ${prefix}_err_inside_limit [list krab::test::bench::pair_limit_check $ns 0.9 0.9 -0.9]
}

# Run a pair bench at each PCT and check the signed and absolute errors
proc krab::test::bench::pair_limit_check {ns pct abs_pct args} {
    set pairs [set ${ns}::pairs]
    foreach p [concat $pct $args] {
        set f [${ns}::run [pairs_at $pairs $p]]
        foreach {r k nominal} $pairs {
            near $f ${r}_err_pct $p
            near $f ${r}_err_abs_pct $abs_pct
        }
    }
}

