# Crossings table tests

namespace eval krab::test::crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root signoff crossings table.py]
    variable cases [file join $root tests cases crossings]
    variable tmp [krab::test::scratch crossings]

    # Where each fixed input goes in a working folder
    variable places {
        config  {tiny_crossings.toml signoff/crossings/tiny.toml}
        gallery {tiny.toml signoff/tiny.toml}
        values  {values.csv build/signoff/tiny_crossings/spec/values.csv}
        report  {report.json build/signoff/tiny_crossings/report.json}
    }
}

# Lay out a working folder
# EDITS is a list of {INPUT ACTION TEXT}, where INPUT is a place or a path in the folder and
# ACTION is map (a string map list), append, write or delete.
proc krab::test::crossings::layout {name edits} {
    variable tmp
    variable cases
    variable places
    set dir [file join $tmp $name]
    file delete -force $dir
    dict for {input place} $places {
        lassign $place fixture path
        file mkdir [file dirname [file join $dir $path]]
        file copy [file join $cases $fixture] [file join $dir $path]
    }
    krab::test::edit_inputs $dir $places $edits
    return $dir
}

# Run table.py in a working folder
# Returns {exit output}, with stderr in the output. Only a run of python3 that exits counts, so a
# missing python3 raises an error.
proc krab::test::crossings::run {dir arguments} {
    variable script
    set here [pwd]
    cd $dir
    set rc [catch {krab::test::exit_output [list python3 $script {*}$arguments]} result]
    cd $here
    if {$rc} { error $result }
    lassign $result code output
    puts "  table.py [join $arguments] in [file tail $dir]: exit $code, [lindex [split $output \n] 0]"
    return [list $code $output]
}

# Expect the tables from good input
proc krab::test::crossings::passes {name edits} {
    set dir [layout $name $edits]
    lassign [run $dir signoff/crossings/tiny.toml] code output
    krab::test::check {$code == 0} "table.py exited $code: $output"
    return $output
}

# Expect a failure with its message
proc krab::test::crossings::fails {name edits pattern {arguments signoff/crossings/tiny.toml}} {
    set dir [layout $name $edits]
    lassign [run $dir $arguments] code output
    krab::test::check {$code != 0} "table.py exited 0 and printed: $output"
    krab::test::check {[string match "crossings table: $pattern" $output]} \
        "expected 'crossings table: $pattern', got: $output"
    krab::test::check {[string first "| row |" $output] < 0} "table.py printed a table: $output"
}

# Good input
krab::test::case crossings_table_good_input {
    krab::test::has_lines [krab::test::crossings::passes good_input {}] {
        "| corner | process | res and cap | temperature (C) | supply (V) |"
        "| ss_low_res_cold | ss | low | -20 | 1.8 |"
        "| ff_hot_low_vdd | ff | typical | 100 | 1.62 |"
        "| row | limit | ss_low_res_cold | ff_hot_low_vdd | status |"
        "| pair_d2_err | at most 1 % | 0.712826 | 0.582106 | pass |"
        "| pair_d1_ua | at least 4.5 uA, at most 5.5 uA | 5.62 | 4.98 | fail |"
        "| pair_d2_halfvdd_err | none (stretch) | 2.0403 | -0.104406 | measured |"
    }
}

krab::test::case crossings_table_leaves_out_included_corners {
    set krab::test::crossings::output [krab::test::crossings::passes included_corners {}]
    krab::test::check {[string first 0.0199101 $krab::test::crossings::output] < 0 && \
                       [string first "| tt |" $krab::test::crossings::output] < 0} \
        "the included corner tt is in the tables:\n$krab::test::crossings::output"
}

krab::test::case crossings_table_res_and_cap_apart {
    krab::test::has_lines [krab::test::crossings::passes res_cap_apart {
        {config map {{cap = "low"} {cap = "high"}}}
    }] {
        "| ss_low_res_cold | ss | res low, cap high | -20 | 1.8 |"
    }
}

# Bad arguments and configurations
krab::test::case crossings_table_no_argument_fails {
    krab::test::crossings::fails no_argument {} "give one crossings configuration*" {}
}

krab::test::case crossings_table_missing_configuration_fails {
    krab::test::crossings::fails missing_configuration {} \
        "signoff/crossings/nosuch.toml: *No such file*" signoff/crossings/nosuch.toml
}

