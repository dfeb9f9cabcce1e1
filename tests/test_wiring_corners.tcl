# Wiring corners tests

namespace eval krab::test::wiring {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root signoff crossings wiring_corners.py]
    variable cases [file join $root tests cases wiring]
    variable fixtures [file join $root tests fixtures wiring]
    variable tmp [krab::test::scratch wiring]
    variable gds ""

    # Where each fixed input goes in a working folder
    # extract.tcl is signoff's, in tests/fixtures/wiring/, and the others are in tests/cases/wiring/.
    variable run build/signoff/prims_sky130_crossings
    variable places [list \
        config  {prims_sky130_crossings.toml signoff/crossings/prims_sky130.toml} \
        gallery {prims_sky130.toml signoff/prims_sky130.toml} \
        values  [list values.csv $run/spec/values.csv] \
        init    [list spiceinit $run/spice/.spiceinit] \
        netlist [list nfet_pair_1_8.spice $run/netlists/nfet_pair_1_8.spice] \
        extract [list extract.tcl $run/cells/nfet_pair_1_8/rc/extract.tcl] \
        flat    [list flat.spice $run/cells/nfet_pair_1_8/rc/flat.spice]]

    # Decks of the run: corner, temperature (C), supply (V) and the stand-in device's ohms
    # values.csv holds the figures of these decks on nfet_pair_1_8.spice.
    variable corners {
        ff_cold          -20 1.98 0.8k
        ss_hot           100 1.62 1.2k
        ff_high_res_cold -20 1.8  0.8k
        ff_high_res_hot  100 1.8  0.8k
        ss_low_res_cold  -20 1.8  1.2k
        ss_low_res_hot   100 1.8  1.2k
    }
}

# Write the fixture cell's GDS once
# Magic writes it from flat.mag, as signoff's flat.gds of the cell.
proc krab::test::wiring::gds {} {
    variable gds
    variable tmp
    variable cases
    if {$gds ne ""} { return $gds }
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set: Magic cannot load the SKY130 tech" }
    if {[auto_execok magic] eq ""} { error "magic is not on PATH: the fixture's GDS cannot be written" }
    set dir [file join $tmp gds]
    file mkdir $dir
    file copy -force [file join $cases flat.mag] [file join $dir flat.mag]
    set f [open [file join $dir write.tcl] w]
    puts $f "load flat\ngds write flat.gds\nquit -noprompt"
    close $f
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $dir
    set failed [catch {exec magic -dnull -noconsole -rcfile $rc write.tcl </dev/null 2>@1} log]
    cd $here
    if {$failed || ![file exists [file join $dir flat.gds]]} { error "Magic wrote no flat.gds: $log" }
    puts "  wrote the fixture's flat.gds from flat.mag"
    set gds [file join $dir flat.gds]
    return $gds
}

# Lay out a working folder
# EDITS is a list of {INPUT ACTION TEXT}, where INPUT is a place or a path in the folder and
# ACTION is map (a string map list), append, write or delete.
proc krab::test::wiring::layout {name edits} {
    variable tmp
    variable cases
    variable fixtures
    variable places
    variable corners
    variable run
    set dir [file join $tmp $name]
    file delete -force $dir
    dict for {input place} $places {
        lassign $place fixture path
        file mkdir [file dirname [file join $dir $path]]
        set from [file join $cases $fixture]
        if {$input eq "extract"} { set from [file join $fixtures $fixture] }
        file copy $from [file join $dir $path]
    }
    file copy [gds] [file join $dir $run cells nfet_pair_1_8 rc flat.gds]

    # Write each corner's deck
    set body [krab::test::read_file [file join $cases tb_pair_ratio.sp]]
    foreach {corner temp vdd rdev} $corners {
        set deck [file join $dir $run spec tb_pair_ratio $corner]
        file mkdir $deck
        file copy [file join $cases nfet_pair_1_8.spice] [file join $deck cells.spice]
        set f [open [file join $deck run.sp] w]
        puts -nonewline $f "* run at $corner\n.temp $temp\n.param vdd=$vdd rdev=$rdev\n$body"
        close $f
    }

    # Edit the inputs
    krab::test::edit_inputs $dir $places $edits
    return $dir
}

# Run wiring_corners.py in a working folder
# Returns {exit output}, with stderr in the output. Only a run of python3 that exits counts, so a
# missing python3 raises an error.
proc krab::test::wiring::run {dir} {
    variable script
    set here [pwd]
    cd $dir
    set rc [catch {krab::test::exit_output [list python3 $script]} result]
    cd $here
    if {$rc} { error $result }
    lassign $result code output
    puts "  wiring_corners.py in [file tail $dir]: exit $code, [lindex [split $output \n] end]"
    return [list $code $output]
}

