* ratio_bias_check: SKY130 units' gm/Id at the bench currents and at 1 nA
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
vdd vdd 0 1.8
* current per unit (bench current / units in the branch)
* nfet_mirror_interdigitated, nfet_pair_abba, nfet_pair_abba_baab, nfet_pair_1_8: W/L = 4/1, nf = 2, 5 uA
i1 vdd n1 5u
xu1 n1 n1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2
* nfet_mirror_1_1_min: W/L = 0.42/0.15, nf = 1, 2 uA
i2 vdd n2 2u
xu2 n2 n2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
* nfet_mirror_1_2_dummies2: W/L = 3/0.5, nf = 3, 10 uA
i3 vdd n3 10u
xu3 n3 n3 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=3
* nfet_lvt_mirror_1_2_3_4_gate: W/L = 12/2, nf = 4, 5 uA
i4 vdd n4 5u
xu4 n4 n4 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=2 nf=4
* nfet_pair_wide_dummies2: W/L = 80/4, nf = 8, 25 uA
i5 vdd n5 25u
xu5 n5 n5 0 0 sky130_fd_pr__nfet_01v8 w=80 l=4 nf=8
* pfet_lvt_mirror_1_1_3: W/L = 4/1, nf = 2, 5 uA
i6 p6 0 5u
xu6 p6 p6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2
* pfet_hvt_mirror_2_1_centroid: W/L = 2/0.5, nf = 2, 1 uA (4 uA into the 4 units of D0)
i7 p7 0 1u
xu7 p7 p7 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5 nf=2
* pfet_mirror_rows2_ring_min: W/L = 4/1, nf = 2, 2 uA
i8 p8 0 2u
xu8 p8 p8 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2
* pfet_lvt_mirror_1_3_min: W/L = 0.42/0.35, nf = 1, 0.25 uA
i9 p9 0 0.25u
xu9 p9 p9 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1
* pfet_lvt_pair_1_50_rows2: W/L = 1/1, nf = 1, 0.25 uA
i10 p10 0 0.25u
xu10 p10 p10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1
.control
* at the bench current per unit: gm/Id and VGS (VSG), kept as variables for after the second op
op
let g1 = abs(@m.xu1.msky130_fd_pr__nfet_01v8[gm] / @m.xu1.msky130_fd_pr__nfet_01v8[id])
let v1 = v(n1)
set g1 = $&g1
echo nfet_4_1_gm_id_per_v = $&g1
echo nfet_4_1_vgs_v = $&v1
let g2 = abs(@m.xu2.msky130_fd_pr__nfet_01v8[gm] / @m.xu2.msky130_fd_pr__nfet_01v8[id])
let v2 = v(n2)
set g2 = $&g2
echo nfet_0p42_0p15_gm_id_per_v = $&g2
echo nfet_0p42_0p15_vgs_v = $&v2
let g3 = abs(@m.xu3.msky130_fd_pr__nfet_01v8[gm] / @m.xu3.msky130_fd_pr__nfet_01v8[id])
let v3 = v(n3)
set g3 = $&g3
echo nfet_3_0p5_gm_id_per_v = $&g3
echo nfet_3_0p5_vgs_v = $&v3
let g4 = abs(@m.xu4.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xu4.msky130_fd_pr__nfet_01v8_lvt[id])
let v4 = v(n4)
set g4 = $&g4
echo nfet_lvt_12_2_gm_id_per_v = $&g4
echo nfet_lvt_12_2_vgs_v = $&v4
let g5 = abs(@m.xu5.msky130_fd_pr__nfet_01v8[gm] / @m.xu5.msky130_fd_pr__nfet_01v8[id])
let v5 = v(n5)
set g5 = $&g5
echo nfet_80_4_gm_id_per_v = $&g5
echo nfet_80_4_vgs_v = $&v5
let g6 = abs(@m.xu6.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xu6.msky130_fd_pr__pfet_01v8_lvt[id])
let v6 = v(vdd) - v(p6)
set g6 = $&g6
echo pfet_lvt_4_1_gm_id_per_v = $&g6
echo pfet_lvt_4_1_vgs_v = $&v6
let g7 = abs(@m.xu7.msky130_fd_pr__pfet_01v8_hvt[gm] / @m.xu7.msky130_fd_pr__pfet_01v8_hvt[id])
let v7 = v(vdd) - v(p7)
set g7 = $&g7
echo pfet_hvt_2_0p5_gm_id_per_v = $&g7
echo pfet_hvt_2_0p5_vgs_v = $&v7
let g8 = abs(@m.xu8.msky130_fd_pr__pfet_01v8[gm] / @m.xu8.msky130_fd_pr__pfet_01v8[id])
let v8 = v(vdd) - v(p8)
set g8 = $&g8
echo pfet_4_1_gm_id_per_v = $&g8
echo pfet_4_1_vgs_v = $&v8
let g9 = abs(@m.xu9.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xu9.msky130_fd_pr__pfet_01v8_lvt[id])
let v9 = v(vdd) - v(p9)
set g9 = $&g9
echo pfet_lvt_0p42_0p35_gm_id_per_v = $&g9
echo pfet_lvt_0p42_0p35_vgs_v = $&v9
let g10 = abs(@m.xu10.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xu10.msky130_fd_pr__pfet_01v8_lvt[id])
let v10 = v(vdd) - v(p10)
set g10 = $&g10
echo pfet_lvt_1_1_gm_id_per_v = $&g10
echo pfet_lvt_1_1_vgs_v = $&v10
* the same units at 1 nA each (weak inversion)
alter i1 1n
alter i2 1n
alter i3 1n
alter i4 1n
alter i5 1n
alter i6 1n
alter i7 1n
alter i8 1n
alter i9 1n
alter i10 1n
op
let w1 = abs(@m.xu1.msky130_fd_pr__nfet_01v8[gm] / @m.xu1.msky130_fd_pr__nfet_01v8[id])
let f1 = $g1 / w1
echo nfet_4_1_gm_id_1na_per_v = $&w1
echo nfet_4_1_gm_id_fraction = $&f1
let w2 = abs(@m.xu2.msky130_fd_pr__nfet_01v8[gm] / @m.xu2.msky130_fd_pr__nfet_01v8[id])
let f2 = $g2 / w2
echo nfet_0p42_0p15_gm_id_1na_per_v = $&w2
echo nfet_0p42_0p15_gm_id_fraction = $&f2
let w3 = abs(@m.xu3.msky130_fd_pr__nfet_01v8[gm] / @m.xu3.msky130_fd_pr__nfet_01v8[id])
let f3 = $g3 / w3
echo nfet_3_0p5_gm_id_1na_per_v = $&w3
echo nfet_3_0p5_gm_id_fraction = $&f3
let w4 = abs(@m.xu4.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xu4.msky130_fd_pr__nfet_01v8_lvt[id])
let f4 = $g4 / w4
echo nfet_lvt_12_2_gm_id_1na_per_v = $&w4
echo nfet_lvt_12_2_gm_id_fraction = $&f4
let w5 = abs(@m.xu5.msky130_fd_pr__nfet_01v8[gm] / @m.xu5.msky130_fd_pr__nfet_01v8[id])
let f5 = $g5 / w5
echo nfet_80_4_gm_id_1na_per_v = $&w5
echo nfet_80_4_gm_id_fraction = $&f5
let w6 = abs(@m.xu6.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xu6.msky130_fd_pr__pfet_01v8_lvt[id])
let f6 = $g6 / w6
echo pfet_lvt_4_1_gm_id_1na_per_v = $&w6
echo pfet_lvt_4_1_gm_id_fraction = $&f6
let w7 = abs(@m.xu7.msky130_fd_pr__pfet_01v8_hvt[gm] / @m.xu7.msky130_fd_pr__pfet_01v8_hvt[id])
let f7 = $g7 / w7
echo pfet_hvt_2_0p5_gm_id_1na_per_v = $&w7
echo pfet_hvt_2_0p5_gm_id_fraction = $&f7
let w8 = abs(@m.xu8.msky130_fd_pr__pfet_01v8[gm] / @m.xu8.msky130_fd_pr__pfet_01v8[id])
let f8 = $g8 / w8
echo pfet_4_1_gm_id_1na_per_v = $&w8
echo pfet_4_1_gm_id_fraction = $&f8
let w9 = abs(@m.xu9.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xu9.msky130_fd_pr__pfet_01v8_lvt[id])
let f9 = $g9 / w9
echo pfet_lvt_0p42_0p35_gm_id_1na_per_v = $&w9
echo pfet_lvt_0p42_0p35_gm_id_fraction = $&f9
let w10 = abs(@m.xu10.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xu10.msky130_fd_pr__pfet_01v8_lvt[id])
let f10 = $g10 / w10
echo pfet_lvt_1_1_gm_id_1na_per_v = $&w10
echo pfet_lvt_1_1_gm_id_fraction = $&f10
.endc
.end
