* mirror_clm_check: SKY130 mirror units' gds/Id and gm/Id
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 iref=10u
vdd vdd 0 {vdd}
* nfet: diode branch and one output unit with its drain at v(n_d0)
in vdd n_d0 {iref}
xn0a n_d0 n_d0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2
xn0b n_d0 n_d0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2
en n_d1 0 n_d0 0 1
xn1 n_d1 n_d0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2
* pfet lvt: the same with source and bulk at vdd
ip p_d0 0 {iref}
xp0a p_d0 p_d0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2
xp0b p_d0 p_d0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2
ep p_d1 0 p_d0 0 1
xp1 p_d1 p_d0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2
.control
op
let n_gds_id = @m.xn1.msky130_fd_pr__nfet_01v8[gds] / @m.xn1.msky130_fd_pr__nfet_01v8[id]
let p_gds_id = abs(@m.xp1.msky130_fd_pr__pfet_01v8_lvt[gds] / @m.xp1.msky130_fd_pr__pfet_01v8_lvt[id])
let n_gm_id = @m.xn0a.msky130_fd_pr__nfet_01v8[gm] / @m.xn0a.msky130_fd_pr__nfet_01v8[id]
let p_gm_id = abs(@m.xp0a.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xp0a.msky130_fd_pr__pfet_01v8_lvt[id])
let n_dv = v(vdd)/2 - v(n_d0)
let p_dv = v(vdd)/2 - (v(vdd) - v(p_d0))
let n_pred = 100 * n_gds_id * n_dv
let p_pred = 100 * p_gds_id * p_dv
echo nmirror_gm_per_id_per_v = $&n_gm_id
echo pmirror_gm_per_id_per_v = $&p_gm_id
echo nmirror_gds_per_id_per_v = $&n_gds_id
echo nmirror_dvds_v = $&n_dv
echo nmirror_d1_halfvdd_err_pred_pct = $&n_pred
echo pmirror_gds_per_id_per_v = $&p_gds_id
echo pmirror_dvsd_v = $&p_dv
echo pmirror_halfvdd_err_pred_pct = $&p_pred
.endc
.end