# Expect the tables from good input
proc krab::test::wiring::passes {name edits} {
    set dir [layout $name $edits]
    lassign [run $dir] code output
    krab::test::check {$code == 0} "wiring_corners.py exited $code: $output"
    krab::test::check {[string first Traceback $output] < 0} "wiring_corners.py raised: $output"
    return $output
}

# Expect a failure with its message
# The message is the last line, and no table is printed.
proc krab::test::wiring::fails {name edits pattern} {
    set dir [layout $name $edits]
    lassign [run $dir] code output
    krab::test::check {$code == 1} "wiring_corners.py exited $code, not 1: $output"
    krab::test::check {[string first Traceback $output] < 0} "wiring_corners.py raised: $output"
    set last [lindex [split $output \n] end]
    krab::test::check {[string match "wiring corners: $pattern" $last]} \
        "expected 'wiring corners: $pattern', got: $last"
    krab::test::check {[string first "| row |" $output] < 0} "wiring_corners.py printed a table: $output"
}

# Good run
# A row past its limit shows status fail, and the script exits 0.
krab::test::case wiring_corners_good_run {
    krab::test::has_lines [krab::test::wiring::passes good_run {}] {
        "wiring corners of build/signoff/prims_sky130_crossings at commit unknown"
        "nominal style: 3 rows at 6 corners agree with signoff's figures within 2e-05 %, the largest difference 0 % (nfet_pair_1_8_d2_err at ff_cold)"
        "| row | limit | nominal, ff_cold | high, ff_high_res_cold | high, ff_high_res_hot | high, ss_hot | low, ss_low_res_cold | low, ss_low_res_hot | low, ff_cold | status |"
        "| nfet_pair_1_8_d2_err | at most 1 % | 0.957352 | 0.875007 | 0.745467 | 0.621614 | 0.85352 | 0.631693 | 1.06426 | fail |"
        "| nfet_pair_1_8_d1_ua | at least 4.9 uA, at most 5.1 uA | 5 | 5 | 5 | 5 | 5 | 5 | 5 | pass |"
        "| nfet_pair_1_8_d2_signed_err | none (stretch) | -0.957352 | -0.875007 | -0.745467 | -0.621614 | -0.85352 | -0.631693 | -1.06426 | measured |"
        "| nfet_pair_1_8 source wiring at ff_cold, nominal style | nfet_pair_1_8_d2_err_pct (%) |"
        "| as drawn | -0.957352 |"
        "| resistors of S1 doubled | 29.9161 |"
        "| resistors of S2 doubled | -24.8714 |"
    }
}

# Nominal figures against signoff's, just either side of the tolerance
# Below 1 % the tolerance is 2e-5 % of the figure, above 1 % it is 2e-5 of the figure.
krab::test::case wiring_corners_nominal_tolerance_edges {
    krab::test::has_lines [krab::test::wiring::passes tolerance_inside {
        {values map {nfet_pair_1_8_d2_err,ff_cold,0.957352 nfet_pair_1_8_d2_err,ff_cold,0.957371
                     nfet_pair_1_8_d1_ua,ss_hot,5, nfet_pair_1_8_d1_ua,ss_hot,5.00009,}}
    }] {
        "nominal style: 3 rows at 6 corners agree with signoff's figures within 2e-05 %, the largest difference 9e-05 uA (nfet_pair_1_8_d1_ua at ss_hot)"
    }
    krab::test::wiring::fails tolerance_past_small {
        {values map {nfet_pair_1_8_d2_err,ff_cold,0.957352 nfet_pair_1_8_d2_err,ff_cold,0.957373}}
    } "the nominal style does not give signoff's figures: nfet_pair_1_8_d2_err at ff_cold: 0.957352 against signoff's 0.957373"
    krab::test::wiring::fails tolerance_past_large {
        {values map {nfet_pair_1_8_d1_ua,ss_hot,5, nfet_pair_1_8_d1_ua,ss_hot,5.00011,}}
    } "the nominal style does not give signoff's figures: nfet_pair_1_8_d1_ua at ss_hot: 5 against signoff's 5.00011"
}

# Largest difference, both orders
krab::test::case wiring_corners_largest_difference_both_orders {
    foreach {first second worst} {0.957367 0.630879 "1.5e-05 % (nfet_pair_1_8_d2_err at ff_cold)"
                                  0.957362 0.630884 "1.5e-05 % (nfet_pair_1_8_d2_err at ss_hot)"} {
        krab::test::has_lines [krab::test::wiring::passes largest_difference [list \
            [list values map [list nfet_pair_1_8_d2_err,ff_cold,0.957352 nfet_pair_1_8_d2_err,ff_cold,$first \
                                   nfet_pair_1_8_d2_err,ss_hot,0.630869 nfet_pair_1_8_d2_err,ss_hot,$second]]]] \
            [list "nominal style: 3 rows at 6 corners agree with signoff's figures within 2e-05 %, the largest difference $worst"]
    }
}

