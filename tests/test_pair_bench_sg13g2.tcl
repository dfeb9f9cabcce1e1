# SG13G2 pair bench tests

source [file join [file dirname [file normalize [info script]]] bench_lib.tcl]

namespace eval krab::test::sgpbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tmp [krab::test::scratch sgpbench]
    variable n 0
    variable body {}
    # Pairs: figure, factor, drawn ratio
    variable pairs {
        nfet_pair_abba_d2  kabba 1
        nfet_pair_1_8_d2   kr8   8
    }
}

# Netlist the bench once
proc krab::test::sgpbench::body {} {
    variable body
    variable tmp
    if {$body ne ""} { return $body }
    set cells {nfet_pair_abba {D1 D2 G1 G2 S B} nfet_pair_1_8 {G D1 D2 S1 S2 B}}
    set body [krab::test::bench::netlist tb_pair_ratio_sg13g2 $cells $tmp sg13g2]
    return $body
}

# Run the bench on the stand-ins at 1.2 V
proc krab::test::sgpbench::run {params {fixture 1} {edit {}}} {
    variable tmp
    variable root
    variable n
    variable pairs
    incr n
    set dir [file join $tmp run$n]
    set p {}
    foreach {fig k nominal} $pairs { dict set p $k $nominal }
    set p [dict merge $p $params]
    set fx [expr {$fixture ? [file join $root tests cases pair_bench_sg13g2_fixture.spice] : ""}]
    return [krab::test::bench::run $dir "SG13G2 pair bench on ideal stand-ins" $p $fx \
                [string map $edit [body]] 1.2]
}

# Check one figure within 1e-6
interp alias {} krab::test::sgpbench::near {} krab::test::bench::near

# Every pair PCT off its ratio
proc krab::test::sgpbench::all_at {pct} {
    variable pairs
    return [krab::test::bench::pairs_at $pairs $pct]
}

# Bench wiring
krab::test::case pair_bench_sg13g2_wiring {
    set b [krab::test::sgpbench::body]
    foreach want {
        {Vcm cm 0 {vcm}}
        {Vabba_d1 cm abba_d1 0}
        {Vabba_d2 cm abba_d2 0}
        {xabba abba_d1 abba_d2 cm cm abba_s 0 nfet_pair_abba}
        {Iabba_tail abba_s 0 {2*i_abba}}
        {Ir8_ref vdd r8_ref {i_r8}}
        {Vr8_d1 r8_ref r8_d1 0}
        {xr8 r8_d1 r8_d1 r8_d2 0 0 0 nfet_pair_1_8}
        {Er8_d1 r8_copy 0 r8_d1 0 1}
        {Vr8_d2 r8_copy r8_d2 0}
        {.param vcm=0.65 i_abba=10u i_r8=5u}
    } {
        krab::test::check {[string first $want $b] >= 0} "the bench has no line '$want'"
    }
    krab::test::check {![regexp -nocase {\n\.(lib|include)\s} $b]} "the bench carries its own models or cells"
}

# Tight solver between the operating point and the sweep
krab::test::case pair_bench_sg13g2_sweep_tight {
    krab::test::bench::sweeps_tight [krab::test::sgpbench::body]
}

# gm/Id of an exponential diode
# A diode of emission coefficient 2.236 and IS = 20 nA at 5 uA sits at 0.32 V with gm/Id = 17.36 /V,
# as the kit's D1 does. Its sweep points give (0.02) / (n Vt ln((1.01 I + IS) / (0.99 I + IS)))
# exactly, and the figure must be within 0.1 % of that. At ngspice's default tolerances it reads
# 0.25 % low.
krab::test::case pair_bench_sg13g2_gm_id_exponential_diode {
    set dir [file join $krab::test::sgpbench::tmp diode]
    set fx [file join $krab::test::sgpbench::root tests cases pair_bench_sg13g2_diode_fixture.spice]
    set p {kabba 1}
    set f [krab::test::bench::run $dir "SG13G2 pair bench on a diode stand-in" $p $fx [krab::test::sgpbench::body] 1.2]
    set vt [expr {8.617333262e-5 * 300.15}]
    set i 5e-6
    set is 2e-8
    set want [expr {0.02 / (2.236 * $vt * log((1.01 * $i + $is) / (0.99 * $i + $is)))}]
    krab::test::check {[dict exists $f nfet_pair_1_8_gm_id_per_v]} "gm/Id was not printed: $f"
    set got [dict get $f nfet_pair_1_8_gm_id_per_v]
    krab::test::check {abs($got / $want - 1) < 1e-3} "gm/Id = $got /V, expected $want /V within 0.1 %"
}

