# SKY130 gallery
set prims [file dirname [file dirname [file normalize [info script]]]]
foreach g {guardring mirror pair resarray npnarray gallery/draw_gallery} { source [file join $prims $g.tcl] }
set kit sky130

# One cell per primitive
set cells {
    nfet_mirror_interdigitated {krab::mirror sky130 nfet_mirror_interdigitated -device nmos -w 2 -l 1 -nf 2 -ratio 1:1 -units 2 -pattern interdigitated}
    pfet_lvt_mirror_1_1_3      {krab::mirror sky130 pfet_lvt_mirror_1_1_3 -device pmos_lvt -w 2 -l 1 -nf 2 -ratio 1:1:3 -units 2 -pattern centroid -rows 2}
    nfet_pair_abba             {krab::pair sky130 nfet_pair_abba -device nmos -w 2 -l 1 -nf 2 -units 2 -pattern ABBA}
    nfet_pair_1_8              {krab::pair sky130 nfet_pair_1_8 -device nmos -w 2 -l 1 -nf 2 -units 1 -ratio 8 -share gate -bus 2}
    guard_ring                 {krab::guardring sky130 guard_ring -type p -box {0 0 10 6} -net VSS -device nmos -w 2 -l 1 -nf 3}
}

# One cell per other option
lappend cells \
    nfet_mirror_1_1_min           {krab::mirror sky130 nfet_mirror_1_1_min -device nmos -w 0.42 -l 0.15 -nf 1 -ratio 1:1 -units 1} \
    nfet_mirror_short_gate_nf2    {krab::mirror sky130 nfet_mirror_short_gate_nf2 -device nmos -w 1 -l 0.26 -nf 2 -ratio 1:1 -units 1} \
    nfet_mirror_1_2_dummies2      {krab::mirror sky130 nfet_mirror_1_2_dummies2 -device nmos -w 1 -l 0.5 -nf 3 -ratio 1:2 -units 1 -dummies 2} \
    nfet_lvt_mirror_1_2_3_4_gate  {krab::mirror sky130 nfet_lvt_mirror_1_2_3_4_gate -device nmos_lvt -w 3 -l 2 -nf 4 -ratio 1:2:3:4 -units 1 -diode 0 -dummies 0} \
    pfet_hvt_mirror_2_1_centroid  {krab::mirror sky130 pfet_hvt_mirror_2_1_centroid -device pmos_hvt -w 1 -l 0.5 -nf 2 -ratio 2:1 -units 2 -pattern centroid} \
    pfet_mirror_rows2_ring_min    {krab::mirror sky130 pfet_mirror_rows2_ring_min -device pmos -w 2 -l 1 -nf 2 -ratio 1:1 -units 2 -pattern centroid -rows 2 -ring 0.41} \
    pfet_lvt_mirror_1_3_min       {krab::mirror sky130 pfet_lvt_mirror_1_3_min -device pmos_lvt -w 0.42 -l 0.35 -nf 1 -ratio 1:3 -units 2 -pattern centroid} \
    nfet_pair_abba_baab           {krab::pair sky130 nfet_pair_abba_baab -device nmos -w 2 -l 1 -nf 2 -units 4 -pattern ABBA/BAAB} \
    pfet_lvt_pair_1_50_rows2      {krab::pair sky130 pfet_lvt_pair_1_50_rows2 -device pmos_lvt -w 1 -l 1 -nf 1 -units 2 -ratio 50 -share gate -rows 2 -pattern centroid} \
    nfet_pair_wide_dummies2       {krab::pair sky130 nfet_pair_wide_dummies2 -device nmos -w 10 -l 4 -nf 8 -units 2 -pattern centroid -dummies 2 -ring 1.5} \
    guard_ring_n_vdd              {krab::guardring sky130 guard_ring_n_vdd -type n -box {0 0 3 2.51} -net VDD -device pmos -w 1 -l 0.15 -nf 3} \
    guard_ring_min                {krab::guardring sky130 guard_ring_min -type p -box {0 0 1.27 1.53} -width 0.41 -device nmos -w 0.42 -l 0.15 -nf 1}

# Regression cells from the random draw
# The draw's narrow n-type sets, moved onto the 0.01 um device grid, and their neighbours: units
# that Magic writes in lambda, and a pfet unit at the grid step next to a refused size.
lappend cells \
    draw_nfet_mirror_narrow_centroid  {krab::mirror sky130 draw_nfet_mirror_narrow_centroid -device nmos -w 0.67 -l 3.42 -nf 1 -units 12 -ratio 7:1:7 -pattern centroid -rows 2 -dummies 1 -diode 0 -ring 4.915} \
    draw_nfet_mirror_narrow_nf9       {krab::mirror sky130 draw_nfet_mirror_narrow_nf9 -device nmos -w 0.91 -l 10.16 -nf 9 -units 1 -ratio 1:3 -pattern interdigitated -rows 1 -dummies 2 -diode 0 -ring 1.355} \
    draw_nfet_lvt_pair_lambda_unit    {krab::pair sky130 draw_nfet_lvt_pair_lambda_unit -device nmos_lvt -w 0.67 -l 3.42 -nf 1 -units 2 -ratio 3 -pattern interdigitated} \
    draw_pfet_hvt_mirror_device_grid  {krab::mirror sky130 draw_pfet_hvt_mirror_device_grid -device pmos_hvt -w 0.45 -l 7.53 -nf 7 -units 1 -ratio 1:4 -pattern centroid -dummies 0 -diode 0 -ring 3.465}

