# Test harness

namespace eval krab::test {
    variable passed 0
    variable failed 0
    variable failures {}

    # Kit of this run
    # The first kit's run also runs the kit-independent files and cases.
    variable kits {sky130 sg13g2}
    variable kit sky130
    if {[info exists ::env(KRAB_TEST_KIT)] && $::env(KRAB_TEST_KIT) ne ""} { set kit $::env(KRAB_TEST_KIT) }
}

# Case name in this run
# A run other than the first kit's adds its kit, so that names stay unique across the runs.
proc krab::test::name {name} {
    variable kit
    variable kits
    if {$kit ne [lindex $kits 0]} { append name _$kit }
    return $name
}

# Run a case in the runs of KITS only
# A case that holds for one kit is not in the other kits' runs at all.
proc krab::test::case_on {kits name body} {
    variable kit
    if {$kit in $kits} { krab::test::case $name $body }
}

# Run a case that needs no kit once, in the first kit's run
proc krab::test::once {name body} {
    variable kits
    krab::test::case_on [lindex $kits 0] $name $body
}

# Run one case
proc krab::test::case {name body} {
    variable passed
    variable failed
    variable failures
    set name [krab::test::name $name]
    if {[catch {uplevel #0 $body} msg]} {
        incr failed
        lappend failures $name
        puts "FAIL $name: [string range $msg 0 400]"
    } else {
        incr passed
        puts "pass $name"
    }
}

# Fail unless COND holds
proc krab::test::check {cond message} {
    if {![uplevel 1 [list expr $cond]]} { error $message }
}

# Expect an error matching PATTERN
proc krab::test::expect_error {script pattern} {
    if {![catch {uplevel 1 $script} msg]} {
        error "expected an error matching '$pattern', got none (result: [string range $msg 0 200])"
    }
    if {![string match $pattern $msg]} {
        error "expected an error matching '$pattern', got: [string range $msg 0 300]"
    }
    return $msg
}

# Fail unless the output holds each line
proc krab::test::has_lines {output lines} {
    set printed [split $output \n]
    foreach line $lines {
        krab::test::check {$line in $printed} "no line '$line' in:\n$output"
    }
}

# Read a whole file
proc krab::test::read_file {path} {
    set f [open $path rb]
    set data [read $f]
    close $f
    return $data
}

# Make an empty scratch folder
proc krab::test::scratch {name} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set dir [file join $base krab_test_${name}_[pid]]
    file delete -force $dir
    file mkdir $dir
    return $dir
}
