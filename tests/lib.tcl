# Test harness

namespace eval krab::test {
    variable passed 0
    variable failed 0
    variable failures {}
}

# Run one case
proc krab::test::case {name body} {
    variable passed
    variable failed
    variable failures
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
