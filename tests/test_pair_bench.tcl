# Pair bench tests

source [file join [file dirname [file normalize [info script]]] bench_lib.tcl]

namespace eval krab::test::pbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tmp [krab::test::scratch pbench]
    variable n 0
    variable body {}
    # Pairs: figure, factor, drawn ratio
    variable pairs {
        nfet_pair_abba_d2             kabba 1
        nfet_pair_abba_baab_d2        kbaab 1
        nfet_pair_wide_dummies2_d2    kwide 1
        nfet_pair_1_8_d2              kr8   8
        pfet_lvt_pair_1_50_rows2_d2   kr50  50
    }
}

# Netlist the bench once
proc krab::test::pbench::body {} {
    variable body
    variable tmp
    if {$body ne ""} { return $body }
    set cells {}
    foreach cell {nfet_pair_abba nfet_pair_abba_baab nfet_pair_wide_dummies2} { dict set cells $cell {D1 D2 G1 G2 S B} }
    foreach cell {nfet_pair_1_8 pfet_lvt_pair_1_50_rows2} { dict set cells $cell {G D1 D2 S1 S2 B} }
    set body [krab::test::bench::netlist tb_pair_ratio $cells $tmp]
    return $body
}

# Run the bench on the stand-ins
proc krab::test::pbench::run {params {fixture 1} {edit {}}} {
    variable tmp
    variable root
    variable n
    variable pairs
    incr n
    set dir [file join $tmp run$n]
    set p {}
    foreach {fig k nominal} $pairs { dict set p $k $nominal }
    set p [dict merge $p $params]
    set fx [expr {$fixture ? [file join $root tests cases pair_bench_fixture.spice] : ""}]
    return [krab::test::bench::run $dir "pair bench on ideal stand-ins" $p $fx [string map $edit [body]]]
}

# Check one figure within 1e-6
interp alias {} krab::test::pbench::near {} krab::test::bench::near

# Every pair PCT off its ratio
proc krab::test::pbench::all_at {pct} {
    variable pairs
    return [krab::test::bench::pairs_at $pairs $pct]
}

# Bench wiring
krab::test::case pair_bench_wiring {
    set b [krab::test::pbench::body]
    foreach want {
        {Vabba_d1 cm abba_d1 0}
        {Vabba_d2 cm abba_d2 0}
        {xabba abba_d1 abba_d2 cm cm abba_s 0 nfet_pair_abba}
        {Iabba_tail abba_s 0 {2*i_abba}}
        {xbaab baab_d1 baab_d2 cm cm baab_s 0 nfet_pair_abba_baab}
        {xwide wide_d1 wide_d2 cm cm wide_s 0 nfet_pair_wide_dummies2}
        {Iwide_tail wide_s 0 {2*i_wide}}
        {Ir8_ref vdd r8_ref {i_r8}}
        {xr8 r8_d1 r8_d1 r8_d2 0 0 0 nfet_pair_1_8}
        {Er8_d1 r8_copy 0 r8_d1 0 1}
        {Vr8_d2 r8_copy r8_d2 0}
        {xr50 r50_d1 r50_d1 r50_d2 vdd vdd vdd pfet_lvt_pair_1_50_rows2}
        {Vr50_d1 r50_d1 r50_ref 0}
        {Vr50_d2 r50_d2 r50_copy 0}
    } {
        krab::test::check {[string first $want $b] >= 0} "the bench has no line '$want'"
    }
    krab::test::check {![regexp -nocase {\n\.(lib|include)\s} $b]} "the bench carries its own models or cells"
}

# Limit cases
krab::test::bench::pair_limit_cases pair_bench krab::test::pbench

# Drawn ratios and bias
# The stand-ins split the tail equally and put S 20 kOhm times I(D1) below vcm.
krab::test::case pair_bench_drawn_ratio_and_bias {
    set f [krab::test::pbench::run {}]
    foreach {r k nominal} $krab::test::pbench::pairs {
        krab::test::pbench::near $f ${r}_err_pct 0
        krab::test::pbench::near $f ${r}_ratio $nominal
    }
    foreach {cell ua} {nfet_pair_abba 10 nfet_pair_abba_baab 20 nfet_pair_wide_dummies2 50 nfet_pair_1_8 5
                       pfet_lvt_pair_1_50_rows2 0.5} {
        krab::test::pbench::near $f ${cell}_d1_ua $ua
    }
    krab::test::pbench::near $f vcm_v 1.0
    krab::test::pbench::near $f nfet_pair_abba_vs_v 0.8
    krab::test::pbench::near $f nfet_pair_abba_baab_vs_v 0.6
    krab::test::pbench::near $f nfet_pair_wide_dummies2_vs_v 0.0
    krab::test::pbench::near $f nfet_pair_1_8_vgs1_v 0.3
    krab::test::pbench::near $f pfet_lvt_pair_1_50_rows2_vsg1_v 0.03
}

