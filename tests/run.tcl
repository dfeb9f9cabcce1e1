# Own test runner

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]

# Keep the runner's paths in its own namespace
# Case bodies run at global level, where a test's own variable could overwrite a global one.
namespace eval krab::test::runner {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}

# Catch the runner's own errors and exit 2, as Magic exits 0 on a script that raises an error.
if {[catch {
# Pick the test files, from argv only under tclsh
set glob test_*.tcl
if {[info exists ::env(KRAB_TESTS)] && $::env(KRAB_TESTS) ne ""} {
    set glob $::env(KRAB_TESTS)
} elseif {[info commands ::magic::box] eq "" && [info exists argv] && [llength $argv]} {
    set glob [lindex $argv 0]
}

set files [lsort [glob -nocomplain -directory $krab::test::runner::here $glob]]
if {![llength $files]} { puts stderr "no test files match $glob"; exit 2 }

# Check the kit
# The runner reads it from krab::test::kit, where a case's global variables do not move it.
if {$krab::test::kit ni $krab::test::kits} {
    puts stderr "KRAB_TEST_KIT is '$krab::test::kit', not one of: [join $krab::test::kits {, }]"
    exit 2
}
puts "# kit $krab::test::kit"

# Keep the files of this kit's run
# The files of every_kit draw or read cells of the kit, so they run on every kit. The other files
# are kit-independent and run once, in the first kit's run.
set krab::test::runner::every_kit {test_bus.tcl test_guard_ring.tcl test_npnarray.tcl test_prims.tcl test_resarray.tcl test_ring_contacts.tcl}
if {$krab::test::kit ne [lindex $krab::test::kits 0]} {
    set files [lmap f $files {expr {[file tail $f] in $krab::test::runner::every_kit ? $f : [continue]}}]
    if {![llength $files]} {
        puts stderr "no test file of the $krab::test::kit run matches $glob (the $krab::test::kit run has [join $krab::test::runner::every_kit {, }])"
        exit 2
    }
}

# Run each file
foreach f $files {
    puts "# [file tail $f]"
    if {[catch {uplevel #0 [list source $f]} msg]} {
        # Count a file that can't run as a failure
        incr krab::test::failed
        lappend krab::test::failures "[file tail $f] (file error)"
        puts "FAIL [file tail $f]: the file raised: $msg"
    }
}

# Read the known misses
set missfile [file join $krab::test::runner::root doc misses.md]
if {![file readable $missfile]} { puts stderr "doc/misses.md is missing"; exit 2 }
set misses {}
foreach line [split [krab::test::read_file $missfile] \n] {
    if {[regexp {^\|\s*`([^`]+)`\s*\|} $line -> name]} { lappend misses $name }
}

# Report the failures not listed
set unlisted {}
foreach name $krab::test::failures {
    if {$name ni $misses} { lappend unlisted $name }
}
if {[llength $krab::test::failures]} {
    puts "$krab::test::kit failed cases: [join $krab::test::failures {, }]"
    if {[llength $unlisted]} { puts "$krab::test::kit not listed in doc/misses.md: [join $unlisted {, }]" }
}
puts "$krab::test::kit: $krab::test::passed passed, $krab::test::failed failed"
set code [expr {[llength $unlisted] ? 1 : 0}]
} msg]} {
    puts stderr "tests/run.tcl: $msg"
    exit 2
}
exit $code