# Limit cases
krab::test::bench::pair_limit_cases pair_bench_sg13g2 krab::test::sgpbench

# Drawn ratios and bias
# The stand-ins split the tail equally, put S 20 kOhm times I(D1) below vcm and the 1:8 diode at
# 50 kOhm times I(D1), whose gm/Id is 1 / (50 kOhm 5 uA).
krab::test::case pair_bench_sg13g2_drawn_ratio_and_bias {
    set f [krab::test::sgpbench::run {}]
    foreach {r k nominal} $krab::test::sgpbench::pairs {
        krab::test::sgpbench::near $f ${r}_err_pct 0
        krab::test::sgpbench::near $f ${r}_ratio $nominal
    }
    krab::test::sgpbench::near $f vcm_v 0.65
    krab::test::sgpbench::near $f nfet_pair_abba_d1_ua 10
    krab::test::sgpbench::near $f nfet_pair_abba_vs_v 0.45
    krab::test::sgpbench::near $f nfet_pair_1_8_d1_ua 5
    krab::test::sgpbench::near $f nfet_pair_1_8_vgs1_v 0.25
    krab::test::sgpbench::near $f nfet_pair_1_8_gm_id_per_v 4
}

# Unequal branches, both orders
krab::test::case pair_bench_sg13g2_unequal_both_orders {
    set f [krab::test::sgpbench::run {kabba 1.02 kr8 7.92}]
    krab::test::sgpbench::near $f nfet_pair_abba_d2_err_pct 2.0
    krab::test::sgpbench::near $f nfet_pair_abba_d2_ratio 1.02
    krab::test::sgpbench::near $f nfet_pair_1_8_d2_err_pct -1.0
    krab::test::sgpbench::near $f nfet_pair_1_8_d2_err_abs_pct 1.0
    krab::test::sgpbench::near $f nfet_pair_1_8_d2_ratio 7.92
    set f [krab::test::sgpbench::run {kabba 0.99 kr8 8.16}]
    krab::test::sgpbench::near $f nfet_pair_abba_d2_err_pct -1.0
    krab::test::sgpbench::near $f nfet_pair_abba_d2_err_abs_pct 1.0
    krab::test::sgpbench::near $f nfet_pair_abba_d2_ratio 0.99
    krab::test::sgpbench::near $f nfet_pair_1_8_d2_err_pct 2.0
    krab::test::sgpbench::near $f nfet_pair_1_8_d2_ratio 8.16
}

# Tail split off equal
# With D2 at 1.02 times D1 the tail's 20 uA gives I(D1) = 20 / 2.02 uA and S 20 kOhm times that below vcm.
krab::test::case pair_bench_sg13g2_tail_split {
    set f [krab::test::sgpbench::run {kabba 1.02}]
    krab::test::sgpbench::near $f nfet_pair_abba_d1_ua [expr {20 / 2.02}]
    krab::test::sgpbench::near $f nfet_pair_abba_vs_v [expr {0.65 - 20e3 * 20e-6 / 2.02}]
}

# Dead pairs, no error
# A tail and a reference of 1 pA leave each D1 at 1 pA or below, as a dead pair's residue, and the
# stand-ins keep the drawn ratio.
krab::test::case pair_bench_sg13g2_dead_pairs_print_no_error {
    set f [krab::test::sgpbench::run {} 1 {{i_abba=10u i_r8=5u} {i_abba=1p i_r8=1p}}]
    krab::test::sgpbench::near $f nfet_pair_1_8_d1_ua 1e-6
    krab::test::sgpbench::near $f nfet_pair_abba_d1_ua 1e-6
    foreach {r k nominal} $krab::test::sgpbench::pairs {
        krab::test::check {![dict exists $f ${r}_err_abs_pct]} "${r}_err_abs_pct printed for a dead pair: $f"
        krab::test::check {![dict exists $f ${r}_ratio]} "${r}_ratio printed for a dead pair: $f"
    }
    krab::test::check {![dict exists $f nfet_pair_1_8_gm_id_per_v]} "gm/Id printed for a dead pair: $f"
}

