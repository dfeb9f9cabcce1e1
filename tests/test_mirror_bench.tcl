# Mirror bench tests

source [file join [file dirname [file normalize [info script]]] bench_lib.tcl]

namespace eval krab::test::mbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tmp [krab::test::scratch mbench]
    variable n 0
    variable body {}
}

# Netlist the bench once
proc krab::test::mbench::body {} {
    variable body
    variable tmp
    if {$body ne ""} { return $body }
    set cells {nfet_mirror_interdigitated {D0 D1 S B} pfet_lvt_mirror_1_1_3 {D0 D1 D2 S B}
               nfet_lvt_mirror_1_2_3_4_gate {G D0 D1 D2 D3 S B}}
    foreach cell {nfet_mirror_1_1_min nfet_mirror_1_2_dummies2 pfet_hvt_mirror_2_1_centroid
                  pfet_mirror_rows2_ring_min pfet_lvt_mirror_1_3_min} {
        dict set cells $cell {D0 D1 S B}
    }
    set body [krab::test::bench::netlist tb_mirror_ratio $cells $tmp]
    return $body
}

# Run the bench on the stand-ins
proc krab::test::mbench::run {params {fixture 1} {edit {}}} {
    variable tmp
    variable root
    variable n
    incr n
    set dir [file join $tmp run$n]
    variable others
    set p {kn1 1 kp1 1 kp2 3 gout 0}
    foreach {fig k nominal} $others { dict set p $k $nominal }
    set p [dict merge $p $params]
    set fx [expr {$fixture ? [file join $root tests cases mirror_bench_fixture.spice] : ""}]
    return [krab::test::bench::run $dir "mirror bench on ideal stand-ins" $p $fx [string map $edit [body]]]
}

# Check one figure within 1e-6
interp alias {} krab::test::mbench::near {} krab::test::bench::near

# First mirrors' figures at equal VDS
set krab::test::mbench::eq_figures {nmirror_d1_err pmirror_d1_err pmirror_d2_err}

# Other mirrors: figure, factor, drawn ratio
set krab::test::mbench::others {
    nfet_mirror_1_1_min_d1             knmin1  1
    nfet_mirror_1_2_dummies2_d1        kn12_1  2
    nfet_lvt_mirror_1_2_3_4_gate_d1    knlvt1  2
    nfet_lvt_mirror_1_2_3_4_gate_d2    knlvt2  3
    nfet_lvt_mirror_1_2_3_4_gate_d3    knlvt3  4
    pfet_hvt_mirror_2_1_centroid_d1    kphvt1  0.5
    pfet_mirror_rows2_ring_min_d1      kprows1 1
    pfet_lvt_mirror_1_3_min_d1         kpmin1  3
}

# Other mirrors PCT off their ratio
proc krab::test::mbench::others_at {pct} {
    variable others
    set p {}
    foreach {fig k nominal} $others { dict set p $k [expr {$nominal * (1 + $pct / 100.0)}] }
    return $p
}

# Bench wiring
krab::test::case mirror_bench_wiring {
    set b [krab::test::mbench::body]
    foreach want {
        {xn_eq n_d0 n_d1 0 0 nfet_mirror_interdigitated}
        {xn_half nh_d0 nh_d1 0 0 nfet_mirror_interdigitated}
        {xp_eq p_d0 p_d1 p_d2 vdd vdd pfet_lvt_mirror_1_1_3}
        {xp_half ph_d0 ph_d1 ph_d2 vdd vdd pfet_lvt_mirror_1_1_3}
        {En_d1 n_copy 0 n_d0 0 1}
        {Ep_d0 p_copy 0 p_d0 0 1}
        {xnmin nmin_d0 nmin_d1 0 0 nfet_mirror_1_1_min}
        {Enmin_d0 nmin_copy 0 nmin_d0 0 1}
        {Vnmin_d1 nmin_copy nmin_d1 0}
        {xn12 n12_d0 n12_d1 0 0 nfet_mirror_1_2_dummies2}
        {xnlvt nlvt_d0 nlvt_d0 nlvt_d1 nlvt_d2 nlvt_d3 0 0 nfet_lvt_mirror_1_2_3_4_gate}
        {Vnlvt_d3 nlvt_copy nlvt_d3 0}
        {xphvt phvt_d0 phvt_d1 vdd vdd pfet_hvt_mirror_2_1_centroid}
        {Vphvt_d1 phvt_d1 phvt_copy 0}
        {xprows prows_d0 prows_d1 vdd vdd pfet_mirror_rows2_ring_min}
        {xpmin pmin_d0 pmin_d1 vdd vdd pfet_lvt_mirror_1_3_min}
        {Epmin_d0 pmin_copy 0 pmin_d0 0 1}
    } {
        krab::test::check {[string first $want $b] >= 0} "the bench has no line '$want'"
    }
    krab::test::check {![regexp -nocase {\n\.(lib|include)\s} $b]} "the bench carries its own models or cells"
}

