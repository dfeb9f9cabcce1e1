* sg13g2_weak_gm_id_check: SG13G2 mirrors' weak-inversion gm/Id by sweep and by model
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2 i_weak=2n

* Supplies
vdd vdd 0 {vdd}
vhalf halfvdd 0 {vdd/2}

* nfet mirror, D0 and D1 of 2 units each, D1 at vdd/2
in_ref vdd n_d0 {i_weak}
xn_d0a n_d0 n_d0 0 0 sg13_lv_nmos w=4u l=1u ng=2
xn_d0b n_d0 n_d0 0 0 sg13_lv_nmos w=4u l=1u ng=2
vn_d1 halfvdd n_d1 0
xn_d1a n_d1 n_d0 0 0 sg13_lv_nmos w=4u l=1u ng=2
xn_d1b n_d1 n_d0 0 0 sg13_lv_nmos w=4u l=1u ng=2

* pfet mirror, the same
ip_ref p_d0 0 {i_weak}
xp_d0a p_d0 p_d0 vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xp_d0b p_d0 p_d0 vdd vdd sg13_lv_pmos w=4u l=1u ng=2
vp_d1 p_d1 halfvdd 0
xp_d1a p_d1 p_d0 vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xp_d1b p_d1 p_d0 vdd vdd sg13_lv_pmos w=4u l=1u ng=2

.control
op

* gm/Id of D1 from the model
let n_model = @n.xn_d1a.nsg13_lv_nmos[gm]/@n.xn_d1a.nsg13_lv_nmos[ids]
let p_model = @n.xp_d1a.nsg13_lv_pmos[gm]/@n.xp_d1a.nsg13_lv_pmos[ids]
let n_d1_na = 1e9*i(vn_d1)
let p_d1_na = 1e9*i(vp_d1)
echo nfet_d1_na = $&n_d1_na
echo pfet_d1_na = $&p_d1_na

* D1's channel and drain junction currents
let n_channel_na = 2e9*@n.xn_d1a.nsg13_lv_nmos[ids]
let n_junction_pa = 2e12*abs(@n.xn_d1a.nsg13_lv_nmos[ijd])
let p_channel_na = 2e9*@n.xp_d1a.nsg13_lv_pmos[ids]
let p_junction_pa = 2e12*abs(@n.xp_d1a.nsg13_lv_pmos[ijd])
echo nfet_d1_channel_na = $&n_channel_na
echo nfet_d1_drain_junction_pa = $&n_junction_pa
echo pfet_d1_channel_na = $&p_channel_na
echo pfet_d1_drain_junction_pa = $&p_junction_pa
echo nfet_gm_id_weak_model_per_v = $&n_model
echo pfet_gm_id_weak_model_per_v = $&p_model

* Sweep at the default tolerances
* The steps are those of tb_mirror_ratio_sg13g2, 1 % either way of 2 nA.
dc in_ref 1.98e-9 2.02e-9 2e-11
let n_dv = v(n_d0)[2] - v(n_d0)[0]
let n_di_pa = 1e12*(i(vn_d1)[2] - i(vn_d1)[0])
let n_sweep = ((i(vn_d1)[2] - i(vn_d1)[0])/i(vn_d1)[1])/n_dv
let n_dv_mv = 1e3*n_dv
echo nfet_sweep_dv_mv = $&n_dv_mv
echo nfet_sweep_di_pa = $&n_di_pa
echo nfet_gm_id_weak_sweep_default_per_v = $&n_sweep
dc ip_ref 1.98e-9 2.02e-9 2e-11
let p_dv = v(p_d0)[0] - v(p_d0)[2]
let p_di_pa = 1e12*(i(vp_d1)[2] - i(vp_d1)[0])
let p_sweep = ((i(vp_d1)[2] - i(vp_d1)[0])/i(vp_d1)[1])/p_dv
let p_dv_mv = 1e3*p_dv
echo pfet_sweep_dv_mv = $&p_dv_mv
echo pfet_sweep_di_pa = $&p_di_pa
echo pfet_gm_id_weak_sweep_default_per_v = $&p_sweep

* Sweep at tight tolerances
option reltol=1e-6 abstol=1e-15 vntol=1e-9
dc in_ref 1.98e-9 2.02e-9 2e-11
let n_tight = ((i(vn_d1)[2] - i(vn_d1)[0])/i(vn_d1)[1])/(v(n_d0)[2] - v(n_d0)[0])
echo nfet_gm_id_weak_sweep_tight_per_v = $&n_tight
dc ip_ref 1.98e-9 2.02e-9 2e-11
let p_tight = ((i(vp_d1)[2] - i(vp_d1)[0])/i(vp_d1)[1])/(v(p_d0)[0] - v(p_d0)[2])
echo pfet_gm_id_weak_sweep_tight_per_v = $&p_tight
.endc
.end
