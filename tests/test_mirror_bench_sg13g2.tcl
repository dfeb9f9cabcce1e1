# SG13G2 mirror bench tests

source [file join [file dirname [file normalize [info script]]] bench_lib.tcl]

namespace eval krab::test::sgmbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tmp [krab::test::scratch sgmbench]
    variable n 0
    variable body {}
}

# Netlist the bench once
proc krab::test::sgmbench::body {} {
    variable body
    variable tmp
    if {$body ne ""} { return $body }
    set cells {nfet_mirror_interdigitated {D0 D1 S B} pfet_mirror_1_1_3 {D0 D1 D2 S B}}
    set body [krab::test::bench::netlist tb_mirror_ratio_sg13g2 $cells $tmp sg13g2]
    return $body
}

# Run the bench on the stand-ins at 1.2 V
proc krab::test::sgmbench::run {params {fixture 1} {edit {}}} {
    variable tmp
    variable root
    variable n
    incr n
    set dir [file join $tmp run$n]
    set p [dict merge {kn1 1 kp1 1 kp2 3 gout 0} $params]
    set fx [expr {$fixture ? [file join $root tests cases mirror_bench_sg13g2_fixture.spice] : ""}]
    return [krab::test::bench::run $dir "SG13G2 mirror bench on ideal stand-ins" $p $fx \
                [string map $edit [body]] 1.2]
}

# Check one figure within 1e-6
interp alias {} krab::test::sgmbench::near {} krab::test::bench::near

# Figures at equal VDS
set krab::test::sgmbench::eq_figures {
    nfet_mirror_interdigitated_d1_err pfet_mirror_1_1_3_d1_err pfet_mirror_1_1_3_d2_err
}

# Bench wiring
krab::test::case mirror_bench_sg13g2_wiring {
    set b [krab::test::sgmbench::body]
    foreach want {
        {Vhalf halfvdd 0 {vdd/2}}
        {Inref vdd n_ref {i_nmirror}}
        {xn_eq n_d0 n_d1 0 0 nfet_mirror_interdigitated}
        {En_d1 n_copy 0 n_d0 0 1}
        {Vn_d1 n_copy n_d1 0}
        {xn_half nh_d0 nh_d1 0 0 nfet_mirror_interdigitated}
        {Vnh_d1 halfvdd nh_d1 0}
        {Ipref p_ref 0 {i_pmirror}}
        {xp_eq p_d0 p_d1 p_d2 vdd vdd pfet_mirror_1_1_3}
        {Ep_d0 p_copy 0 p_d0 0 1}
        {Vp_d2 p_d2 p_copy 0}
        {xp_half ph_d0 ph_d1 ph_d2 vdd vdd pfet_mirror_1_1_3}
        {Vph_d2 ph_d2 halfvdd 0}
        {.param i_nmirror=10u i_pmirror=8u}
        {dc inhref 1.98e-9 2.02e-9 2e-11}
        {dc iphref 1.98e-9 2.02e-9 2e-11}
    } {
        krab::test::check {[string first $want $b] >= 0} "the bench has no line '$want'"
    }
    krab::test::check {![regexp -nocase {\n\.(lib|include)\s} $b]} "the bench carries its own models or cells"
}

# Tight solver between the operating point and the sweeps
krab::test::case mirror_bench_sg13g2_sweeps_tight {
    krab::test::bench::sweeps_tight [krab::test::sgmbench::body]
}

# Outputs 1.1 % high, past the limit
krab::test::case mirror_bench_sg13g2_err_just_past_limit_high {
    set f [krab::test::sgmbench::run {kn1 1.011 kp1 1.011 kp2 3.033}]
    foreach r $krab::test::sgmbench::eq_figures {
        krab::test::sgmbench::near $f ${r}_pct 1.1
        krab::test::sgmbench::near $f ${r}_abs_pct 1.1
    }
}

# Outputs 1.1 % low, past the limit
krab::test::case mirror_bench_sg13g2_err_just_past_limit_low {
    set f [krab::test::sgmbench::run {kn1 0.989 kp1 0.989 kp2 2.967}]
    foreach r $krab::test::sgmbench::eq_figures {
        krab::test::sgmbench::near $f ${r}_pct -1.1
        krab::test::sgmbench::near $f ${r}_abs_pct 1.1
    }
}