# Outputs 1.1 % high, past the limit
krab::test::case mirror_bench_err_just_past_limit_high {
    set f [krab::test::mbench::run [dict merge {kn1 1.011 kp1 1.011 kp2 3.033} [krab::test::mbench::others_at 1.1]]]
    foreach r $krab::test::mbench::eq_figures {
        krab::test::mbench::near $f ${r}_pct 1.1
        krab::test::mbench::near $f ${r}_abs_pct 1.1
    }
    foreach {r k nominal} $krab::test::mbench::others {
        krab::test::mbench::near $f ${r}_err_pct 1.1
        krab::test::mbench::near $f ${r}_err_abs_pct 1.1
    }
}

# Outputs 1.1 % low, past the limit
krab::test::case mirror_bench_err_just_past_limit_low {
    set f [krab::test::mbench::run [dict merge {kn1 0.989 kp1 0.989 kp2 2.967} [krab::test::mbench::others_at -1.1]]]
    foreach r $krab::test::mbench::eq_figures {
        krab::test::mbench::near $f ${r}_pct -1.1
        krab::test::mbench::near $f ${r}_abs_pct 1.1
    }
    foreach {r k nominal} $krab::test::mbench::others {
        krab::test::mbench::near $f ${r}_err_pct -1.1
        krab::test::mbench::near $f ${r}_err_abs_pct 1.1
    }
}

# Outputs 0.9 % off, inside the limit
krab::test::case mirror_bench_err_inside_limit {
    set f [krab::test::mbench::run {kn1 1.009 kp1 0.991 kp2 3.027}]
    krab::test::mbench::near $f nmirror_d1_err_abs_pct 0.9
    krab::test::mbench::near $f pmirror_d1_err_abs_pct 0.9
    krab::test::mbench::near $f pmirror_d2_err_abs_pct 0.9
    set f [krab::test::mbench::run [krab::test::mbench::others_at 0.9]]
    foreach {r k nominal} $krab::test::mbench::others { krab::test::mbench::near $f ${r}_err_abs_pct 0.9 }
    set f [krab::test::mbench::run [krab::test::mbench::others_at -0.9]]
    foreach {r k nominal} $krab::test::mbench::others { krab::test::mbench::near $f ${r}_err_abs_pct 0.9 }
}

# Unequal D1 and D2, both orders
krab::test::case mirror_bench_d1_d2_not_swapped {
    set f [krab::test::mbench::run {kp1 1.02 kp2 2.97}]
    krab::test::mbench::near $f pmirror_d1_err_pct 2.0
    krab::test::mbench::near $f pmirror_d2_err_pct -1.0
    krab::test::mbench::near $f pmirror_d2_ratio 2.97
    set f [krab::test::mbench::run {kp1 0.99 kp2 3.06}]
    krab::test::mbench::near $f pmirror_d1_err_pct -1.0
    krab::test::mbench::near $f pmirror_d2_err_pct 2.0
    krab::test::mbench::near $f pmirror_d2_ratio 3.06
}