# Missing inputs
krab::test::case wiring_corners_missing_configuration_fails {
    krab::test::wiring::fails missing_configuration {{config delete}} \
        "no signoff/crossings/prims_sky130.toml: run this from the project's root"
}

krab::test::case wiring_corners_missing_include_fails {
    krab::test::wiring::fails missing_include {{gallery delete}} "signoff/prims_sky130.toml: *No such file*"
}

krab::test::case wiring_corners_missing_values_fails {
    krab::test::wiring::fails missing_values {{values delete}} \
        "build/signoff/prims_sky130_crossings/spec/values.csv: *No such file*; run make crossings NAME=prims_sky130 first"
}

krab::test::case wiring_corners_missing_spiceinit_fails {
    krab::test::wiring::fails missing_spiceinit {{init delete}} \
        "no build/signoff/prims_sky130_crossings/spice/.spiceinit: run make crossings NAME=prims_sky130 first"
}

krab::test::case wiring_corners_missing_extraction_script_fails {
    krab::test::wiring::fails missing_extraction_script {{extract delete}} "*No such file*rc/extract.tcl*"
}

krab::test::case wiring_corners_missing_netlist_fails {
    krab::test::wiring::fails missing_netlist {{netlist delete}} "*No such file*netlists/nfet_pair_1_8.spice*"
}

krab::test::case wiring_corners_missing_deck_fails {
    krab::test::wiring::fails missing_deck {
        {build/signoff/prims_sky130_crossings/spec/tb_pair_ratio/ss_hot/run.sp delete}
    } "*No such file*spec/tb_pair_ratio/ss_hot/run.sp*"
}

krab::test::case wiring_corners_missing_value_fails {
    krab::test::wiring::fails missing_value {{values map {"nfet_pair_1_8_d1_ua,ss_low_res_hot,5,uA,layout\n" ""}}} \
        "build/signoff/prims_sky130_crossings/spec/values.csv: no value of nfet_pair_1_8_d1_ua at ss_low_res_hot"
}

krab::test::case wiring_corners_missing_corner_fails {
    krab::test::wiring::fails missing_corner {{config map {ff_high_res_hot ff_high_res_warm}}} \
        "signoff/crossings/prims_sky130.toml has no corner ff_high_res_hot"
}

krab::test::case wiring_corners_no_source_cell_fails {
    krab::test::wiring::fails no_source_cell {{gallery map {{cell = "nfet_pair_1_8"} {cell = "nfet_pair_abba"}}}} \
        "no row of signoff/crossings/prims_sky130.toml measures nfet_pair_1_8, whose source wiring the study reruns"
}

# Garbled inputs
krab::test::case wiring_corners_garbled_configuration_fails {
    krab::test::wiring::fails garbled_configuration {{gallery append "\[\[spec\]\nname = \n"}} \
        "signoff/prims_sky130.toml: *"
}

krab::test::case wiring_corners_corner_without_name_fails {
    krab::test::wiring::fails corner_without_name {{config map {{name = "ss_low_res_hot"} {}}}} \
        "signoff/crossings/prims_sky130.toml: a corner with no name"
}

krab::test::case wiring_corners_wrong_res_fails {
    krab::test::wiring::fails wrong_res {{gallery map {{res = "high"} {res = "low"}}}} \
        "corner ss_hot has res 'low', not high"
}

krab::test::case wiring_corners_values_wrong_header_fails {
    krab::test::wiring::fails values_wrong_header {{values map {row,where,value,unit,netlist row,where,value}}} \
        "*values.csv: the first line is not 'row,where,value,unit,netlist'"
}

krab::test::case wiring_corners_value_not_a_number_fails {
    krab::test::wiring::fails value_not_a_number {{values map {0.784323 0.78x}}} \
        "*values.csv line 5: value '0.78x' is not a number"
}

krab::test::case wiring_corners_value_nan_fails {
    krab::test::wiring::fails value_nan {{values map {0.784323 nan}}} \
        "*values.csv line 5: value 'nan' is not a number"
}

krab::test::case wiring_corners_schematic_value_fails {
    krab::test::wiring::fails schematic_value {{values map {0.784323,%,layout 0.784323,%,schematic}}} \
        "*values.csv line 5: not a value of the extracted layout: *"
}

