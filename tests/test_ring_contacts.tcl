# Ring contact tests

namespace eval krab::test::ring_contacts {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable script [file join $root checks ring_contacts.py]
    variable draw_cases [file join $root tests cases ring_contacts draw_cases.py]
    variable tmp [krab::test::scratch ring_contacts]
    variable kit $krab::test::kit
    variable saved_build ""
    variable sweep_gds [file join $tmp sweep.gds]
    variable sweep_cells {}
}

# Load the generators
foreach g {guardring mirror} {
    source [file join $krab::test::ring_contacts::root prims $g.tcl]
}
set krab::test::ring_contacts::saved_build $krab::build
set krab::build [file join $krab::test::ring_contacts::tmp build]

# Run the check
proc krab::test::ring_contacts::check {arguments} {
    variable script
    lassign [krab::test::python [list $script {*}$arguments]] code output
    set shown [lrange $arguments 0 1]
    if {[llength $arguments] > 2} { lappend shown "([expr {[llength $arguments] - 2}] cells)" }
    puts "  ring_contacts.py [join $shown]: exit $code, [lindex [split $output \n] end]"
    return [list $code $output]
}

# Expect an exit code and output that matches every pattern
proc krab::test::ring_contacts::expect {arguments want patterns} {
    lassign [check $arguments] code output
    set excerpt [lsearch -all -inline -not [split $output \n] {*: good}]
    set excerpt [join [lsearch -all -inline -not $excerpt {* cell(s) of *}] \n]
    krab::test::check {$code == $want} "ring_contacts.py exited $code, not $want: [string range $excerpt 0 600]"
    foreach pattern $patterns {
        krab::test::check {[string match $pattern $output]} "no '$pattern' in: [string range $output 0 600]"
    }
    return $output
}

# Wrong kit name
krab::test::once ring_contacts_nokit_fails {
    krab::test::ring_contacts::expect [list nokit [file join $krab::test::ring_contacts::tmp none.gds]] 2 \
        {{*unknown kit 'nokit'; the kit is one of: sky130, sg13g2*}}
}

# Drawn cases
set krab::test::ring_contacts::cases_gds [file join $krab::test::ring_contacts::tmp cases.gds]
krab::test::case ring_contacts_cases_drawn {
    krab::test::python_ok draw_cases.py [list $krab::test::ring_contacts::draw_cases \
        $krab::test::ring_contacts::kit $krab::test::ring_contacts::cases_gds]
}

