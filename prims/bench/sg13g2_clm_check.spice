* sg13g2_clm_check: SG13G2 mirror units at v(D0), midway and vdd/2
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2 i_nmirror=10u i_pmirror=8u

* Supplies
vdd vdd 0 {vdd}
vquarter quarter 0 {vdd/4}
vhalf halfvdd 0 {vdd/2}

* nfet diode, 2 units of W/L = 4/1 um
in vdd n_d0 {i_nmirror}
xn_d0a n_d0 n_d0 0 0 sg13_lv_nmos w=4u l=1u ng=2
xn_d0b n_d0 n_d0 0 0 sg13_lv_nmos w=4u l=1u ng=2

* nfet output units
* The midway unit sits at (v(D0) + vdd/2) / 2, for the integral of gds/Id.
en_eq n_eq 0 n_d0 0 1
xn_eq n_eq n_d0 0 0 sg13_lv_nmos w=4u l=1u ng=2
en_mid n_mid quarter n_d0 0 0.5
xn_mid n_mid n_d0 0 0 sg13_lv_nmos w=4u l=1u ng=2
xn_half halfvdd n_d0 0 0 sg13_lv_nmos w=4u l=1u ng=2

* nfet mirrors at L = 2 and 4 um
* W/L stays 4, so the units keep the current per square of the 1 um mirror.
in_l2 vdd n2_d0 {i_nmirror}
xn2_d0a n2_d0 n2_d0 0 0 sg13_lv_nmos w=8u l=2u ng=2
xn2_d0b n2_d0 n2_d0 0 0 sg13_lv_nmos w=8u l=2u ng=2
xn2_half halfvdd n2_d0 0 0 sg13_lv_nmos w=8u l=2u ng=2
in_l4 vdd n4_d0 {i_nmirror}
xn4_d0a n4_d0 n4_d0 0 0 sg13_lv_nmos w=16u l=4u ng=2
xn4_d0b n4_d0 n4_d0 0 0 sg13_lv_nmos w=16u l=4u ng=2
xn4_half halfvdd n4_d0 0 0 sg13_lv_nmos w=16u l=4u ng=2

* pfet diode, 2 units of W/L = 4/1 um
ip p_d0 0 {i_pmirror}
xp_d0a p_d0 p_d0 vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xp_d0b p_d0 p_d0 vdd vdd sg13_lv_pmos w=4u l=1u ng=2

* pfet output units
ep_eq p_eq 0 p_d0 0 1
xp_eq p_eq p_d0 vdd vdd sg13_lv_pmos w=4u l=1u ng=2
ep_mid p_mid quarter p_d0 0 0.5
xp_mid p_mid p_d0 vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xp_half halfvdd p_d0 vdd vdd sg13_lv_pmos w=4u l=1u ng=2

.control
op

* nfet unit
let n_vds0 = v(n_d0)
let n_dvds = v(halfvdd) - v(n_d0)
let n_ids_eq = @n.xn_eq.nsg13_lv_nmos[ids]
let n_ids_half = @n.xn_half.nsg13_lv_nmos[ids]
let n_gds_id_eq = @n.xn_eq.nsg13_lv_nmos[gds]/n_ids_eq
let n_gds_id_mid = @n.xn_mid.nsg13_lv_nmos[gds]/@n.xn_mid.nsg13_lv_nmos[ids]
let n_gds_id_half = @n.xn_half.nsg13_lv_nmos[gds]/n_ids_half
let n_vearly_eq = @n.xn_eq.nsg13_lv_nmos[vearly]
let n_gm_id = @n.xn_d0a.nsg13_lv_nmos[gm]/@n.xn_d0a.nsg13_lv_nmos[ids]
let n_gm_gds_id = (@n.xn_d0a.nsg13_lv_nmos[gm] + @n.xn_d0a.nsg13_lv_nmos[gds])/@n.xn_d0a.nsg13_lv_nmos[ids]

* nfet error, simulated and from gds/Id
* Simpson's rule over the three units integrates gds/Id, i.e. ln I, from v(D0) to vdd/2.
let n_err = 100*(n_ids_half/n_ids_eq - 1)
let n_err_first = 100*n_gds_id_eq*n_dvds
let n_err_simpson = 100*(exp(n_dvds/6*(n_gds_id_eq + 4*n_gds_id_mid + n_gds_id_half)) - 1)