# Three odd branches in one centroid row
lappend cells \
    nfet_mirror_3_3_1_centroid        {krab::mirror sky130 nfet_mirror_3_3_1_centroid -device nmos -w 2 -l 1 -nf 2 -ratio 3:3:1 -units 1 -pattern centroid} \
    pfet_mirror_1_1_1_units3_centroid {krab::mirror sky130 pfet_mirror_1_1_1_units3_centroid -device pmos -w 1 -l 0.5 -nf 2 -ratio 1:1:1 -units 3 -pattern centroid}

# Latch-up reach of tall cells, from a drawn pfet pair and three cells near it. The drawn set's
# -w 16.745 and -l 9.225 are off the kit's 0.01 um device grid, so its cell has the sizes the kit
# drew from them, -w 16.75 and -l 9.23.
lappend cells draw_pfet_pair_tall_rows2 {krab::pair sky130 draw_pfet_pair_tall_rows2 -device pmos -w 16.75 -l 9.23 -nf 2 -units 2 -ratio 3 -pattern centroid -rows 2 -dummies 2 -share source -ring 1.4}
lappend cells nfet_lvt_mirror_tall_rows2 {krab::mirror sky130 nfet_lvt_mirror_tall_rows2 -device nmos_lvt -w 16 -l 4 -nf 2 -ratio 1:3 -units 2 -pattern centroid -rows 2}
lappend cells nfet_pair_tall_tap_columns {krab::pair sky130 nfet_pair_tall_tap_columns -device nmos -w 40 -l 2 -nf 2 -units 4 -ratio 1 -pattern centroid}
lappend cells pfet_mirror_tall_tap_columns_rows2 {krab::mirror sky130 pfet_mirror_tall_tap_columns_rows2 -device pmos -w 30 -l 2 -nf 2 -ratio 1:3 -units 2 -pattern centroid -rows 2}

# Rings at the largest box within the latch-up reach of the enclosed device
lappend cells \
    guard_ring_reach_edge   {krab::guardring sky130 guard_ring_reach_edge -type p -box {0 0 29.5 29.5} -net VSS -device nmos -w 2 -l 1 -nf 3} \
    guard_ring_n_reach_edge {krab::guardring sky130 guard_ring_n_reach_edge -type n -box {0 0 29.5 29.5} -net VDD -device pmos -w 2 -l 1 -nf 3}

# The widest row the row bound allows, with the long unit of the draw's 6 mm pair
lappend cells draw_nfet_lvt_pair_widest_row {krab::pair sky130 draw_nfet_lvt_pair_widest_row -device nmos_lvt -w 0.44 -l 14.87 -nf 11 -units 1 -ratio 2 -pattern interdigitated -dummies 1 -share source -ring 2.49}

# Tap stripes beside each row: the draw's set 8 with 2 and 6 units in place of 13 and 442, whose
# row the row bound refuses, and a pfet mirror near it in two rows
lappend cells \
    draw_nfet_lvt_pair_row_stripes {krab::pair sky130 draw_nfet_lvt_pair_row_stripes -device nmos_lvt -w 22.45 -l 4 -nf 8 -units 2 -ratio 3 -pattern interdigitated -rows 1 -dummies 1 -share gate -ring 1.355} \
    pfet_mirror_row_stripes_rows2  {krab::mirror sky130 pfet_mirror_row_stripes_rows2 -device pmos -w 25 -l 4 -nf 8 -ratio 1:1 -units 2 -pattern centroid -rows 2}

# The widest bus, in two rows
lappend cells nfet_mirror_1_2_bus4 {krab::mirror sky130 nfet_mirror_1_2_bus4 -device nmos -w 2 -l 1 -nf 2 -ratio 1:2 -units 2 -pattern centroid -rows 2 -bus 4}

# Unit-resistor arrays
# R1 and R2 of 4:18 units with RS of 6, common-centroid; a series and a parallel branch; the
# smallest width and length.
lappend cells \
    res_array_r1_r2_rs {krab::resarray sky130 res_array_r1_r2_rs -w 1.41 -l 10 -ratio 4:18:6 -pattern centroid -dummies 1} \
    res_array_series_parallel {krab::resarray sky130 res_array_series_parallel -w 1.41 -l 10 -ratio 3:3 -connect {series parallel} -pattern interdigitated -dummies 2} \
    res_array_min {krab::resarray sky130 res_array_min -w 0.35 -l 0.51 -ratio 2:2 -pattern ABBA -dummies 1}

# 1:N bipolar arrays: all of Q1 active, dummies around an even active count, one active unit
lappend cells \
    npn_array_3x3         {krab::npnarray sky130 npn_array_3x3 -npn sky130_fd_pr__npn_05v5_W1p00L1p00 -rows 3 -cols 3} \
    npn_array_11x11       {krab::npnarray sky130 npn_array_11x11 -npn sky130_fd_pr__npn_05v5_W1p00L1p00 -rows 11 -cols 11 -active 100} \
    npn_array_3x3_active1 {krab::npnarray sky130 npn_array_3x3_active1 -npn sky130_fd_pr__npn_05v5_W1p00L1p00 -rows 3 -cols 3 -active 1}

# The ends of the arrays' ranges: the widest and longest resistor unit, the largest npn array, an
# array of rows and columns of unequal count, and the npn of the 1 x 2 um emitter
lappend cells \
    res_array_widest         {krab::resarray sky130 res_array_widest -w 5.73 -l 100 -ratio 2:1 -pattern interdigitated -dummies 1} \
    npn_array_13x13          {krab::npnarray sky130 npn_array_13x13 -npn sky130_fd_pr__npn_05v5_W1p00L1p00 -rows 13 -cols 13} \
    npn_array_5x3_emitter_l2 {krab::npnarray sky130 npn_array_5x3_emitter_l2 -npn sky130_fd_pr__npn_05v5_W1p00L2p00 -rows 5 -cols 3 -active 10}

# Draw every cell, then write its GDS
krab::draw_gallery $kit $cells
quit -noprompt
