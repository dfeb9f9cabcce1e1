# Kit's LVS target tests

namespace eval krab::test::lvs_kit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root checks lvs_kit.py]
    variable cases [file join $root tests cases lvs_kit]
    variable gallery [file join $root build sg13g2]
    variable tmp [krab::test::scratch lvs_kit]
}

# Lay out a folder of gallery copies
# FILES is a list of CELL.gds and CELL.spice names, each copied from the built SG13G2 gallery under
# the name AS when given as {CELL.spice AS}.
proc krab::test::lvs_kit::folder {name files} {
    variable tmp
    variable gallery
    set dir [file join $tmp $name]
    file delete -force $dir
    file mkdir [file join $dir gds] [file join $dir netlist]
    foreach file $files {
        lassign $file source target
        if {$target eq ""} { set target $source }
        set sub [expr {[file extension $source] eq ".gds" ? "gds" : "netlist"}]
        set from [file join $gallery $sub $source]
        if {![file exists $from]} { error "$from is missing: build the SG13G2 gallery first (make gallery KIT=sg13g2)" }
        file copy $from [file join $dir $sub $target]
    }
    return $dir
}

# Edit a copied netlist with regsub
proc krab::test::lvs_kit::edit {path expression replacement} {
    set text [krab::test::read_file $path]
    set edited [regsub -all -line $expression $text $replacement]
    if {$edited eq $text} { error "no '$expression' in [file tail $path] to edit" }
    set f [open $path wb]
    puts -nonewline $f $edited
    close $f
}

# Run lvs_kit.py on a folder
# Returns {exit output}, with stderr in the output. Only a run of python3 that exits counts, so a
# missing python3 raises an error.
proc krab::test::lvs_kit::run {dir arguments {stub_mode ""}} {
    variable script
    set options [list --gds [file join $dir gds] --netlist [file join $dir netlist] --out [file join $dir out]]
    if {$stub_mode ne ""} { set ::env(LVS_KIT_STUB_MODE) $stub_mode }
    set rc [catch {krab::test::exit_output [list python3 $script {*}$arguments {*}$options]} result]
    unset -nocomplain ::env(LVS_KIT_STUB_MODE)
    if {$rc} { error $result }
    lassign $result code output
    puts "  lvs_kit.py [join $arguments] in [file tail $dir]: exit $code, [lindex [split $output \n] end]"
    return [list $code $output]
}

# Expect a failing run whose output matches every pattern
proc krab::test::lvs_kit::fails {dir arguments patterns {stub_mode ""}} {
    lassign [run $dir $arguments $stub_mode] code output
    krab::test::check {$code != 0} "lvs_kit.py exited 0: $output"
    foreach pattern $patterns {
        krab::test::check {[string match $pattern $output]} "no '$pattern' in: $output"
    }
}

# Run the kit's runner stand-in on one cell
proc krab::test::lvs_kit::stub_fails {name mode patterns {arguments {}}} {
    variable cases
    set dir [folder $name {nfet_pair_abba.gds nfet_pair_abba.spice}]
    set runner [list --runner [file join $cases runner_stub.py]]
    fails $dir [list sg13g2 {*}$runner {*}$arguments] $patterns $mode
}

# Gallery copies
krab::test::case lvs_kit_gallery_copy_matches {
    set dir [krab::test::lvs_kit::folder plain {nfet_pair_abba.gds nfet_pair_abba.spice}]
    lassign [krab::test::lvs_kit::run $dir sg13g2] code output
    krab::test::check {$code == 0} "lvs_kit.py exited $code: $output"
    krab::test::check {[string match "*nfet_pair_abba: match*" $output]} "no match line: $output"
    krab::test::check {[string match "*1 cells, 1 match, 0 mismatch, 0 failed*" $output]} "no summary: $output"
}

krab::test::case lvs_kit_device_size_patch_fails {
    set dir [krab::test::lvs_kit::folder patched \
        {guard_ring.gds guard_ring.spice nfet_pair_abba.gds nfet_pair_abba.spice}]
    set netlist [file join $dir netlist nfet_pair_abba.spice]
    exec patch --batch --forward $netlist [file join $krab::test::lvs_kit::cases device_size.patch]
    krab::test::check {[string match "*w=4.5u*" [krab::test::read_file $netlist]]} "the patch did not apply"
    krab::test::lvs_kit::fails $dir sg13g2 {
        "*nfet_pair_abba: mismatch:*W=8.5*" "*guard_ring: match*" "*2 cells, 1 match, 1 mismatch, 0 failed*"
    }
}

krab::test::case lvs_kit_renamed_port_fails {
    set dir [krab::test::lvs_kit::folder renamed_port {nfet_pair_abba.gds nfet_pair_abba.spice}]
    krab::test::lvs_kit::edit [file join $dir netlist nfet_pair_abba.spice] {\mD1\M} DA
    krab::test::lvs_kit::fails $dir sg13g2 {"*nfet_pair_abba: mismatch:*Port mismatch 'D1' vs. 'DA'*"}
}

