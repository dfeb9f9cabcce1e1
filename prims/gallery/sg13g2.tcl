# SG13G2 gallery
set prims [file dirname [file dirname [file normalize [info script]]]]
foreach g {guardring mirror pair resarray npnarray gallery/draw_gallery} { source [file join $prims $g.tcl] }
set kit sg13g2

# One cell per primitive
set cells {
    nfet_mirror_interdigitated {krab::mirror sg13g2 nfet_mirror_interdigitated -device nmos -w 2 -l 1 -nf 2 -ratio 1:1 -units 2 -pattern interdigitated}
    pfet_mirror_1_1_3          {krab::mirror sg13g2 pfet_mirror_1_1_3 -device pmos -w 2 -l 1 -nf 2 -ratio 1:1:3 -units 2 -pattern centroid -rows 2}
    nfet_pair_abba             {krab::pair sg13g2 nfet_pair_abba -device nmos -w 2 -l 1 -nf 2 -units 2 -pattern ABBA}
    nfet_pair_1_8              {krab::pair sg13g2 nfet_pair_1_8 -device nmos -w 2 -l 1 -nf 2 -units 1 -ratio 8 -share gate -bus 2}
    guard_ring                 {krab::guardring sg13g2 guard_ring -type p -box {0 0 10 6} -net VSS -device nmos -w 2 -l 1 -nf 3}
}

# One cell per other option
# SG13G2 has one threshold per device type, so the SKY130 cells of other roles have nmos or pmos here.
lappend cells \
    nfet_mirror_1_1_min           {krab::mirror sg13g2 nfet_mirror_1_1_min -device nmos -w 0.15 -l 0.13 -nf 1 -ratio 1:1 -units 1} \
    nfet_mirror_short_gate_nf2    {krab::mirror sg13g2 nfet_mirror_short_gate_nf2 -device nmos -w 1 -l 0.13 -nf 2 -ratio 1:1 -units 1} \
    nfet_mirror_1_2_dummies2      {krab::mirror sg13g2 nfet_mirror_1_2_dummies2 -device nmos -w 1 -l 0.5 -nf 3 -ratio 1:2 -units 1 -dummies 2} \
    nfet_mirror_1_2_3_4_gate      {krab::mirror sg13g2 nfet_mirror_1_2_3_4_gate -device nmos -w 3 -l 2 -nf 4 -ratio 1:2:3:4 -units 1 -diode 0 -dummies 0} \
    pfet_mirror_2_1_centroid      {krab::mirror sg13g2 pfet_mirror_2_1_centroid -device pmos -w 1 -l 0.5 -nf 2 -ratio 2:1 -units 2 -pattern centroid} \
    pfet_mirror_rows2_ring_min    {krab::mirror sg13g2 pfet_mirror_rows2_ring_min -device pmos -w 2 -l 1 -nf 2 -ratio 1:1 -units 2 -pattern centroid -rows 2 -ring 0.3} \
    pfet_mirror_1_3_min           {krab::mirror sg13g2 pfet_mirror_1_3_min -device pmos -w 0.15 -l 0.13 -nf 1 -ratio 1:3 -units 2 -pattern centroid} \
    nfet_pair_abba_baab           {krab::pair sg13g2 nfet_pair_abba_baab -device nmos -w 2 -l 1 -nf 2 -units 4 -pattern ABBA/BAAB} \
    pfet_pair_1_50_rows2          {krab::pair sg13g2 pfet_pair_1_50_rows2 -device pmos -w 1 -l 1 -nf 1 -units 2 -ratio 50 -share gate -rows 2 -pattern centroid} \
    nfet_pair_wide_dummies2       {krab::pair sg13g2 nfet_pair_wide_dummies2 -device nmos -w 10 -l 4 -nf 8 -units 2 -pattern centroid -dummies 2 -ring 1.5} \
    guard_ring_n_vdd              {krab::guardring sg13g2 guard_ring_n_vdd -type n -box {0 0 3 2.51} -net VDD -device pmos -w 1 -l 0.13 -nf 3} \
    guard_ring_min                {krab::guardring sg13g2 guard_ring_min -type p -box {0 0 1.53 1.45} -width 0.3 -device nmos -w 0.15 -l 0.13 -nf 1}