# Output conductance at vdd/2
# The outputs sit 0.3 V past the 0.6 V diode, so 100 gout 0.3 V / 10 uA is +3 %.
krab::test::case mirror_bench_halfvdd_sign_and_size {
    set f [krab::test::mbench::run {gout 1e-6}]
    foreach r $krab::test::mbench::eq_figures { krab::test::mbench::near $f ${r}_pct 0 }
    foreach r {nmirror_d1 pmirror_d1 pmirror_d2} {
        krab::test::mbench::near $f ${r}_halfvdd_err_pct 3.0
        krab::test::mbench::near $f ${r}_halfvdd_err_abs_pct 3.0
    }
    krab::test::mbench::near $f nmirror_vgs0_v 0.6
    krab::test::mbench::near $f pmirror_vsg0_v 0.6
    krab::test::mbench::near $f nmirror_iref_ua 10
    krab::test::mbench::near $f pmirror_iref_ua 10
}

# No cells, no figures
krab::test::case mirror_bench_missing_cells_print_nothing {
    set f [krab::test::mbench::run {} 0]
    krab::test::check {[dict size $f] == 0} "figures printed without the cells: $f"
}

# No reference current, no error
krab::test::case mirror_bench_no_reference_prints_no_error {
    set f [krab::test::mbench::run {} 1 {{.param iref=10u} {.param iref=0}}]
    foreach r $krab::test::mbench::eq_figures {
        krab::test::check {![dict exists $f ${r}_abs_pct]} "${r}_abs_pct printed with no reference current: $f"
    }
}

# Other mirrors at their drawn ratios
krab::test::case mirror_bench_others_drawn_ratio {
    set f [krab::test::mbench::run {}]
    foreach {r k nominal} $krab::test::mbench::others {
        krab::test::mbench::near $f ${r}_err_pct 0
        krab::test::mbench::near $f ${r}_ratio $nominal
    }
    foreach {cell ua} {nfet_mirror_1_1_min 2 nfet_mirror_1_2_dummies2 10 nfet_lvt_mirror_1_2_3_4_gate 5
                       pfet_hvt_mirror_2_1_centroid 4 pfet_mirror_rows2_ring_min 4 pfet_lvt_mirror_1_3_min 0.5} {
        krab::test::mbench::near $f ${cell}_iref_ua $ua
    }
    # Diode voltage, 60 kOhm times iref
    krab::test::mbench::near $f nfet_mirror_1_1_min_vgs0_v 0.12
    krab::test::mbench::near $f nfet_lvt_mirror_1_2_3_4_gate_vgs0_v 0.3
    krab::test::mbench::near $f pfet_hvt_mirror_2_1_centroid_vsg0_v 0.24
    krab::test::mbench::near $f pfet_lvt_mirror_1_3_min_vsg0_v 0.03
}

# Other mirrors unequal, both orders
krab::test::case mirror_bench_others_unequal_both_orders {
    set errs {0.2 -0.3 0.5 -0.7 1.3 -1.7 2.9 -3.1}
    foreach order [list $errs [lreverse $errs]] {
        set p {}
        set i 0
        foreach {r k nominal} $krab::test::mbench::others {
            dict set p $k [expr {$nominal * (1 + [lindex $order $i] / 100.0)}]
            incr i
        }
        set f [krab::test::mbench::run $p]
        set i 0
        foreach {r k nominal} $krab::test::mbench::others {
            set e [lindex $order $i]
            krab::test::mbench::near $f ${r}_err_pct $e
            krab::test::mbench::near $f ${r}_err_abs_pct [expr {abs($e)}]
            krab::test::mbench::near $f ${r}_ratio [expr {$nominal * (1 + $e / 100.0)}]
            incr i
        }
    }
}

# One cell missing, no figures
krab::test::case mirror_bench_one_cell_missing_prints_nothing {
    set f [krab::test::mbench::run {} 1 {{ nfet_lvt_mirror_1_2_3_4_gate} { nfet_lvt_mirror_missing}}]
    krab::test::check {[dict size $f] == 0} "figures printed with a cell missing: $f"
}