# Missing and garbled input
krab::test::case lvs_kit_missing_gds_fails {
    set dir [krab::test::lvs_kit::folder no_gds {nfet_pair_abba.spice}]
    krab::test::lvs_kit::fails $dir sg13g2 {"*nfet_pair_abba: failed: no GDS*" "*0 match*1 failed*"}
}

krab::test::case lvs_kit_missing_netlist_fails {
    set dir [krab::test::lvs_kit::folder no_netlist {nfet_pair_abba.gds}]
    krab::test::lvs_kit::fails $dir sg13g2 {"*nfet_pair_abba: failed: no netlist*"}
}

krab::test::case lvs_kit_garbled_netlist_fails {
    set dir [krab::test::lvs_kit::folder garbled {nfet_pair_abba.gds nfet_pair_abba.spice}]
    krab::test::lvs_kit::edit [file join $dir netlist nfet_pair_abba.spice] {^(MMD1_0_1 .*) l=1u } {\1 l=((1u }
    krab::test::lvs_kit::fails $dir sg13g2 {"*nfet_pair_abba: failed: the kit's runner exited with status*"}
}

krab::test::case lvs_kit_no_cell_fails {
    set dir [krab::test::lvs_kit::folder empty {}]
    krab::test::lvs_kit::fails $dir sg13g2 {"*no cell at all*"}
}

# A failed cell before and after a matching one
krab::test::case lvs_kit_failed_cell_first_fails {
    set dir [krab::test::lvs_kit::folder failed_first \
        {{nfet_pair_abba.spice a_missing.spice} guard_ring.gds guard_ring.spice}]
    krab::test::lvs_kit::fails $dir sg13g2 {"*a_missing: failed*" "*2 cells, 1 match, 0 mismatch, 1 failed*"}
}

krab::test::case lvs_kit_failed_cell_last_fails {
    set dir [krab::test::lvs_kit::folder failed_last \
        {guard_ring.gds guard_ring.spice {nfet_pair_abba.spice z_missing.spice}}]
    krab::test::lvs_kit::fails $dir sg13g2 {"*z_missing: failed*" "*2 cells, 1 match, 0 mismatch, 1 failed*"}
}

# Kit and options
krab::test::case lvs_kit_other_kit_fails {
    set dir [krab::test::lvs_kit::folder other_kit {nfet_pair_abba.gds nfet_pair_abba.spice}]
    krab::test::lvs_kit::fails $dir sky130 {"*serves sg13g2 only, not 'sky130'*"}
}

krab::test::case lvs_kit_five_jobs_fail {
    set dir [krab::test::lvs_kit::folder five_jobs {nfet_pair_abba.gds nfet_pair_abba.spice}]
    krab::test::lvs_kit::fails $dir {sg13g2 --jobs 5} {"*--jobs is 5*"}
}

krab::test::case lvs_kit_zero_jobs_fail {
    set dir [krab::test::lvs_kit::folder zero_jobs {nfet_pair_abba.gds nfet_pair_abba.spice}]
    krab::test::lvs_kit::fails $dir {sg13g2 --jobs 0} {"*--jobs is 0*"}
}

krab::test::case lvs_kit_missing_runner_fails {
    set dir [krab::test::lvs_kit::folder no_runner {nfet_pair_abba.gds nfet_pair_abba.spice}]
    set runner [file join $dir nokit_run_lvs.py]
    krab::test::lvs_kit::fails $dir [list sg13g2 --runner $runner] {"*runner*does not exist*"}
}

# Runner results that give no verdict
krab::test::case lvs_kit_runner_without_output_fails {
    krab::test::lvs_kit::stub_fails stub_silent silent {"*nfet_pair_abba: failed: the runner wrote no log*"}
}

krab::test::case lvs_kit_runner_crash_fails {
    krab::test::lvs_kit::stub_fails stub_crash crash {"*failed: the kit's runner exited with status 3*"}
}

krab::test::case lvs_kit_log_without_report_fails {
    krab::test::lvs_kit::stub_fails stub_log_only log_only {"*failed: the runner wrote no report*"}
}

krab::test::case lvs_kit_garbled_report_fails {
    krab::test::lvs_kit::stub_fails stub_garbled garbled_report {"*failed: the report*cannot be read*"}
}

krab::test::case lvs_kit_log_without_verdict_fails {
    krab::test::lvs_kit::stub_fails stub_no_verdict no_verdict {"*failed: the deck's log*gives no single verdict*"}
}

krab::test::case lvs_kit_runner_time_out_fails {
    krab::test::lvs_kit::stub_fails stub_hang hang {"*failed: the kit's runner timed out after 2 s*"} {--timeout 2}
}
