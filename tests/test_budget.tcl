# Budget measurement tests

namespace eval krab::test::budget {
    variable sh [file join [file dirname [file normalize [info script]]] cases budget measure.sh]
    variable tmp [krab::test::scratch budget]
}

# Run measure.sh
# Point TMPDIR into the scratch folder, so a failed run's folder goes with it.
proc krab::test::budget::run {args} {
    variable sh
    variable tmp
    set env_tmp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : ""}]
    set ::env(TMPDIR) $tmp
    set rc [catch {exec bash $sh {*}$args 2>@1} out]
    if {$env_tmp eq ""} { unset ::env(TMPDIR) } else { set ::env(TMPDIR) $env_tmp }
    if {$rc} { error $out }
    return $out
}

# Write a deck folder
proc krab::test::budget::decks {dir decks} {
    file mkdir $dir
    dict for {name text} $decks {
        set f [open [file join $dir $name] w]
        puts $f $text
        close $f
    }
    return $dir
}

# Statistics
krab::test::case budget_stats_odd_count {
    set a [krab::test::budget::run --stats 3 1 2]
    set b [krab::test::budget::run --stats 1 2 3]
    krab::test::check {$a eq "2.000 1.000 3.000"} "stats of 3 1 2 gave '$a'"
    krab::test::check {$a eq $b} "stats depend on the order: '$a' against '$b'"
}

krab::test::case budget_stats_even_count_least_greatest_both_orders {
    set a [krab::test::budget::run --stats 0.5 9.25 2 1]
    set b [krab::test::budget::run --stats 9.25 1 2 0.5]
    krab::test::check {$a eq "1.500 0.500 9.250"} "stats of 0.5 9.25 2 1 gave '$a'"
    krab::test::check {$a eq $b} "stats depend on the order: '$a' against '$b'"
}

krab::test::case budget_stats_no_values_fails {
    krab::test::expect_error {krab::test::budget::run --stats} "*no values*"
}

krab::test::case budget_stats_garbled_value_fails {
    krab::test::expect_error {krab::test::budget::run --stats 1.2 2,5} "*not a number*"
}

# Bad arguments
krab::test::case budget_unknown_case_fails {
    krab::test::expect_error {krab::test::budget::run --one nokit} "*unknown case 'nokit'*"
}

krab::test::case budget_repeats_zero_fails {
    krab::test::expect_error {krab::test::budget::run 0} "*REPEATS*"
}

# Run sg13g2_lib on other decks
proc krab::test::budget::one_run {dir} {
    set ::env(BUDGET_DECKS) $dir
    set rc [catch {krab::test::budget::run --one sg13g2_lib} msg]
    unset ::env(BUDGET_DECKS)
    return [list $rc $msg]
}

# Broken decks
krab::test::case budget_missing_deck_fails {
    set dir [krab::test::budget::decks [file join $krab::test::budget::tmp empty] {}]
    lassign [krab::test::budget::one_run $dir] rc msg
    krab::test::check {$rc && [string match "*deck*is missing*" $msg]} "a missing deck gave: $msg"
}

krab::test::case budget_deck_with_ngspice_error_fails {
    set dir [krab::test::budget::decks [file join $krab::test::budget::tmp garbled] {
        sg13g2_lib_tt.spice "* a device with no model\nvd d 0 1\nxm1 d d 0 0 nosuchmodel\n.control\nop\n.endc\n.end"
    }]
    lassign [krab::test::budget::one_run $dir] rc msg
    krab::test::check {$rc && [string match "*ngspice exited*" $msg]} "a deck ngspice refuses gave: $msg"
}

krab::test::case budget_deck_without_figure_fails {
    set dir [krab::test::budget::decks [file join $krab::test::budget::tmp nofigure] {
        sg13g2_lib_tt.spice "* runs, prints nothing\nvd d 0 1\nr1 d 0 1k\n.control\nop\n.endc\n.end"
    }]
    lassign [krab::test::budget::one_run $dir] rc msg
    krab::test::check {$rc && [string match "*printed no id_a*" $msg]} "a deck with no figure gave: $msg"
}

# One real run
krab::test::case budget_one_sg13g2_run_gives_two_times {
    set out [krab::test::budget::run --one sg13g2_lib]
    krab::test::check {[regexp {^([0-9]+\.[0-9]+) ([0-9]+\.[0-9]+)$} $out -> wall user]} \
        "expected 'wall_s user_s', got '$out'"
}

# Remove the scratch folder
file delete -force $krab::test::budget::tmp