krab::test::case wiring_corners_repeated_value_fails {
    krab::test::wiring::fails repeated_value {{values append "nfet_pair_1_8_d2_err,ff_cold,0.9,%,layout\n"}} \
        "*values.csv line 20: a second value of nfet_pair_1_8_d2_err at ff_cold"
}

krab::test::case wiring_corners_values_not_text_fails {
    krab::test::wiring::fails values_not_text {{values append "nfet_pair_1_8_d2_err,tt,\xff\xfe,%,layout\n"}} \
        "build/signoff/prims_sky130_crossings/spec/values.csv: *codec can't decode*"
}

krab::test::case wiring_corners_extraction_script_without_extract_fails {
    krab::test::wiring::fails extraction_script_without_extract {{extract map {{extract do local} {extract all}}}} \
        "*rc/extract.tcl: 1 'gds read' and 0 'extract do local' lines, not one each"
}

# Nominal elements against signoff's, just either side of 1e-4 of a value
krab::test::case wiring_corners_nominal_elements_edges {
    krab::test::wiring::passes nominal_elements_inside {{flat map {277.029 277.055}}}
    krab::test::wiring::fails nominal_elements_past {{flat map {277.029 277.058}}} \
        "*nominal/flat.spice has other elements than signoff's *rc/flat.spice"
}

krab::test::case wiring_corners_garbled_nominal_netlist_fails {
    krab::test::wiring::fails garbled_nominal_netlist {{flat map {277.029 27x}}} \
        "*rc/flat.spice: the value '27x' is not a number"
}

krab::test::case wiring_corners_port_without_label_fails {
    krab::test::wiring::fails port_without_label {{netlist map {S1__label3x S1__labelx}}} \
        "nfet_pair_1_8: port S1 has labels \\\[\\\] in signoff's netlist, not one"
}

krab::test::case wiring_corners_untied_substrate_fails {
    krab::test::wiring::fails untied_substrate {{netlist append "Rsubstrate untied_substrate 0 1m\n"}} \
        "nfet_pair_1_8: signoff's netlist and * disagree on an untied substrate"
}

krab::test::case wiring_corners_deck_without_cell_fails {
    krab::test::wiring::fails deck_without_cell {
        {build/signoff/prims_sky130_crossings/spec/tb_pair_ratio/ff_cold/cells.spice map {nfet_pair_1_8 nfet_pair_1_9}}
    } "*spec/tb_pair_ratio/ff_cold/cells.spice: 0 subcircuits nfet_pair_1_8, not one"
}

krab::test::case wiring_corners_garbled_deck_fails {
    krab::test::wiring::fails garbled_deck {
        {build/signoff/prims_sky130_crossings/spec/tb_pair_ratio/ss_hot/run.sp map {{Vvdd vdd 0} {Vvdd vdd}}}
    } "*ss_hot/tb_pair_ratio/run.log: ngspice exited *"
}

krab::test::case wiring_corners_figure_twice_fails {
    krab::test::wiring::fails figure_twice {
        {build/signoff/prims_sky130_crossings/spec/tb_pair_ratio/ss_hot/run.sp map
            {{echo nfet_pair_1_8_d1_ua = $&r8_i1_ua} "echo nfet_pair_1_8_d1_ua = \$&r8_i1_ua\necho nfet_pair_1_8_d1_ua = \$&r8_i1_ua"}}
    } "*ss_hot/tb_pair_ratio/run.log: 2 values of nfet_pair_1_8_d1_ua, not one"
}

krab::test::case wiring_corners_figure_not_a_number_fails {
    krab::test::wiring::fails figure_not_a_number {
        {build/signoff/prims_sky130_crossings/spec/tb_pair_ratio/ss_hot/run.sp map
            {{echo nfet_pair_1_8_d1_ua = $&r8_i1_ua} {echo nfet_pair_1_8_d1_ua = 5x}}}
    } "*ss_hot/tb_pair_ratio/run.log: nfet_pair_1_8_d1_ua = 5x is not a number"
}

# Wire resistance out of order
# The nominal extraction takes the high style, and signoff's netlist is the high one, so the
# nominal resistance equals the high one.
krab::test::case wiring_corners_resistance_order_fails {
    set dir [krab::test::wiring::layout resistance_order_source {}]
    lassign [krab::test::wiring::run $dir] code output
    krab::test::check {$code == 0} "the good run exited $code: $output"
    set high [krab::test::read_file [file join $dir build crossings wiring nfet_pair_1_8 high flat.spice]]
    krab::test::wiring::fails resistance_order [list \
        {extract map {{extract do local} "extract style ngspice(hrhc)\nextract do local"}} \
        [list flat write $high]] "nfet_pair_1_8: wire resistance * ohm at high, nominal, low"
}

# Remove the scratch folder
file delete -force $krab::test::wiring::tmp