# Other mirrors without current, no error
krab::test::case mirror_bench_others_no_reference_prints_no_error {
    set f [krab::test::mbench::run {} 1 {{.param i_nmin=2u i_n12=10u i_nlvt=5u i_phvt=4u i_prows=4u i_pmin=0.5u}
                                       {.param i_nmin=0 i_n12=0 i_nlvt=0 i_phvt=0 i_prows=0 i_pmin=0}}]
    krab::test::check {[dict exists $f nmirror_d1_err_abs_pct]} "the first mirrors lost their figures: $f"
    foreach {r k nominal} $krab::test::mbench::others {
        krab::test::check {![dict exists $f ${r}_err_abs_pct]} "${r}_err_abs_pct printed with no reference current: $f"
    }
}

# Every reference at one current
proc krab::test::mbench::references_at {current} {
    return [list {.param iref=10u} ".param iref=$current" \
                {.param i_nmin=2u i_n12=10u i_nlvt=5u i_phvt=4u i_prows=4u i_pmin=0.5u} \
                ".param i_nmin=$current i_n12=$current i_nlvt=$current i_phvt=$current i_prows=$current i_pmin=$current"]
}

# Dead mirrors, no error
# References of 1 pA leave each D0 at 1 pA, as a dead mirror's residue, and the stand-ins keep the
# drawn ratio.
krab::test::case mirror_bench_dead_mirrors_print_no_error {
    set f [krab::test::mbench::run {} 1 [krab::test::mbench::references_at 1p]]
    krab::test::mbench::near $f nmirror_iref_ua 1e-6
    krab::test::mbench::near $f pfet_lvt_mirror_1_3_min_iref_ua 1e-6
    foreach r {nmirror_d1 pmirror_d1 pmirror_d2} {
        foreach fig [list ${r}_err_abs_pct ${r}_ratio ${r}_halfvdd_err_abs_pct] {
            krab::test::check {![dict exists $f $fig]} "$fig printed for a dead mirror: $f"
        }
    }
    foreach {r k nominal} $krab::test::mbench::others {
        krab::test::check {![dict exists $f ${r}_err_abs_pct]} "${r}_err_abs_pct printed for a dead mirror: $f"
        krab::test::check {![dict exists $f ${r}_ratio]} "${r}_ratio printed for a dead mirror: $f"
    }
}

# Ratio and error just either side of 1 nA in D0
# Every output is 2 % above its drawn ratio, and each D0 carries its reference, 0.99 nA, then 1.01 nA.
krab::test::case mirror_bench_current_floor {
    set high [dict merge {kn1 1.02 kp1 1.02 kp2 3.06} [krab::test::mbench::others_at 2.0]]
    set f [krab::test::mbench::run $high 1 [krab::test::mbench::references_at 0.99n]]
    krab::test::mbench::near $f nmirror_iref_ua 0.99e-3
    krab::test::mbench::near $f pfet_lvt_mirror_1_3_min_iref_ua 0.99e-3
    foreach r {nmirror_d1 pmirror_d1 pmirror_d2} {
        foreach fig [list ${r}_err_abs_pct ${r}_halfvdd_err_abs_pct] {
            krab::test::check {![dict exists $f $fig]} "$fig printed below 1 nA: $f"
        }
    }
    foreach {r k nominal} $krab::test::mbench::others {
        krab::test::check {![dict exists $f ${r}_err_abs_pct]} "${r}_err_abs_pct printed below 1 nA: $f"
    }
    set f [krab::test::mbench::run $high 1 [krab::test::mbench::references_at 1.01n]]
    krab::test::mbench::near $f nmirror_iref_ua 1.01e-3
    krab::test::mbench::near $f pfet_lvt_mirror_1_3_min_iref_ua 1.01e-3
    foreach r {nmirror_d1 pmirror_d1 pmirror_d2} {
        krab::test::mbench::near $f ${r}_err_pct 2.0
        krab::test::mbench::near $f ${r}_err_abs_pct 2.0
        krab::test::mbench::near $f ${r}_halfvdd_err_pct 2.0
    }
    foreach {r k nominal} $krab::test::mbench::others {
        krab::test::mbench::near $f ${r}_err_pct 2.0
        krab::test::mbench::near $f ${r}_err_abs_pct 2.0
    }
}

# Remove the scratch folder
file delete -force $krab::test::mbench::tmp