# Three odd branches in one centroid row
lappend cells \
    nfet_mirror_3_3_1_centroid        {krab::mirror sg13g2 nfet_mirror_3_3_1_centroid -device nmos -w 2 -l 1 -nf 2 -ratio 3:3:1 -units 1 -pattern centroid} \
    pfet_mirror_1_1_1_units3_centroid {krab::mirror sg13g2 pfet_mirror_1_1_1_units3_centroid -device pmos -w 1 -l 0.5 -nf 2 -ratio 1:1:1 -units 3 -pattern centroid}

# Latch-up reach of tall cells
# A tap stripe between two rows of tall units, tap columns beside units taller than the ring reaches,
# and a unit as wide as the columns reach, 39.34 um.
lappend cells \
    nfet_mirror_tall_rows2     {krab::mirror sg13g2 nfet_mirror_tall_rows2 -device nmos -w 25 -l 4 -nf 2 -ratio 1:3 -units 2 -pattern centroid -rows 2} \
    pfet_mirror_tall_rows2     {krab::mirror sg13g2 pfet_mirror_tall_rows2 -device pmos -w 40 -l 2 -nf 2 -ratio 1:3 -units 2 -pattern centroid -rows 2} \
    nfet_pair_tall_tap_columns {krab::pair sg13g2 nfet_pair_tall_tap_columns -device nmos -w 45 -l 2 -nf 2 -units 4 -ratio 1 -pattern centroid} \
    nfet_pair_tap_columns_reach_edge {krab::pair sg13g2 nfet_pair_tap_columns_reach_edge -device nmos -w 40 -l 4.5 -nf 8 -units 2 -ratio 1 -pattern interdigitated}

# Rings at the largest box within the latch-up reach of the enclosed device
lappend cells \
    guard_ring_reach_edge   {krab::guardring sg13g2 guard_ring_reach_edge -type p -box {0 0 39.8 39.8} -net VSS -device nmos -w 2 -l 1 -nf 3} \
    guard_ring_n_reach_edge {krab::guardring sg13g2 guard_ring_n_reach_edge -type n -box {0 0 39.8 39.8} -net VDD -device pmos -w 2 -l 1 -nf 3}

# The widest bus, in two rows
lappend cells nfet_mirror_1_2_bus4 {krab::mirror sg13g2 nfet_mirror_1_2_bus4 -device nmos -w 2 -l 1 -nf 2 -ratio 1:2 -units 2 -pattern centroid -rows 2 -bus 4}

# Unit-resistor arrays
# R1 and R2 of 4:18 units with RS of 6, common-centroid; a series and a parallel branch; the
# smallest width and length.
lappend cells \
    res_array_r1_r2_rs {krab::resarray sg13g2 res_array_r1_r2_rs -w 1 -l 10 -ratio 4:18:6 -pattern centroid -dummies 1} \
    res_array_series_parallel {krab::resarray sg13g2 res_array_series_parallel -w 1 -l 10 -ratio 3:3 -connect {series parallel} -pattern interdigitated -dummies 2} \
    res_array_min {krab::resarray sg13g2 res_array_min -w 0.5 -l 0.96 -ratio 2:2 -pattern ABBA -dummies 1}

# 1:N bipolar arrays: all of Q1 active, dummies around an even active count, one active unit
lappend cells \
    npn_array_3x3         {krab::npnarray sg13g2 npn_array_3x3 -npn npn13G2 -rows 3 -cols 3} \
    npn_array_11x11       {krab::npnarray sg13g2 npn_array_11x11 -npn npn13G2 -rows 11 -cols 11 -active 100} \
    npn_array_3x3_active1 {krab::npnarray sg13g2 npn_array_3x3_active1 -npn npn13G2 -rows 3 -cols 3 -active 1}

# The ends of the arrays' ranges: the widest and longest resistor unit, the largest npn array, and
# an array of rows and columns of unequal count
lappend cells \
    res_array_widest {krab::resarray sg13g2 res_array_widest -w 20 -l 100 -ratio 2:1 -pattern interdigitated -dummies 1} \
    npn_array_13x13  {krab::npnarray sg13g2 npn_array_13x13 -npn npn13G2 -rows 13 -cols 13} \
    npn_array_5x3    {krab::npnarray sg13g2 npn_array_5x3 -npn npn13G2 -rows 5 -cols 3 -active 10}

# Draw every cell, then write its GDS
krab::draw_gallery $kit $cells
quit -noprompt