krab::test::case crossings_table_missing_include_fails {
    krab::test::crossings::fails missing_include {{gallery delete}} "signoff/tiny.toml: *No such file*"
}

krab::test::case crossings_table_garbled_configuration_fails {
    krab::test::crossings::fails garbled_configuration {{gallery append "\[\[spec\]\nname = \n"}} \
        "signoff/tiny.toml: *"
}

krab::test::case crossings_table_include_loop_fails {
    krab::test::crossings::fails include_loop {
        {gallery map {{kind = "analog"} {include = "signoff/crossings/tiny.toml"
kind = "analog"}}}
    } "*include loop*signoff/crossings/tiny.toml*signoff/tiny.toml*signoff/crossings/tiny.toml*"
}

krab::test::case crossings_table_self_include_fails {
    krab::test::crossings::fails self_include {
        {config map {{include = "signoff/tiny.toml"} {include = ["signoff/tiny.toml", "signoff/crossings/tiny.toml"]}}}
    } "*include loop*"
}

krab::test::case crossings_table_included_twice_fails {
    krab::test::crossings::fails included_twice {
        {config map {{include = "signoff/tiny.toml"} {include = ["signoff/tiny.toml", "signoff/tiny.toml"]}}}
    } "signoff/tiny.toml is included twice*"
}

krab::test::case crossings_table_included_twice_through_another_fails {
    krab::test::crossings::fails included_twice_through_another {
        {config map {{include = "signoff/tiny.toml"} {include = ["signoff/tiny.toml", "signoff/other.toml"]}}}
        {signoff/other.toml write "# Another gallery\ninclude = \"signoff/tiny.toml\"\n"}
    } "signoff/tiny.toml is included twice*"
}

krab::test::case crossings_table_row_twice_fails {
    krab::test::crossings::fails row_twice {
        {config append "\n\[\[spec\]\]\nname = \"pair_d2_err\"\nfigure = \"tb_ratio.pair_d2_err_abs_pct\"\nmax = 2\n"}
    } "the configuration holds the row pair_d2_err twice"
}

krab::test::case crossings_table_corner_twice_fails {
    krab::test::crossings::fails corner_twice {{config map {{name = "ss_low_res_cold"} {name = "tt"}}}} \
        "the configuration holds the corner tt twice"
}

krab::test::case crossings_table_corner_without_key_fails {
    krab::test::crossings::fails corner_without_temp {{config map {{temp = -20} {}}}} \
        "signoff/crossings/tiny.toml: the corner ss_low_res_cold has no temp"
    krab::test::crossings::fails corner_without_name {{config map {{name = "ff_hot_low_vdd"} {}}}} \
        "signoff/crossings/tiny.toml: a corner with no name"
}

krab::test::case crossings_table_row_without_name_fails {
    krab::test::crossings::fails row_without_name {{gallery map {{name = "pair_d1_ua"} {}}}} \
        "signoff/tiny.toml: a \\\[\\\[spec\\\]\\\] row with no name"
}

krab::test::case crossings_table_no_corner_of_its_own_fails {
    krab::test::crossings::fails no_corner_of_its_own {
        {config write "# Crossings with no corner\ninclude = \"signoff/tiny.toml\"\nname = \"tiny_crossings\"\n"}
    } "signoff/crossings/tiny.toml adds no corner of its own"
}

krab::test::case crossings_table_no_spec_row_fails {
    krab::test::crossings::fails no_spec_row {
        {gallery write "# Gallery with no row\nkind = \"analog\"\n"}
    } "*hold no \\\[\\\[spec\\\]\\\] row"
}

# Bad values.csv
krab::test::case crossings_table_missing_values_fails {
    krab::test::crossings::fails missing_values {{values delete}} \
        "build/signoff/tiny_crossings/spec/values.csv: *run the crossings first"
}

krab::test::case crossings_table_wrong_header_fails {
    krab::test::crossings::fails wrong_header {
        {values map {row,where,value,unit,netlist row,where,value,unit}}
    } "*values.csv: the first line is not 'row,where,value,unit,netlist'"
}

krab::test::case crossings_table_empty_values_fails {
    krab::test::crossings::fails empty_values {{values write ""}} "*values.csv: the first line is not*"
}

krab::test::case crossings_table_wrong_field_count_fails {
    krab::test::crossings::fails wrong_field_count {{values append "pair_d2_err,tt,0.7,%\n"}} \
        "*values.csv line 11: 4 fields, not 5"
}