# Each drawn case alone
# The limits are 0.6 um from each end and 0.65 um between cuts. A case past one is a grid step past.
foreach {cell want patterns} {
    good                    0 {{*good: cuts left 30, right 30, bottom 30, top 30: good*}}
    good_in_subcell         0 {{*good_in_subcell: cuts left 30, right 30, bottom 30, top 30: good*}}
    side_removed_left       1 {{*side_removed_left: cuts left 2, *BAD*} {*side left: a gap of 9.580 um*}}
    side_removed_right      1 {{*side_removed_right: cuts left 30, right 2, *BAD*} {*side right: a gap of 9.580 um*}}
    side_removed_bottom     1 {{*side_removed_bottom: cuts left 30, right 30, bottom 2, *BAD*} {*side bottom: a gap of 9.580 um*}}
    side_removed_top        1 {{*side_removed_top: cuts left 30, right 30, bottom 30, top 2: BAD*} {*side top: a gap of 9.580 um*}}
    no_cuts                 1 {{*no_cuts: cuts left 0, right 0, bottom 0, top 0: BAD*} {*side left: no cut*} {*side top: no cut*}}
    end_start_at_limit      0 {{*end_start_at_limit: *good*}}
    end_start_past          1 {{*side left: the first cut is 0.605 um from the side's start*}}
    end_end_at_limit        0 {{*end_end_at_limit: *good*}}
    end_end_past            1 {{*side right: the last cut is 0.605 um from the side's end*}}
    gap_at_limit            0 {{*gap_at_limit: *good*}}
    gap_past_early          1 {{*side bottom: a gap of 0.655 um between cuts 0.550 um and 1.205 um*}}
    gap_past_late           1 {{*side bottom: a gap of 0.655 um between cuts 8.795 um and 9.450 um*}}
    gaps_larger_first       1 {{*side bottom: a gap of 0.660 um between cuts 0.550 um and 1.210 um*}}
    gaps_larger_last        1 {{*side bottom: a gap of 0.660 um between cuts 1.190 um and 1.850 um*}}
    two_rings_outer_first   1 {{*two_rings_outer_first: cuts left 2, right 30, bottom 30, top 30: BAD*} {*side left: a gap of 9.580 um*}}
    two_rings_inner_first   1 {{*two_rings_inner_first: cuts left 2, right 30, bottom 30, top 30: BAD*} {*side left: a gap of 9.580 um*}}
    no_ring_bar             1 {{*no_ring_bar: no closed ring of tap*}}
    no_ring_open            1 {{*no_ring_open: no closed ring of tap*}}
} {
    krab::test::case ring_contacts_case_$cell [list krab::test::ring_contacts::expect \
        [list $krab::test::ring_contacts::kit $krab::test::ring_contacts::cases_gds $cell] $want $patterns]
}

# Every top cell of the drawn cases
krab::test::case ring_contacts_case_all_top_cells {
    krab::test::ring_contacts::expect [list $krab::test::ring_contacts::kit $krab::test::ring_contacts::cases_gds] 1 \
        {{*: 20 cells, 5 good, 15 bad}}
}

# Largest end distance and gap over two cells, in both orders
foreach {name cells} {
    ring_contacts_largest_gap_first {gap_at_limit end_start_at_limit}
    ring_contacts_largest_end_first {end_start_at_limit gap_at_limit}
} {
    krab::test::case $name [list krab::test::ring_contacts::expect \
        [list $krab::test::ring_contacts::kit $krab::test::ring_contacts::cases_gds {*}$cells] 0 \
        {{*nearest cut is 0.600 um, the largest gap between cuts 0.650 um*}}]
}

# Inputs the check can't read
krab::test::case ring_contacts_missing_gds_fails {
    krab::test::ring_contacts::expect [list $krab::test::ring_contacts::kit [file join $krab::test::ring_contacts::tmp missing.gds]] 2 \
        {{*missing.gds does not exist*}}
}
foreach kind {garbled truncated} {
    krab::test::case ring_contacts_${kind}_gds_fails [string map [list KIND $kind] {
        set path [krab::test::bad_gds KIND $krab::test::ring_contacts::tmp $krab::test::ring_contacts::cases_gds]
        krab::test::ring_contacts::expect [list $krab::test::ring_contacts::kit $path] 2 {{*KIND.gds cannot be read*}}
    }]
}
krab::test::case ring_contacts_missing_cell_fails {
    krab::test::ring_contacts::expect [list $krab::test::ring_contacts::kit $krab::test::ring_contacts::cases_gds good no_such_cell] 2 \
        {{*has no cell no_such_cell*}}
}
krab::test::case ring_contacts_missing_layer_properties_fails {
    krab::test::with_env PDK_ROOT [file join $krab::test::ring_contacts::tmp no_kits] {
        krab::test::ring_contacts::expect [list $krab::test::ring_contacts::kit $krab::test::ring_contacts::cases_gds] 2 \
            {{*the kit's layer properties * do not exist*}}
    }
}

# Sweep of ring widths
# Every width on the 5 nm grid from the kit's ring_min to 3 um, a guard ring around the smallest
# nfet and the smallest mirror, all in one GDS.
proc krab::test::ring_contacts::sweep {} {
    variable kit
    variable sweep_gds
    variable sweep_cells
    krab::kit::use $kit
    set mos [krab::kit::mos nmos]
    set w [dict get $mos wmin]
    set l [dict get $mos lmin]
    set first [expr {round([krab::kit::rule ring_min] / 0.005)}]
    set sweep_cells {}

    # Draw the rings without Magic's file locks
    # Magic keeps the file of each cell it saved open as the cell's lock. With the sweep's thousand
    # files open, every xschem that a later test started from this Magic aborted.
    set start [::tcl::clock::milliseconds]
    set locking [locking]
    locking disable
    set failed [catch {
        for {set k $first} {$k <= 600} {incr k} {
            set width [krab::fmt [expr {$k * 0.005}]]
            set nm [expr {$k * 5}]
            krab::guardring $kit sweep_guard_ring_$nm -width $width -box {0 0 2 2} -device nmos -w $w -l $l -nf 1
            krab::mirror $kit sweep_mirror_$nm -device nmos -w $w -l $l -nf 1 -ratio 1:1 -units 1 -dummies 0 -ring $width
            lappend sweep_cells sweep_guard_ring_$nm sweep_mirror_$nm
        }
    } message]
    locking [expr {$locking eq "enabled" ? "enable" : "disable"}]
    if {$failed} { error $message }
    set drawn [::tcl::clock::milliseconds]
    puts "  drew [llength $sweep_cells] cells, ring widths [krab::fmt [expr {$first * 0.005}]] to 3 um, in [expr {($drawn - $start) / 1000.0}] s"

    # Place them in one cell, 40 to a row 20 um apart
    cellname create sweep_all
    load sweep_all
    set i 0
    foreach cell $sweep_cells {
        set x [expr {($i % 40) * [krab::i 20]}]
        set y [expr {($i / 40) * [krab::i 20]}]
        box values ${x}i ${y}i ${x}i ${y}i
        getcell $cell
        incr i
    }

    # Write without Magic's line for each cell
    # Magic prints through Tcl's puts, which is muted for the write and restored after an error too.
    rename ::puts ::krab_test_ring_contacts_puts
    proc ::puts {args} {}
    set failed [catch {gds write $sweep_gds} message]
    rename ::puts {}
    rename ::krab_test_ring_contacts_puts ::puts
    if {$failed} { error "gds write: $message" }
    puts "  wrote [file tail $sweep_gds] in [expr {([::tcl::clock::milliseconds] - $drawn) / 1000.0}] s"
}
krab::test::case ring_contacts_sweep_built {
    krab::test::ring_contacts::sweep
    krab::test::check {[file exists $krab::test::ring_contacts::sweep_gds]} "no GDS written"
}

# Every side of every ring carries cuts
krab::test::case ring_contacts_sweep_every_side {
    set cells $krab::test::ring_contacts::sweep_cells
    krab::test::check {[llength $cells] > 0} "no cell was drawn"
    set start [::tcl::clock::milliseconds]
    set n [llength $cells]
    set output [krab::test::ring_contacts::expect [list $krab::test::ring_contacts::kit $krab::test::ring_contacts::sweep_gds {*}$cells] 0 \
        [list "*: $n cells, $n good, 0 bad"]]
    puts "  checked in [expr {([::tcl::clock::milliseconds] - $start) / 1000.0}] s"
    puts "  [lsearch -inline [split $output \n] {*largest*}]"
}

# A built ring with one side's cuts removed
# STEP grid steps over the kit's ring_min, so 1 gives a width of an odd number of steps.
proc krab::test::ring_contacts::side_cut {step} {
    variable kit
    variable tmp
    variable sweep_gds
    variable draw_cases
    krab::kit::use $kit
    set k [expr {round([krab::kit::rule ring_min] / 0.005) + $step}]
    set cell sweep_guard_ring_[expr {$k * 5}]
    expect [list $kit $sweep_gds $cell] 0 [list "*$cell: *good*"]

    # Remove the left side's cuts, the corners kept
    set cut [file join $tmp cut_$step.gds]
    krab::test::python_ok "draw_cases.py cut" [list $draw_cases cut $kit $sweep_gds $cell left [krab::fmt [expr {$k * 0.005}]] $cut]
    expect [list $kit $cut $cell] 1 [list "*$cell: side left: *"]
}
foreach step {0 1} {
    krab::test::case ring_contacts_built_side_cut_$step [list krab::test::ring_contacts::side_cut $step]
}

# Restore the build folder and remove the scratch folder
set krab::build $krab::test::ring_contacts::saved_build
file delete -force $krab::test::ring_contacts::tmp