# Outputs 0.9 % off, inside the limit
krab::test::case mirror_bench_sg13g2_err_inside_limit {
    set f [krab::test::sgmbench::run {kn1 1.009 kp1 0.991 kp2 3.027}]
    foreach r $krab::test::sgmbench::eq_figures { krab::test::sgmbench::near $f ${r}_abs_pct 0.9 }
    set f [krab::test::sgmbench::run {kn1 0.991 kp1 1.009 kp2 2.973}]
    foreach r $krab::test::sgmbench::eq_figures { krab::test::sgmbench::near $f ${r}_abs_pct 0.9 }
}

# Unequal D1 and D2, both orders
# Without output conductance the vdd/2 copy has the same errors.
krab::test::case mirror_bench_sg13g2_d1_d2_not_swapped {
    set f [krab::test::sgmbench::run {kp1 1.02 kp2 2.97}]
    krab::test::sgmbench::near $f pfet_mirror_1_1_3_d1_err_pct 2.0
    krab::test::sgmbench::near $f pfet_mirror_1_1_3_d2_err_pct -1.0
    krab::test::sgmbench::near $f pfet_mirror_1_1_3_d1_ratio 1.02
    krab::test::sgmbench::near $f pfet_mirror_1_1_3_d2_ratio 2.97
    krab::test::sgmbench::near $f pfet_mirror_1_1_3_d1_halfvdd_err_pct 2.0
    krab::test::sgmbench::near $f pfet_mirror_1_1_3_d2_halfvdd_err_pct -1.0
    set f [krab::test::sgmbench::run {kp1 0.99 kp2 3.06}]
    krab::test::sgmbench::near $f pfet_mirror_1_1_3_d1_err_pct -1.0
    krab::test::sgmbench::near $f pfet_mirror_1_1_3_d2_err_pct 2.0
    krab::test::sgmbench::near $f pfet_mirror_1_1_3_d1_ratio 0.99
    krab::test::sgmbench::near $f pfet_mirror_1_1_3_d2_ratio 3.06
    krab::test::sgmbench::near $f pfet_mirror_1_1_3_d1_halfvdd_err_pct -1.0
    krab::test::sgmbench::near $f pfet_mirror_1_1_3_d2_halfvdd_err_pct 2.0
}

# Unequal nfet and pfet, both orders
krab::test::case mirror_bench_sg13g2_nfet_pfet_not_swapped {
    set f [krab::test::sgmbench::run {kn1 1.03 kp1 0.98 kp2 2.94}]
    krab::test::sgmbench::near $f nfet_mirror_interdigitated_d1_err_pct 3.0
    krab::test::sgmbench::near $f nfet_mirror_interdigitated_d1_ratio 1.03
    krab::test::sgmbench::near $f pfet_mirror_1_1_3_d1_err_pct -2.0
    set f [krab::test::sgmbench::run {kn1 0.98 kp1 1.03 kp2 3.09}]
    krab::test::sgmbench::near $f nfet_mirror_interdigitated_d1_err_pct -2.0
    krab::test::sgmbench::near $f pfet_mirror_1_1_3_d1_err_pct 3.0
}

# Output conductance at vdd/2
# The nfet output sits 0.35 V past its 0.25 V diode at 10 uA, so 1 uS gives +3.5 %; the pfet output
# 0.4 V past its 0.2 V diode at 8 uA, +5 % on D1 and on D2 (3 uS, 24 uA).
krab::test::case mirror_bench_sg13g2_halfvdd_sign_and_size {
    set f [krab::test::sgmbench::run {gout 1e-6}]
    foreach r $krab::test::sgmbench::eq_figures { krab::test::sgmbench::near $f ${r}_pct 0 }
    krab::test::sgmbench::near $f halfvdd_v 0.6
    krab::test::sgmbench::near $f nfet_mirror_interdigitated_d1_halfvdd_err_pct 3.5
    krab::test::sgmbench::near $f nfet_mirror_interdigitated_d1_halfvdd_err_abs_pct 3.5
    foreach r {pfet_mirror_1_1_3_d1 pfet_mirror_1_1_3_d2} {
        krab::test::sgmbench::near $f ${r}_halfvdd_err_pct 5
        krab::test::sgmbench::near $f ${r}_halfvdd_err_abs_pct 5
    }
}