krab::test::case crossings_table_open_quote_fails {
    krab::test::crossings::fails open_quote {
        {values map {pair_d1_ua,tt,5.01 {pair_d1_ua,"tt,5.01}}}
    } "*values.csv line 5: 2 fields, not 5"
}

krab::test::case crossings_table_value_not_a_number_fails {
    krab::test::crossings::fails value_not_a_number {{values map {0.582106 0.58x}}} \
        "*values.csv line 4: value '0.58x' is not a number"
}

krab::test::case crossings_table_value_nan_fails {
    krab::test::crossings::fails value_nan {{values map {0.582106 nan}}} \
        "*values.csv line 4: value 'nan' is not a number"
}

krab::test::case crossings_table_value_inf_fails {
    krab::test::crossings::fails value_inf {{values map {5.62 inf}}} \
        "*values.csv line 6: value 'inf' is not a number"
}

krab::test::case crossings_table_values_not_text_fails {
    krab::test::crossings::fails values_not_text {{values append "pair_d2_err,tt,\xff\xfe,%,layout\n"}} \
        "build/signoff/tiny_crossings/spec/values.csv: *"
}

krab::test::case crossings_table_schematic_netlist_fails {
    krab::test::crossings::fails schematic_netlist {
        {values map {0.712826,%,layout 0.712826,%,schematic}}
    } "*values.csv line 3: netlist 'schematic', not the extracted 'layout'"
}

krab::test::case crossings_table_repeated_value_fails {
    krab::test::crossings::fails repeated_value {
        {values append "pair_d2_err,ss_low_res_cold,0.7,%,layout\n"}
    } "*values.csv line 11: a second value of pair_d2_err at ss_low_res_cold"
}

krab::test::case crossings_table_missing_value_at_crossing_fails {
    krab::test::crossings::fails missing_value_at_crossing {
        {values map {"pair_d1_ua,ff_hot_low_vdd,4.98,uA,layout\n" ""}}
    } "*values.csv: no value of pair_d1_ua at ff_hot_low_vdd"
}

krab::test::case crossings_table_value_without_row_fails {
    krab::test::crossings::fails value_without_row {{values append ",ss_low_res_cold,0.7,%,layout\n"}} \
        "*values.csv line 11: no row name"
}

krab::test::case crossings_table_value_without_corner_fails {
    krab::test::crossings::fails value_without_corner {{values append "pair_d2_err,,0.7,%,layout\n"}} \
        "*values.csv line 11: no corner"
}

krab::test::case crossings_table_corner_not_in_configuration_fails {
    krab::test::crossings::fails corner_not_in_configuration {
        {values append "pair_d2_err,ss_extra,0.7,%,layout\n"}
    } "*values.csv line 11: corner ss_extra, which the configuration does not name"
}

krab::test::case crossings_table_row_not_in_configuration_fails {
    krab::test::crossings::fails row_not_in_configuration {
        {values append "old_row,ss_low_res_cold,1,%,layout\n"}
    } "*values.csv: rows that the configuration does not hold: old_row"
}

# Bad report.json
krab::test::case crossings_table_missing_report_fails {
    krab::test::crossings::fails missing_report {{report delete}} \
        "build/signoff/tiny_crossings/report.json: no spec check with items *"
}

krab::test::case crossings_table_garbled_report_fails {
    krab::test::crossings::fails garbled_report {{report map {"\"items\": \[" "\"items\": "}}} \
        "*report.json: no spec check with items *"
}

krab::test::case crossings_table_report_without_spec_fails {
    krab::test::crossings::fails report_without_spec {{report write "{\"checks\": {\"drc\": {}}}\n"}} \
        "*report.json: no spec check with items *"
}

krab::test::case crossings_table_item_without_status_fails {
    krab::test::crossings::fails item_without_status {{report map {{"status": "fail", "text"} {"text"}}}} \
        "*report.json: no spec check with items *"
}

krab::test::case crossings_table_no_verdict_on_gated_row_fails {
    krab::test::crossings::fails no_verdict_on_gated_row {
        {report map {{"name": "pair_d1_ua"} {"name": "pair_d1_ma"}}}
    } "*report.json: no verdict on row pair_d1_ua"
}

# Remove the scratch folder
file delete -force $krab::test::crossings::tmp
