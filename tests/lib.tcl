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

# Run a command, keeping its exit status
# Returns {exit output}, with stderr in the output. Only a program that runs and exits counts, so a
# missing program raises an error.
proc krab::test::exit_output {command} {
    set rc [catch {exec {*}$command 2>@1} output options]
    set code 0
    if {$rc} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} { error "[lindex $command 0] did not run: $output" }
        set code [lindex $status 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Edit the inputs of a working folder
# EDITS is a list of {INPUT ACTION TEXT}, where INPUT is a place of PLACES (its path is the second
# word) or a path in the folder, and ACTION is map (a string map list), append, write or delete.
proc krab::test::edit_inputs {dir places edits} {
    foreach edit $edits {
        lassign $edit input action text
        if {[dict exists $places $input]} {
            set path [file join $dir [lindex [dict get $places $input] 1]]
        } else {
            set path [file join $dir $input]
        }
        switch -- $action {
            delete { file delete $path; continue }
            map    { set data [string map $text [krab::test::read_file $path]] }
            append { set data "[krab::test::read_file $path]$text" }
            write  { set data $text }
            default { error "unknown edit $action" }
        }
        set f [open $path wb]
        puts -nonewline $f $data
        close $f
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