# Outputs below vdd/2's current
krab::test::case mirror_bench_sg13g2_halfvdd_negative {
    set f [krab::test::sgmbench::run {gout -1e-6}]
    krab::test::sgmbench::near $f nfet_mirror_interdigitated_d1_halfvdd_err_pct -3.5
    krab::test::sgmbench::near $f nfet_mirror_interdigitated_d1_halfvdd_err_abs_pct 3.5
    krab::test::sgmbench::near $f pfet_mirror_1_1_3_d2_halfvdd_err_pct -5
    krab::test::sgmbench::near $f pfet_mirror_1_1_3_d2_halfvdd_err_abs_pct 5
}

# Reference currents and diode voltages
krab::test::case mirror_bench_sg13g2_bias {
    set f [krab::test::sgmbench::run {}]
    krab::test::sgmbench::near $f nfet_mirror_interdigitated_iref_ua 10
    krab::test::sgmbench::near $f pfet_mirror_1_1_3_iref_ua 8
    krab::test::sgmbench::near $f nfet_mirror_interdigitated_vgs0_v 0.25
    krab::test::sgmbench::near $f pfet_mirror_1_1_3_vsg0_v 0.2
}

# gm/Id of the stand-in diodes
# A 25 kOhm diode has gm/Id = 1 / (25 kOhm I): 4 /V at 10 uA, 5 /V at 8 uA, 20000 /V at 2 nA.
krab::test::case mirror_bench_sg13g2_gm_id {
    set f [krab::test::sgmbench::run {kn1 1.5 kp1 0.5}]
    krab::test::sgmbench::near $f nfet_mirror_interdigitated_gm_id_per_v 4
    krab::test::sgmbench::near $f pfet_mirror_1_1_3_gm_id_per_v 5
    krab::test::sgmbench::near $f nfet_mirror_interdigitated_gm_id_weak_per_v 20000
    krab::test::sgmbench::near $f pfet_mirror_1_1_3_gm_id_weak_per_v 20000
    krab::test::sgmbench::near $f nfet_mirror_interdigitated_weak_d1_na 3
    krab::test::sgmbench::near $f pfet_mirror_1_1_3_weak_d1_na 1
}

# gm/Id with the currents swapped
krab::test::case mirror_bench_sg13g2_gm_id_currents_swapped {
    set f [krab::test::sgmbench::run {} 1 {{.param i_nmirror=10u i_pmirror=8u} {.param i_nmirror=8u i_pmirror=10u}}]
    krab::test::sgmbench::near $f nfet_mirror_interdigitated_iref_ua 8
    krab::test::sgmbench::near $f pfet_mirror_1_1_3_iref_ua 10
    krab::test::sgmbench::near $f nfet_mirror_interdigitated_gm_id_per_v 5
    krab::test::sgmbench::near $f pfet_mirror_1_1_3_gm_id_per_v 4
}

# No cells, no figures
krab::test::case mirror_bench_sg13g2_missing_cells_print_nothing {
    set f [krab::test::sgmbench::run {} 0]
    krab::test::check {[dict size $f] == 0} "figures printed without the cells: $f"
}

# One cell missing, no figures
krab::test::case mirror_bench_sg13g2_one_cell_missing_prints_nothing {
    set f [krab::test::sgmbench::run {} 1 {{ pfet_mirror_1_1_3} { pfet_mirror_missing}}]
    krab::test::check {[dict size $f] == 0} "figures printed with a cell missing: $f"
}

# Garbled cell, no figures
# The equal-VDS nfet copy loses its bulk node, so the stand-in has one port too few.
krab::test::case mirror_bench_sg13g2_garbled_cell_prints_nothing {
    set f [krab::test::sgmbench::run {} 1 {{n_d0 n_d1 0 0 nfet_mirror} {n_d0 n_d1 0 nfet_mirror}}]
    krab::test::check {[dict size $f] == 0} "figures printed with a garbled cell: $f"
}