# Ratio and error just either side of 1 nA in D1
# Each D2 is 2 % above its drawn ratio. The shared-source pair's tail 2 i splits 1 : 1.02, so D1
# carries 0.98 nA, then 1.02 nA. The 1:8 pair's D1 carries its reference, 0.99 nA, then 1.01 nA,
# where the stand-in diode's gm/Id is 1 / (50 kOhm 1.01 nA).
krab::test::case pair_bench_sg13g2_current_floor {
    set high [krab::test::sgpbench::all_at 2.0]
    set f [krab::test::sgpbench::run $high 1 {{i_abba=10u i_r8=5u} {i_abba=0.99n i_r8=0.99n}}]
    krab::test::sgpbench::near $f nfet_pair_abba_d1_ua [expr {2 * 0.99e-3 / 2.02}]
    krab::test::sgpbench::near $f nfet_pair_1_8_d1_ua 0.99e-3
    foreach {r k nominal} $krab::test::sgpbench::pairs {
        krab::test::check {![dict exists $f ${r}_err_abs_pct]} "${r}_err_abs_pct printed below 1 nA: $f"
        krab::test::check {![dict exists $f ${r}_ratio]} "${r}_ratio printed below 1 nA: $f"
    }
    krab::test::check {![dict exists $f nfet_pair_1_8_gm_id_per_v]} "gm/Id printed below 1 nA: $f"
    set f [krab::test::sgpbench::run $high 1 {{i_abba=10u i_r8=5u} {i_abba=1.03n i_r8=1.01n}}]
    krab::test::sgpbench::near $f nfet_pair_abba_d1_ua [expr {2 * 1.03e-3 / 2.02}]
    krab::test::sgpbench::near $f nfet_pair_1_8_d1_ua 1.01e-3
    foreach {r k nominal} $krab::test::sgpbench::pairs {
        krab::test::sgpbench::near $f ${r}_err_pct 2.0
        krab::test::sgpbench::near $f ${r}_err_abs_pct 2.0
    }
    krab::test::sgpbench::near $f nfet_pair_1_8_gm_id_per_v [expr {1 / (50e3 * 1.01e-9)}]
}

# No cells, no figures
krab::test::case pair_bench_sg13g2_missing_cells_print_nothing {
    set f [krab::test::sgpbench::run {} 0]
    krab::test::check {[dict size $f] == 0} "figures printed without the cells: $f"
}

# One cell missing, no figures
krab::test::case pair_bench_sg13g2_one_cell_missing_prints_nothing {
    set f [krab::test::sgpbench::run {} 1 {{ nfet_pair_1_8} { nfet_pair_missing}}]
    krab::test::check {[dict size $f] == 0} "figures printed with a cell missing: $f"
}

# Garbled cell, no figures
# The shared-source pair loses its bulk node, so the stand-in has one port too few.
krab::test::case pair_bench_sg13g2_garbled_cell_prints_nothing {
    set f [krab::test::sgpbench::run {} 1 {{abba_s 0 nfet_pair_abba} {abba_s nfet_pair_abba}}]
    krab::test::check {[dict size $f] == 0} "figures printed with a garbled cell: $f"
}

# No current, no error
krab::test::case pair_bench_sg13g2_no_current_prints_no_error {
    set f [krab::test::sgpbench::run {} 1 {{i_abba=10u i_r8=5u} {i_abba=0 i_r8=0}}]
    krab::test::check {[dict exists $f vcm_v]} "the bench did not run: $f"
    foreach {r k nominal} $krab::test::sgpbench::pairs {
        krab::test::check {![dict exists $f ${r}_err_abs_pct]} "${r}_err_abs_pct printed with no current: $f"
    }
    krab::test::check {![dict exists $f nfet_pair_1_8_gm_id_per_v]} "gm/Id printed with no current: $f"
}

# Remove the scratch folder
file delete -force $krab::test::sgpbench::tmp
