# Runner tests

# Global names set by a case
# A case body runs at global level. The runner keeps its paths in its own namespace, so this
# case's root and here do not move where it reads the known misses.
krab::test::case runner_keeps_its_paths {
    set root [file join [krab::test::scratch runner] no_such_repository]
    set here $root
    krab::test::check {[file readable [file join $krab::test::runner::root doc misses.md]]} \
        "the runner's root moved to $krab::test::runner::root"
    file delete -force [file dirname $root]
}

# Case names by kit
# The first kit's names stay as written, another kit's get the kit as a suffix.
krab::test::case runner_case_names_by_kit {
    set saved $krab::test::kit
    set names {}
    foreach each $krab::test::kits {
        set krab::test::kit $each
        lappend names [krab::test::name some_case]
    }
    set krab::test::kit $saved
    krab::test::check {$names eq {some_case some_case_sg13g2}} "names by kit: $names"
}

# Runs the runner refuses
# An unknown kit, and a kit whose run has no file of the glob, exit 2 before any case.
krab::test::case runner_refuses_kit_and_glob {
    set run [file join $krab::test::runner::here run.tcl]
    set tclsh [auto_execok tclsh]
    krab::test::check {$tclsh ne ""} "tclsh is not on PATH: the runner cannot be started"
    foreach {kit glob message} {
        nokit  test_runner.tcl "KRAB_TEST_KIT is 'nokit', not one of: sky130, sg13g2"
        sg13g2 test_runner.tcl "no test file of the sg13g2 run matches test_runner.tcl*"
    } {
        set rc [catch {exec env KRAB_TEST_KIT=$kit KRAB_TESTS=$glob {*}$tclsh $run 2>@1} out options]
        set status [expr {$rc ? [lindex [dict get $options -errorcode] 2] : 0}]
        krab::test::check {$status == 2} "KRAB_TEST_KIT=$kit KRAB_TESTS=$glob: exit $status, not 2: $out"
        krab::test::check {[string match "*$message*" $out]} "KRAB_TEST_KIT=$kit KRAB_TESTS=$glob: printed $out"
    }
}