# No reference current, no error
krab::test::case mirror_bench_sg13g2_no_reference_prints_no_error {
    set f [krab::test::sgmbench::run {} 1 {{.param i_nmirror=10u i_pmirror=8u} {.param i_nmirror=0 i_pmirror=0}}]
    krab::test::check {[dict exists $f halfvdd_v]} "the bench did not run: $f"
    foreach r $krab::test::sgmbench::eq_figures {
        krab::test::check {![dict exists $f ${r}_abs_pct]} "${r}_abs_pct printed with no reference current: $f"
    }
    foreach cell {nfet_mirror_interdigitated pfet_mirror_1_1_3} {
        krab::test::check {![dict exists $f ${cell}_gm_id_per_v]} "${cell}_gm_id_per_v printed with no reference current: $f"
    }
}

# Dead mirrors, no error
# References of 1 pA leave each D0 at 1 pA, as a dead mirror's residue, and the stand-ins keep the
# drawn ratio.
krab::test::case mirror_bench_sg13g2_dead_mirrors_print_no_error {
    set f [krab::test::sgmbench::run {} 1 {{.param i_nmirror=10u i_pmirror=8u} {.param i_nmirror=1p i_pmirror=1p}}]
    krab::test::sgmbench::near $f nfet_mirror_interdigitated_iref_ua 1e-6
    krab::test::sgmbench::near $f pfet_mirror_1_1_3_iref_ua 1e-6
    foreach r {nfet_mirror_interdigitated_d1 pfet_mirror_1_1_3_d1 pfet_mirror_1_1_3_d2} {
        foreach fig [list ${r}_err_abs_pct ${r}_ratio ${r}_halfvdd_err_abs_pct] {
            krab::test::check {![dict exists $f $fig]} "$fig printed for a dead mirror: $f"
        }
    }
    foreach cell {nfet_mirror_interdigitated pfet_mirror_1_1_3} {
        krab::test::check {![dict exists $f ${cell}_gm_id_per_v]} "${cell}_gm_id_per_v printed for a dead mirror: $f"
    }
}

# Ratio and error just either side of 1 nA in D0
# Every output is 2 % above its drawn ratio, and each D0 carries its reference, 0.99 nA, then
# 1.01 nA, where a stand-in diode's gm/Id is 1 / (25 kOhm 1.01 nA).
krab::test::case mirror_bench_sg13g2_current_floor {
    set high {kn1 1.02 kp1 1.02 kp2 3.06}
    set f [krab::test::sgmbench::run $high 1 {{.param i_nmirror=10u i_pmirror=8u} {.param i_nmirror=0.99n i_pmirror=0.99n}}]
    krab::test::sgmbench::near $f nfet_mirror_interdigitated_iref_ua 0.99e-3
    krab::test::sgmbench::near $f pfet_mirror_1_1_3_iref_ua 0.99e-3
    foreach r {nfet_mirror_interdigitated_d1 pfet_mirror_1_1_3_d1 pfet_mirror_1_1_3_d2} {
        foreach fig [list ${r}_err_abs_pct ${r}_halfvdd_err_abs_pct] {
            krab::test::check {![dict exists $f $fig]} "$fig printed below 1 nA: $f"
        }
    }
    foreach cell {nfet_mirror_interdigitated pfet_mirror_1_1_3} {
        krab::test::check {![dict exists $f ${cell}_gm_id_per_v]} "${cell}_gm_id_per_v printed below 1 nA: $f"
    }
    set f [krab::test::sgmbench::run $high 1 {{.param i_nmirror=10u i_pmirror=8u} {.param i_nmirror=1.01n i_pmirror=1.01n}}]
    foreach r {nfet_mirror_interdigitated_d1 pfet_mirror_1_1_3_d1 pfet_mirror_1_1_3_d2} {
        krab::test::sgmbench::near $f ${r}_err_pct 2.0
        krab::test::sgmbench::near $f ${r}_err_abs_pct 2.0
        krab::test::sgmbench::near $f ${r}_halfvdd_err_pct 2.0
    }
    foreach cell {nfet_mirror_interdigitated pfet_mirror_1_1_3} {
        krab::test::sgmbench::near $f ${cell}_gm_id_per_v [expr {1 / (25e3 * 1.01e-9)}]
    }
}

# Remove the scratch folder
file delete -force $krab::test::sgmbench::tmp
