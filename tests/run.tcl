# The project's own tests: sources tests/lib.tcl and every tests/test_*.tcl (sorted), prints one
# line per case and ends with 'N passed, N failed'. A failing case listed in doc/misses.md (a
# known miss, table column 1 in backquotes) is reported but does not fail the run; any other
# failing case does. The generators' tests need Magic's commands, so `make tests` runs it in Magic:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/run.tcl
# KRAB_TESTS=GLOB picks the test files (default test_*.tcl); under tclsh the first argument does too.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]

# Magic ends a script that raises an error with exit code 0, so every error of the runner itself is
# caught here and ends the run with exit code 2.
if {[catch {
set glob test_*.tcl
if {[info exists ::env(KRAB_TESTS)] && $::env(KRAB_TESTS) ne ""} {
    set glob $::env(KRAB_TESTS)
} elseif {[info commands ::magic::box] eq "" && [info exists argv] && [llength $argv]} {
    set glob [lindex $argv 0]
}
set files [lsort [glob -nocomplain -directory $here $glob]]
if {![llength $files]} { puts stderr "no test files match $glob"; exit 2 }
foreach f $files {
    puts "# [file tail $f]"
    if {[catch {uplevel #0 [list source $f]} msg]} {
        # a test file that can't run is a failure, never a silent skip
        incr krab::test::failed
        lappend krab::test::failures "[file tail $f] (file error)"
        puts "FAIL [file tail $f]: the file raised: $msg"
    }
}

# Known misses: rows of doc/misses.md whose first cell is a case name in backquotes.
set missfile [file join $root doc misses.md]
if {![file readable $missfile]} { puts stderr "doc/misses.md is missing"; exit 2 }
set misses {}
foreach line [split [krab::test::read_file $missfile] \n] {
    if {[regexp {^\|\s*`([^`]+)`\s*\|} $line -> name]} { lappend misses $name }
}
set unlisted {}
foreach name $krab::test::failures {
    if {$name ni $misses} { lappend unlisted $name }
}
if {[llength $krab::test::failures]} {
    puts "failed cases: [join $krab::test::failures {, }]"
    if {[llength $unlisted]} { puts "not listed in doc/misses.md: [join $unlisted {, }]" }
}
puts "$krab::test::passed passed, $krab::test::failed failed"
set code [expr {[llength $unlisted] ? 1 : 0}]
} msg]} {
    puts stderr "tests/run.tcl: $msg"
    exit 2
}
exit $code
