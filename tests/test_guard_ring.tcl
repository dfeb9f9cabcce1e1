# Guard ring check tests

namespace eval krab::test::guard_ring {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable script [file join $root checks guard_ring.py]
    variable draw_cases [file join $root tests cases guard_ring draw_cases.py]
    variable tmp [krab::test::scratch guard_ring]
    variable cases [file join $tmp cases]
    variable kit $krab::test::kit
    variable saved_build ""

    # Each kit's names in the check's messages
    variable names [dict create \
        sky130 {cuts {licon1 {licon1 66/44} mcon {mcon 67/44}} metal {met1 68/20} region {dnwell.drawing - 64/18} \
                outside {outside nwell 64/20 and dnwell 64/18 and the npn devices} own {p+ tap (tap 65/44 and psdm 94/20)}} \
        sg13g2 {cuts {cont {Cont 6/0}} metal {Metal1 8/0} region {TRANS.drawing} \
                outside {outside NWell 31/0 and nBuLay 32/0 and the npn devices and their own rings} \
                own {p+ tap outside NWell 31/0 and nBuLay 32/0 and the npn devices and their own rings}}]
    variable kit_names [dict get $names $kit]
}

# Load the generator
source [file join $krab::test::guard_ring::root prims guardring.tcl]
set krab::test::guard_ring::saved_build $krab::build
set krab::build [file join $krab::test::guard_ring::tmp build]

# Run the check
proc krab::test::guard_ring::check {arguments} {
    variable script
    lassign [krab::test::python [list $script {*}$arguments]] code output
    switch [llength $arguments] {
        1 { set shown [list [lindex $arguments 0] "(no file)"] }
        2 { set shown [list [lindex $arguments 0] [file tail [lindex $arguments 1]]] }
        default { set shown [list [lindex $arguments 0] "([expr {[llength $arguments] - 1}] files)"] }
    }
    puts "  guard_ring.py [join $shown]: exit $code, [lindex [split $output \n] end]"
    return [list $code $output]
}

# Expect an exit code and output that matches every pattern
proc krab::test::guard_ring::expect {arguments want patterns} {
    lassign [check $arguments] code output
    krab::test::check {$code == $want} "guard_ring.py exited $code, not $want: [string range $output 0 900]"
    foreach pattern $patterns {
        krab::test::check {[string match $pattern $output]} "no '$pattern' in: [string range $output 0 900]"
    }
    return $output
}

# Path of a drawn case
proc krab::test::guard_ring::case_gds {name} {
    variable cases
    return [file join $cases $name.gds]
}

# Wrong kit name
krab::test::once guard_ring_nokit_fails {
    krab::test::guard_ring::expect [list nokit [file join $krab::test::guard_ring::tmp none.gds]] 2 \
        {{*unknown kit 'nokit'; the kit is one of: sky130, sg13g2*}}
}

# Drawn cases
krab::test::case guard_ring_cases_drawn {
    file mkdir $krab::test::guard_ring::cases
    krab::test::python_ok draw_cases.py [list $krab::test::guard_ring::draw_cases \
        $krab::test::guard_ring::kit $krab::test::guard_ring::cases]
}