# Unequal branches, both orders
krab::test::case pair_bench_unequal_both_orders {
    set f [krab::test::pbench::run {kabba 1.02 kbaab 1.02 kwide 1.02 kr8 8.16 kr50 51}]
    foreach {r k nominal} $krab::test::pbench::pairs { krab::test::pbench::near $f ${r}_err_pct 2.0 }
    krab::test::pbench::near $f nfet_pair_1_8_d2_ratio 8.16
    set f [krab::test::pbench::run {kabba 0.98 kbaab 0.98 kwide 0.98 kr8 7.92 kr50 49.5}]
    foreach r {nfet_pair_abba_d2 nfet_pair_abba_baab_d2 nfet_pair_wide_dummies2_d2} {
        krab::test::pbench::near $f ${r}_err_pct -2.0
        krab::test::pbench::near $f ${r}_err_abs_pct 2.0
    }
    krab::test::pbench::near $f nfet_pair_1_8_d2_err_pct -1.0
    krab::test::pbench::near $f pfet_lvt_pair_1_50_rows2_d2_err_pct -1.0
    krab::test::pbench::near $f pfet_lvt_pair_1_50_rows2_d2_ratio 49.5
}

# Each pair its own figure
krab::test::case pair_bench_each_pair_its_own_figure {
    set errs {0.3 -0.6 1.2 -2.4 4.8}
    foreach order [list $errs [lreverse $errs]] {
        set p {}
        set i 0
        foreach {r k nominal} $krab::test::pbench::pairs {
            dict set p $k [expr {$nominal * (1 + [lindex $order $i] / 100.0)}]
            incr i
        }
        set f [krab::test::pbench::run $p]
        set i 0
        foreach {r k nominal} $krab::test::pbench::pairs {
            krab::test::pbench::near $f ${r}_err_pct [lindex $order $i]
            incr i
        }
    }
}

# No cells, no figures
krab::test::case pair_bench_missing_cells_print_nothing {
    set f [krab::test::pbench::run {} 0]
    krab::test::check {[dict size $f] == 0} "figures printed without the cells: $f"
}

# One cell missing, no figures
krab::test::case pair_bench_one_cell_missing_prints_nothing {
    set f [krab::test::pbench::run {} 1 {{ nfet_pair_1_8} { nfet_pair_missing}}]
    krab::test::check {[dict size $f] == 0} "figures printed with a cell missing: $f"
}

# No current, no error
krab::test::case pair_bench_no_current_prints_no_error {
    set f [krab::test::pbench::run {} 1 {{i_abba=10u i_baab=20u i_wide=50u i_r8=5u i_r50=0.5u}
                                       {i_abba=0 i_baab=0 i_wide=0 i_r8=0 i_r50=0}}]
    krab::test::check {[dict exists $f vcm_v]} "the bench did not run: $f"
    foreach {r k nominal} $krab::test::pbench::pairs {
        krab::test::check {![dict exists $f ${r}_err_abs_pct]} "${r}_err_abs_pct printed with no current: $f"
    }
}

# Dead pairs, no error
# A tail and references of 1 pA leave each D1 at 1 pA or below, as a dead pair's residue, and
# the stand-ins keep the drawn ratio.
krab::test::case pair_bench_dead_pairs_print_no_error {
    set f [krab::test::pbench::run {} 1 {{i_abba=10u i_baab=20u i_wide=50u i_r8=5u i_r50=0.5u}
                                       {i_abba=1p i_baab=1p i_wide=1p i_r8=1p i_r50=1p}}]
    krab::test::pbench::near $f nfet_pair_1_8_d1_ua 1e-6
    foreach {r k nominal} $krab::test::pbench::pairs {
        krab::test::check {![dict exists $f ${r}_err_abs_pct]} "${r}_err_abs_pct printed for a dead pair: $f"
        krab::test::check {![dict exists $f ${r}_ratio]} "${r}_ratio printed for a dead pair: $f"
    }
}

# Ratio and error just either side of 1 nA in D1
# Each D2 is 2 % above its drawn ratio. A shared-source pair's tail 2 i splits 1 : 1.02, so D1
# carries 0.98 nA, then 1.02 nA. A ratio pair's D1 carries its reference, 0.99 nA, then 1.01 nA.
krab::test::case pair_bench_current_floor {
    set high [krab::test::pbench::all_at 2.0]
    set below {i_abba=0.99n i_baab=0.99n i_wide=0.99n i_r8=0.99n i_r50=0.99n}
    set above {i_abba=1.03n i_baab=1.03n i_wide=1.03n i_r8=1.01n i_r50=1.01n}
    set f [krab::test::pbench::run $high 1 [list {i_abba=10u i_baab=20u i_wide=50u i_r8=5u i_r50=0.5u} $below]]
    krab::test::pbench::near $f nfet_pair_abba_d1_ua [expr {2 * 0.99e-3 / 2.02}]
    krab::test::pbench::near $f pfet_lvt_pair_1_50_rows2_d1_ua 0.99e-3
    foreach {r k nominal} $krab::test::pbench::pairs {
        krab::test::check {![dict exists $f ${r}_err_abs_pct]} "${r}_err_abs_pct printed below 1 nA: $f"
    }
    set f [krab::test::pbench::run $high 1 [list {i_abba=10u i_baab=20u i_wide=50u i_r8=5u i_r50=0.5u} $above]]
    krab::test::pbench::near $f nfet_pair_abba_d1_ua [expr {2 * 1.03e-3 / 2.02}]
    krab::test::pbench::near $f pfet_lvt_pair_1_50_rows2_d1_ua 1.01e-3
    foreach {r k nominal} $krab::test::pbench::pairs {
        krab::test::pbench::near $f ${r}_err_pct 2.0
        krab::test::pbench::near $f ${r}_err_abs_pct 2.0
    }
}

# Remove the scratch folder
file delete -force $krab::test::pbench::tmp
