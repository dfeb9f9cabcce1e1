# The harness of the project's own tests (run by tests/run.tcl under tclsh).
# A case passes when its body returns without an error; `check` and `expect_error`
# raise an error with a message that says what was expected.
namespace eval krab::test {
    variable passed 0
    variable failed 0
    variable failures {}
}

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

# check COND MESSAGE: the case fails with MESSAGE unless COND (an expr) is true.
proc krab::test::check {cond message} {
    if {![uplevel 1 [list expr $cond]]} { error $message }
}

# expect_error SCRIPT PATTERN: SCRIPT must raise an error whose message matches PATTERN (glob).
proc krab::test::expect_error {script pattern} {
    if {![catch {uplevel 1 $script} msg]} {
        error "expected an error matching '$pattern', got none (result: [string range $msg 0 200])"
    }
    if {![string match $pattern $msg]} {
        error "expected an error matching '$pattern', got: [string range $msg 0 300]"
    }
    return $msg
}

proc krab::test::read_file {path} {
    set f [open $path rb]
    set data [read $f]
    close $f
    return $data
}

# scratch NAME: a new, empty scratch folder of this run (under TMPDIR or /tmp, one per test file
# and process), for a test file's outputs.
proc krab::test::scratch {name} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set dir [file join $base krab_test_${name}_[pid]]
    file delete -force $dir
    file mkdir $dir
    return $dir
}