# Each drawn case alone
# A gap in the tap or the metal is one grid step of 0.005 um, and cuts 0.65 um apart between
# centres pass while one grid step more fails.
set krab::test::guard_ring::each {
    good                    0 {{*pass good: the npn array at (0.000, 0.000)-* um lies inside the p+ substrate ring * um on VSS*}}
    no_ring                 1 {{*FAIL no_ring: no closed p+ substrate ring on VSS around the npn array at (0.000, 0.000)-* um*}
                               {*no_ring: no loop of p+ tap (* runs all round it*}}
    tap_gap                 1 {{*FAIL tap_gap: no closed*} {*tap_gap: no loop of p+ tap (* runs all round it*}}
    metal1_gap              1 {{*FAIL metal1_gap: no closed*} {*metal1_gap: no loop of METAL runs all round it*}}
    own_rings               1 {{*FAIL own_rings: no closed*} {*own_rings: no loop of OWN runs all round it*}}
    ring_beside             1 {{*FAIL ring_beside: no closed*} {*ring_beside: no loop of p+ tap (* runs all round it*}}
    label_none              1 {{*FAIL label_none: no closed*} {*label_none: the ring's metal carries no label VSS*}}
    label_other             1 {{*FAIL label_other: no closed*} {*label_other: the ring's metal is labelled VDD, not VSS*}}
    label_vss_and_other     1 {{*FAIL label_vss_and_other: no closed*} {*label_vss_and_other: the ring's metal carries VSS and also VDD*}}
    tap_in_nwell            1 {{*FAIL tap_in_nwell: no closed*} {*tap_in_nwell: no loop of p+ tap OUTSIDE runs all round it*}}
    tap_side_in_nwell       1 {{*FAIL tap_side_in_nwell: no closed*} {*tap_side_in_nwell: no loop of p+ tap OUTSIDE runs all round it*}}
    ring_n_plus             1 {{*FAIL ring_n_plus: no closed*} {*ring_n_plus: no loop of p+ tap (* runs all round it*}}
    array_space_at_limit    0 {{*pass array_space_at_limit: *} {*: 1 npn array(s) in 1 of 1 file(s), 1 inside a ring, 0 without}}
    array_space_past        0 {{*pass array_space_past\[1\]: *} {*pass array_space_past\[2\]: *} {*: 2 npn array(s) in 1 of 1 file(s), 2 inside a ring, 0 without}}
}
foreach {short cut} [dict get $krab::test::guard_ring::kit_names cuts] {
    lappend krab::test::guard_ring::each \
        cut_gap_at_limit_$short 0 [list "*pass cut_gap_at_limit_$short: *"] \
        cut_gap_past_$short 1 [list "*FAIL cut_gap_past_$short: no closed*" "*cut_gap_past_$short: no loop of $cut cuts at most 0.65 um apart runs all round it*"]
}
foreach {name want patterns} $krab::test::guard_ring::each {
    set patterns [string map [list METAL [dict get $krab::test::guard_ring::kit_names metal] \
        OWN [dict get $krab::test::guard_ring::kit_names own] OUTSIDE [dict get $krab::test::guard_ring::kit_names outside]] $patterns]
    krab::test::case guard_ring_$name [list krab::test::guard_ring::expect \
        [list $krab::test::guard_ring::kit [krab::test::guard_ring::case_gds $name]] $want $patterns]
}

# Two arrays, one ringed, in both orders
krab::test::case guard_ring_two_arrays_ringed_first {
    krab::test::guard_ring::expect [list $krab::test::guard_ring::kit [krab::test::guard_ring::case_gds two_arrays_ringed_first]] 1 \
        {{*pass two_arrays_ringed_first\[1\]: the npn array at (0.000, 0.000)-*} {*FAIL two_arrays_ringed_first\[2\]: no closed*}
         {*: 2 npn array(s) in 1 of 1 file(s), 1 inside a ring, 1 without}}
}
krab::test::case guard_ring_two_arrays_ringed_last {
    krab::test::guard_ring::expect [list $krab::test::guard_ring::kit [krab::test::guard_ring::case_gds two_arrays_ringed_last]] 1 \
        {{*FAIL two_arrays_ringed_last\[1\]: no closed p+ substrate ring on VSS around the npn array at (0.000, 0.000)-*}
         {*pass two_arrays_ringed_last\[2\]: *} {*: 2 npn array(s) in 1 of 1 file(s), 1 inside a ring, 1 without}}
}

# Every drawn case at once, the file without an array among them
krab::test::case guard_ring_all_cases {
    set files [lsort [glob -directory $krab::test::guard_ring::cases *.gds]]
    set n [llength $files]
    set cuts [dict size [dict get $krab::test::guard_ring::kit_names cuts]]
    krab::test::check {$n == 2 * $cuts + 17} "[expr {2 * $cuts + 17}] drawn cases expected, found $n"

    # Three cases hold two arrays, no_array none, and each cut layer's limit case passes
    set arrays [expr {$n + 2}]
    set good [expr {$cuts + 6}]
    krab::test::guard_ring::expect [list $krab::test::guard_ring::kit {*}$files] 1 \
        [list "*: $arrays npn array(s) in [expr {$n - 1}] of $n file(s), $good inside a ring, [expr {$arrays - $good}] without"]
}

# Inputs the check can't read
krab::test::case guard_ring_no_array_fails {
    krab::test::guard_ring::expect [list $krab::test::guard_ring::kit [krab::test::guard_ring::case_gds no_array]] 2 \
        {{*no npn array (*) in any of the 1 GDS file(s) given*}}
}
krab::test::case guard_ring_no_gds_fails {
    krab::test::guard_ring::expect [list $krab::test::guard_ring::kit] 2 {{*guard_ring: no GDS given*}}
}
krab::test::case guard_ring_missing_gds_fails {
    krab::test::guard_ring::expect [list $krab::test::guard_ring::kit [krab::test::guard_ring::case_gds good] \
        [file join $krab::test::guard_ring::tmp missing.gds]] 2 {{*missing.gds does not exist*}}
}
foreach kind {empty garbled truncated} {
    krab::test::case guard_ring_${kind}_gds_fails [string map [list KIND $kind] {
        set path [krab::test::bad_gds KIND $krab::test::guard_ring::tmp [krab::test::guard_ring::case_gds good]]
        krab::test::guard_ring::expect [list $krab::test::guard_ring::kit $path] 2 {{*KIND.gds cannot be read*}}
    }]
}

# Layer properties missing, and without the region's layer
krab::test::case guard_ring_missing_layer_properties_fails {
    krab::test::with_env PDK_ROOT [file join $krab::test::guard_ring::tmp no_kits] {
        krab::test::guard_ring::expect [list $krab::test::guard_ring::kit [krab::test::guard_ring::case_gds good]] 2 \
            {{*the kit's layer properties * do not exist*}}
    }
}
krab::test::case guard_ring_missing_layer_fails {
    set lyp [dict get {sky130 sky130A/libs.tech/klayout/tech/sky130A.lyp sg13g2 ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp} \
        $krab::test::guard_ring::kit]
    set region [dict get $krab::test::guard_ring::kit_names region]
    set copy [file join $krab::test::guard_ring::tmp kits_without_region $lyp]
    file mkdir [file dirname $copy]
    set text [krab::test::read_file [file join $::env(PDK_ROOT) $lyp]]
    krab::test::check {[string first "<name>$region</name>" $text] >= 0} "no layer $region in the kit's $lyp"
    krab::test::write_file $copy [string map [list "<name>$region</name>" "<name>removed</name>"] $text]
    set name [lindex [split $region] 0]
    krab::test::with_env PDK_ROOT [file join $krab::test::guard_ring::tmp kits_without_region] {
        krab::test::guard_ring::expect [list $krab::test::guard_ring::kit [krab::test::guard_ring::case_gds good]] 2 \
            [list "*the kit's layer properties * have no layer $name*"]
    }
}

# A ring that Magic drew, around the kit's devices
# The generator's ring labelled VSS passes, and the same ring labelled VDD fails.
proc krab::test::guard_ring::magic_ring {net want patterns} {
    variable kit
    variable tmp
    variable draw_cases
    set cell magic_ring_[string tolower $net]
    krab::guardring $kit $cell -type p -box {0 0 26 12} -net $net
    load $cell
    set ring [file join $tmp $cell.gds]
    gds write $ring
    set path [file join $tmp ${cell}_devices.gds]
    krab::test::python_ok "draw_cases.py place" [list $draw_cases place $kit $ring $path]
    expect [list $kit $path] $want $patterns
}
krab::test::case guard_ring_magic_ring_vss {
    krab::test::guard_ring::magic_ring VSS 0 {{*pass magic_ring_vss: the npn array at * um on VSS*}}
}
krab::test::case guard_ring_magic_ring_vdd {
    krab::test::guard_ring::magic_ring VDD 1 {{*FAIL magic_ring_vdd: no closed*} {*magic_ring_vdd: the ring's metal is labelled VDD, not VSS*}}
}

# The gallery's array
# It reads the gallery that `make galleries` built.
krab::test::case guard_ring_gallery_array_passes {
    set path [file join $krab::test::guard_ring::root build $krab::test::guard_ring::kit gds npn_array_3x3.gds]
    krab::test::check {[file exists $path]} "the gallery has no [file join build $krab::test::guard_ring::kit gds npn_array_3x3.gds]; make galleries builds it"
    krab::test::guard_ring::expect [list $krab::test::guard_ring::kit $path] 0 {{*pass npn_array_3x3: *}}
}

# Restore the build folder and remove the scratch folder
set krab::build $krab::test::guard_ring::saved_build
file delete -force $krab::test::guard_ring::tmp