* nfet mirrors at longer L
let n2_err = 100*(@n.xn2_half.nsg13_lv_nmos[ids]/@n.xn2_d0a.nsg13_lv_nmos[ids] - 1)
let n2_gds_id_half = @n.xn2_half.nsg13_lv_nmos[gds]/@n.xn2_half.nsg13_lv_nmos[ids]
let n2_vds0 = v(n2_d0)
let n4_err = 100*(@n.xn4_half.nsg13_lv_nmos[ids]/@n.xn4_d0a.nsg13_lv_nmos[ids] - 1)
let n4_gds_id_half = @n.xn4_half.nsg13_lv_nmos[gds]/@n.xn4_half.nsg13_lv_nmos[ids]
let n4_vds0 = v(n4_d0)

* pfet unit
* The model gives a pfet's ids and gds with one sign, so their ratio is positive.
let p_vsd0 = v(vdd) - v(p_d0)
let p_dvsd = v(halfvdd) - p_vsd0
let p_ids_eq = @n.xp_eq.nsg13_lv_pmos[ids]
let p_ids_half = @n.xp_half.nsg13_lv_pmos[ids]
let p_gds_id_eq = @n.xp_eq.nsg13_lv_pmos[gds]/p_ids_eq
let p_gds_id_mid = @n.xp_mid.nsg13_lv_pmos[gds]/@n.xp_mid.nsg13_lv_pmos[ids]
let p_gds_id_half = @n.xp_half.nsg13_lv_pmos[gds]/p_ids_half
let p_gm_id = @n.xp_d0a.nsg13_lv_pmos[gm]/@n.xp_d0a.nsg13_lv_pmos[ids]
let p_gm_gds_id = (@n.xp_d0a.nsg13_lv_pmos[gm] + @n.xp_d0a.nsg13_lv_pmos[gds])/@n.xp_d0a.nsg13_lv_pmos[ids]
let p_err = 100*(p_ids_half/p_ids_eq - 1)
let p_err_first = 100*p_gds_id_eq*p_dvsd
let p_err_simpson = 100*(exp(p_dvsd/6*(p_gds_id_eq + 4*p_gds_id_mid + p_gds_id_half)) - 1)

* Print the figures
echo nfet_unit_vds0_v = $&n_vds0
echo nfet_unit_dvds_v = $&n_dvds
echo nfet_unit_gds_id_at_vds0_per_v = $&n_gds_id_eq
echo nfet_unit_gds_id_midway_per_v = $&n_gds_id_mid
echo nfet_unit_gds_id_at_halfvdd_per_v = $&n_gds_id_half
echo nfet_unit_vearly_at_vds0_v = $&n_vearly_eq
echo nfet_unit_halfvdd_err_pct = $&n_err
echo nfet_halfvdd_err_first_order_pct = $&n_err_first
echo nfet_halfvdd_err_simpson_pct = $&n_err_simpson
echo nfet_diode_gm_id_per_v = $&n_gm_id
echo nfet_diode_gm_plus_gds_id_per_v = $&n_gm_gds_id
echo nfet_l2_vds0_v = $&n2_vds0
echo nfet_l2_gds_id_at_halfvdd_per_v = $&n2_gds_id_half
echo nfet_l2_halfvdd_err_pct = $&n2_err
echo nfet_l4_vds0_v = $&n4_vds0
echo nfet_l4_gds_id_at_halfvdd_per_v = $&n4_gds_id_half
echo nfet_l4_halfvdd_err_pct = $&n4_err
echo pfet_unit_vsd0_v = $&p_vsd0
echo pfet_unit_dvsd_v = $&p_dvsd
echo pfet_unit_gds_id_at_vsd0_per_v = $&p_gds_id_eq
echo pfet_unit_gds_id_midway_per_v = $&p_gds_id_mid
echo pfet_unit_gds_id_at_halfvdd_per_v = $&p_gds_id_half
echo pfet_unit_halfvdd_err_pct = $&p_err
echo pfet_halfvdd_err_first_order_pct = $&p_err_first
echo pfet_halfvdd_err_simpson_pct = $&p_err_simpson
echo pfet_diode_gm_id_per_v = $&p_gm_id
echo pfet_diode_gm_plus_gds_id_per_v = $&p_gm_gds_id
.endc
.end
