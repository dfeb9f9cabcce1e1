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

# Run a Python script
# Returns {exit output} as krab::test::exit_output does. PYTHON_EXE names the Python when it is set,
# python3 otherwise.
proc krab::test::python {arguments} {
    set python_exe python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} { set python_exe $::env(PYTHON_EXE) }
    return [krab::test::exit_output [list $python_exe {*}$arguments]]
}

# Run a Python script that must exit 0
# It prints the script's output. NAME names the script in the message of a failure.
proc krab::test::python_ok {name arguments} {
    lassign [krab::test::python $arguments] code output
    puts "  $output"
    krab::test::check {$code == 0} "$name exited $code: $output"
    return $output
}

# Run BODY with an environment variable set
# The variable is put back as it was, or unset, after an error too. Returns the body's result.
proc krab::test::with_env {name value body} {
    set had [info exists ::env($name)]
    if {$had} { set saved $::env($name) }
    set ::env($name) $value
    set failed [catch {uplevel 1 $body} result]
    if {$had} { set ::env($name) $saved } else { unset ::env($name) }
    if {$failed} { error $result }
    return $result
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
        krab::test::write_file $path $data
    }
}

# Make a case cell once
# CALLS and RESULTS name a test file's dict of generator calls by cell and its dict of their
# outcomes. A call that failed is not made again, and every case that needs its cell fails with its
# message.
proc krab::test::need {calls results cell} {
    upvar #0 $calls call_of $results result_of
    if {![dict exists $result_of $cell]} {
        if {[catch {uplevel #0 [dict get $call_of $cell]} r]} {
            dict set result_of $cell [list error $r]
        } else {
            dict set result_of $cell [list ok $r]
        }
    }
    lassign [dict get $result_of $cell] how r
    if {$how eq "error"} { error "generator call for $cell failed: $r" }
    return $r
}

# Expect a failure that writes no file
# SCRIPT runs at global level and must raise an error matching PATTERN, leaving the files below DIR
# as they were. Returns the message.
proc krab::test::fails_clean {dir script pattern} {
    set before [krab::test::listing $dir]
    set msg [krab::test::expect_error [list uplevel #0 $script] $pattern]
    set after [krab::test::listing $dir]
    set new {}
    foreach f $after { if {$f ni $before} { lappend new $f } }
    krab::test::check {$before eq $after} "the failing call changed the build folder (new files: $new)"
    return $msg
}

# Run a script in a Magic of its own, with the kit's tech
# SCRIPT runs inside a catch, because Magic exits 0 on a script that raises an error. The run passes
# only when it exits 0 after its last line. WHAT names the run in the messages. Returns the output.
proc krab::test::magic_run {kit path script what} {
    set magic [auto_execok magic]
    krab::test::check {$magic ne ""} "magic is not on PATH: $what cannot be made"
    krab::kit::use $kit
    set rc [file join $::env(PDK_ROOT) [krab::kit::get pdk] libs.tech magic [krab::kit::get tech].magicrc]
    set text "if {\[catch {\n$script\n} msg\]} { puts \"RUN_ERROR \$msg\"; exit 1 }\n"
    append text "puts RUN_DONE\nquit -noprompt\n"
    krab::test::write_file $path $text
    set failed [catch {exec {*}$magic -dnull -noconsole -rcfile $rc $path < /dev/null 2>@1} out]
    krab::test::check {!$failed && [string match *RUN_DONE* $out]} "$what failed: [string range $out end-600 end]"
    return $out
}

# Read a whole file
proc krab::test::read_file {path} {
    set f [open $path rb]
    set data [read $f]
    close $f
    return $data
}

# Write a whole file
proc krab::test::write_file {path bytes} {
    set f [open $path wb]
    puts -nonewline $f $bytes
    close $f
}

# Write a GDS file a check can't read
# KIND is empty (no bytes), garbled (text that is no GDS stream) or truncated (the first 300 bytes
# of the readable GDS file GOOD). The file is DIR/KIND.gds, and its path is returned.
proc krab::test::bad_gds {kind dir {good ""}} {
    switch -- $kind {
        empty     { set bytes "" }
        garbled   { set bytes "not a GDS stream\n" }
        truncated { set bytes [string range [krab::test::read_file $good] 0 299] }
        default   { error "no unreadable GDS of kind '$kind': empty, garbled or truncated" }
    }
    set path [file join $dir $kind.gds]
    krab::test::write_file $path $bytes
    return $path
}

# Lines of a file
proc krab::test::lines {file} {
    if {![file readable $file]} { error "no file $file" }
    return [split [krab::test::read_file $file] \n]
}

# Every file below a folder, sorted
proc krab::test::listing {dir} {
    set out {}
    foreach p [glob -nocomplain -directory $dir *] {
        if {[file isdirectory $p]} { lappend out {*}[krab::test::listing $p] } else { lappend out $p }
    }
    return [lsort $out]
}

# um per unit of a .mag
# Magic writes a .mag in lambda, 0.01 um on both kits, when all its geometry is on that grid, and
# in half lambda with "magscale 1 2" otherwise.
proc krab::test::mag_unit {file lines} {
    set scale [lsearch -inline -glob $lines magscale*]
    if {$scale eq ""} { return [krab::lambda_um] }
    if {![regexp {^magscale ([1-9]\d*) ([1-9]\d*)$} $scale -> numerator denominator]} {
        error "$file: unreadable scale line '$scale'"
    }
    return [expr {[krab::lambda_um] * $numerator / double($denominator)}]
}

# Port labels of a .mag in port order: name, layer, rectangle in um
proc krab::test::mag_ports {file} {
    set lines [krab::test::lines $file]
    set um [krab::test::mag_unit $file $lines]
    set ports {}
    set pending ""
    foreach line $lines {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer a b c d name]} {
            set pending [list $name $layer [lmap v [list $a $b $c $d] {expr {$v * $um}}]]
        } elseif {[regexp {^port (\d+) } $line -> n]} {
            if {$pending eq ""} { error "$file: a port line without its label: $line" }
            lappend ports [list $n {*}$pending]
            set pending ""
        } else {
            set pending ""
        }
    }
    return [lmap p [lsort -integer -index 0 $ports] {lrange $p 1 end}]
}

# Fail unless a cell's ports agree
# RESULT is the generator's dict, WANT the documented ports in order, SYM the .sym's pins and MAG
# the .mag's port labels from krab::test::mag_ports. Each port's layer and rectangle must match.
proc krab::test::ports_agree {cell result want sym mag} {
    set keys [dict keys [dict get $result ports]]
    set magnames [lmap p $mag {lindex $p 0}]
    krab::test::check {$keys eq $want} "$cell: the dict's ports are {$keys}, the documented ports {$want}"
    krab::test::check {$sym eq $keys} "$cell: the .sym's pins are {$sym}, the dict's ports {$keys}"
    krab::test::check {$magnames eq $keys} "$cell: the .mag's port labels are {$magnames}, the dict's ports {$keys}"
    foreach p $mag {
        lassign $p name layer rect
        set port [dict get $result ports $name]
        krab::test::check {[dict get $port layer] eq $layer} "$cell: port $name is on [dict get $port layer] in the dict, on $layer in the .mag"
        foreach a [dict get $port rect] b $rect {
            krab::test::check {abs($a - $b) < 1e-6} "$cell: port $name is at {[dict get $port rect]} in the dict, at {$rect} in the .mag"
        }
    }
}

# Make an empty scratch folder
proc krab::test::scratch {name} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set dir [file join $base krab_test_${name}_[pid]]
    file delete -force $dir
    file mkdir $dir
    return $dir
}
