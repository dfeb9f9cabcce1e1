v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tb_mirror_ratio_sg13g2: SG13G2 mirror current ratio} -840 -720 0 0 0.4 0.4 {}
C {devices/vsource.sym} -780 -300 0 0 {name=Vvdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -780 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -780 -270 0 0 {name=l2 lab=0}
C {devices/vsource.sym} -640 -300 0 0 {name=Vhalf value=\{vdd/2\} savecurrent=false}
C {devices/lab_pin.sym} -640 -330 0 1 {name=l3 sig_type=std_logic lab=halfvdd}
C {devices/gnd.sym} -640 -270 0 0 {name=l4 lab=0}
T {nfet mirror, D1 at v(D0)} -340 -460 0 0 0.3 0.3 {}
C {devices/isource.sym} -280 -360 0 0 {name=Inref value=\{i_nmirror\}}
C {devices/lab_pin.sym} -280 -390 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 -330 0 1 {name=l6 sig_type=std_logic lab=n_ref}
C {devices/ammeter.sym} -280 -260 0 0 {name=Vn_d0 savecurrent=false}
C {devices/lab_pin.sym} -280 -290 0 1 {name=l7 sig_type=std_logic lab=n_ref}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l8 sig_type=std_logic lab=n_d0}
C {nfet_mirror_interdigitated.sym} 0 -200 0 0 {name=xn_eq}
C {devices/lab_pin.sym} -80 -200 0 0 {name=l9 sig_type=std_logic lab=n_d0}
C {devices/lab_pin.sym} -80 -180 0 0 {name=l10 sig_type=std_logic lab=n_d1}
C {devices/lab_pin.sym} 80 -200 0 1 {name=l11 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 80 -180 0 1 {name=l12 sig_type=std_logic lab=0}
C {devices/vcvs.sym} -240 -80 0 0 {name=En_d1 value=1}
C {devices/lab_pin.sym} -240 -110 0 1 {name=l13 sig_type=std_logic lab=n_copy}
C {devices/gnd.sym} -240 -50 0 0 {name=l14 lab=0}
C {devices/lab_pin.sym} -280 -100 0 0 {name=l15 sig_type=std_logic lab=n_d0}
C {devices/gnd.sym} -280 -60 0 0 {name=l16 lab=0}
C {devices/ammeter.sym} -120 -80 0 0 {name=Vn_d1 savecurrent=false}
C {devices/lab_pin.sym} -120 -110 0 1 {name=l17 sig_type=std_logic lab=n_copy}
C {devices/lab_pin.sym} -120 -50 0 1 {name=l18 sig_type=std_logic lab=n_d1}
T {nfet mirror, D1 at vdd/2} 260 -460 0 0 0.3 0.3 {}
C {devices/isource.sym} 320 -360 0 0 {name=Inhref value=\{i_nmirror\}}
C {devices/lab_pin.sym} 320 -390 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l20 sig_type=std_logic lab=nh_ref}
C {devices/ammeter.sym} 320 -260 0 0 {name=Vnh_d0 savecurrent=false}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l21 sig_type=std_logic lab=nh_ref}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l22 sig_type=std_logic lab=nh_d0}
C {nfet_mirror_interdigitated.sym} 600 -200 0 0 {name=xn_half}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l23 sig_type=std_logic lab=nh_d0}
C {devices/lab_pin.sym} 520 -180 0 0 {name=l24 sig_type=std_logic lab=nh_d1}
C {devices/lab_pin.sym} 680 -200 0 1 {name=l25 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 680 -180 0 1 {name=l26 sig_type=std_logic lab=0}
C {devices/ammeter.sym} 480 -80 0 0 {name=Vnh_d1 savecurrent=false}
C {devices/lab_pin.sym} 480 -110 0 1 {name=l27 sig_type=std_logic lab=halfvdd}
C {devices/lab_pin.sym} 480 -50 0 1 {name=l28 sig_type=std_logic lab=nh_d1}
T {pfet mirror 1:1:3, D1 and D2 at v(D0)} -340 40 0 0 0.3 0.3 {}
C {pfet_mirror_1_1_3.sym} 0 180 0 0 {name=xp_eq}
C {devices/lab_pin.sym} -80 180 0 0 {name=l29 sig_type=std_logic lab=p_d0}
C {devices/lab_pin.sym} -80 200 0 0 {name=l30 sig_type=std_logic lab=p_d1}
C {devices/lab_pin.sym} -80 220 0 0 {name=l31 sig_type=std_logic lab=p_d2}
C {devices/lab_pin.sym} 80 180 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 200 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/ammeter.sym} -280 320 0 0 {name=Vp_d0 savecurrent=false}
C {devices/lab_pin.sym} -280 290 0 1 {name=l34 sig_type=std_logic lab=p_d0}
C {devices/lab_pin.sym} -280 350 0 1 {name=l35 sig_type=std_logic lab=p_ref}
C {devices/isource.sym} -280 420 0 0 {name=Ipref value=\{i_pmirror\}}
C {devices/lab_pin.sym} -280 390 0 1 {name=l36 sig_type=std_logic lab=p_ref}
C {devices/gnd.sym} -280 450 0 0 {name=l37 lab=0}
C {devices/vcvs.sym} -100 420 0 0 {name=Ep_d0 value=1}
C {devices/lab_pin.sym} -100 390 0 1 {name=l38 sig_type=std_logic lab=p_copy}
C {devices/gnd.sym} -100 450 0 0 {name=l39 lab=0}
C {devices/lab_pin.sym} -140 400 0 0 {name=l40 sig_type=std_logic lab=p_d0}
C {devices/gnd.sym} -140 440 0 0 {name=l41 lab=0}
C {devices/ammeter.sym} 40 320 0 0 {name=Vp_d1 savecurrent=false}
C {devices/lab_pin.sym} 40 290 0 1 {name=l42 sig_type=std_logic lab=p_d1}
C {devices/lab_pin.sym} 40 350 0 1 {name=l43 sig_type=std_logic lab=p_copy}
C {devices/ammeter.sym} 160 320 0 0 {name=Vp_d2 savecurrent=false}
C {devices/lab_pin.sym} 160 290 0 1 {name=l44 sig_type=std_logic lab=p_d2}
C {devices/lab_pin.sym} 160 350 0 1 {name=l45 sig_type=std_logic lab=p_copy}
T {pfet mirror 1:1:3, D1 and D2 at vdd/2} 260 40 0 0 0.3 0.3 {}
C {pfet_mirror_1_1_3.sym} 600 180 0 0 {name=xp_half}
C {devices/lab_pin.sym} 520 180 0 0 {name=l46 sig_type=std_logic lab=ph_d0}
C {devices/lab_pin.sym} 520 200 0 0 {name=l47 sig_type=std_logic lab=ph_d1}
C {devices/lab_pin.sym} 520 220 0 0 {name=l48 sig_type=std_logic lab=ph_d2}
C {devices/lab_pin.sym} 680 180 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 200 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/ammeter.sym} 320 320 0 0 {name=Vph_d0 savecurrent=false}
C {devices/lab_pin.sym} 320 290 0 1 {name=l51 sig_type=std_logic lab=ph_d0}
C {devices/lab_pin.sym} 320 350 0 1 {name=l52 sig_type=std_logic lab=ph_ref}
C {devices/isource.sym} 320 420 0 0 {name=Iphref value=\{i_pmirror\}}
C {devices/lab_pin.sym} 320 390 0 1 {name=l53 sig_type=std_logic lab=ph_ref}
C {devices/gnd.sym} 320 450 0 0 {name=l54 lab=0}
C {devices/ammeter.sym} 640 320 0 0 {name=Vph_d1 savecurrent=false}
C {devices/lab_pin.sym} 640 290 0 1 {name=l55 sig_type=std_logic lab=ph_d1}
C {devices/lab_pin.sym} 640 350 0 1 {name=l56 sig_type=std_logic lab=halfvdd}
C {devices/ammeter.sym} 760 320 0 0 {name=Vph_d2 savecurrent=false}
C {devices/lab_pin.sym} 760 290 0 1 {name=l57 sig_type=std_logic lab=ph_d2}
C {devices/lab_pin.sym} 760 350 0 1 {name=l58 sig_type=std_logic lab=halfvdd}
C {devices/code_shown.sym} -840 540 0 0 {name=CONTROL only_toplevel=false value="* Reference currents, D0 of 2 units
.param i_nmirror=10u i_pmirror=8u
.control
op

* ammeters: nfet, current into D0 and Dk; pfet, current out of D0 and Dk
let n_i0 = i(vn_d0)
let n_iref_ua = 1e6*n_i0
let n_vgs0 = v(n_d0)
let nh_i0 = i(vnh_d0)
let p_i0 = i(vp_d0)
let p_iref_ua = 1e6*p_i0
let p_vsg0 = v(vdd) - v(p_d0)
let ph_i0 = i(vph_d0)
let halfvdd = v(halfvdd)

* Print the currents and voltages
echo nfet_mirror_interdigitated_iref_ua = $&n_iref_ua
echo nfet_mirror_interdigitated_vgs0_v = $&n_vgs0
echo halfvdd_v = $&halfvdd
echo pfet_mirror_1_1_3_iref_ua = $&p_iref_ua
echo pfet_mirror_1_1_3_vsg0_v = $&p_vsg0

* Ratios and errors above 1 nA in D0
* A dead mirror's branch currents are the solver's residue, whose ratio can come out as the drawn one.
let d0_floor = 1e-9
if n_i0 gt d0_floor
  let n_ratio1 = i(vn_d1)/n_i0
  let n_err1 = 100*(n_ratio1/1 - 1)
  let n_abs1 = abs(n_err1)
  echo nfet_mirror_interdigitated_d1_ratio = $&n_ratio1
  echo nfet_mirror_interdigitated_d1_err_pct = $&n_err1
  echo nfet_mirror_interdigitated_d1_err_abs_pct = $&n_abs1
end
if nh_i0 gt d0_floor
  let nh_err1 = 100*(i(vnh_d1)/nh_i0 - 1)
  let nh_abs1 = abs(nh_err1)
  echo nfet_mirror_interdigitated_d1_halfvdd_err_pct = $&nh_err1
  echo nfet_mirror_interdigitated_d1_halfvdd_err_abs_pct = $&nh_abs1
end
if p_i0 gt d0_floor
  let p_ratio1 = i(vp_d1)/p_i0
  let p_ratio2 = i(vp_d2)/p_i0
  let p_err1 = 100*(p_ratio1/1 - 1)
  let p_err2 = 100*(p_ratio2/3 - 1)
  let p_abs1 = abs(p_err1)
  let p_abs2 = abs(p_err2)
  echo pfet_mirror_1_1_3_d1_ratio = $&p_ratio1
  echo pfet_mirror_1_1_3_d2_ratio = $&p_ratio2
  echo pfet_mirror_1_1_3_d1_err_pct = $&p_err1
  echo pfet_mirror_1_1_3_d1_err_abs_pct = $&p_abs1
  echo pfet_mirror_1_1_3_d2_err_pct = $&p_err2
  echo pfet_mirror_1_1_3_d2_err_abs_pct = $&p_abs2
end
if ph_i0 gt d0_floor
  let ph_err1 = 100*(i(vph_d1)/ph_i0 - 1)
  let ph_err2 = 100*(i(vph_d2)/(3*ph_i0) - 1)
  let ph_abs1 = abs(ph_err1)
  let ph_abs2 = abs(ph_err2)
  echo pfet_mirror_1_1_3_d1_halfvdd_err_pct = $&ph_err1
  echo pfet_mirror_1_1_3_d1_halfvdd_err_abs_pct = $&ph_abs1
  echo pfet_mirror_1_1_3_d2_halfvdd_err_pct = $&ph_err2
  echo pfet_mirror_1_1_3_d2_halfvdd_err_abs_pct = $&ph_abs2
end

* Tighten the solver for the sweeps
* Each step moves v(D0) by 0.4 to 1.7 mV, the size of ngspice's default update tolerance (1e-3 of the
* node voltage), which left the pfet's weak gm/Id 1.4 % off on the extracted cell. These settings hold
* a point to about 1 uV.
option reltol=1e-6 abstol=1e-15 vntol=1e-9

* Diode gm/Id at the bench current
* A DC sweep steps the reference 1 % either way, and gm/Id = (dI / I) / dVGS. The sweep points are
* kept as variables, as each sweep makes a new plot without the operating point's vectors.
let n_on = n_i0 gt d0_floor
let n_lo = 0.99*n_i0
let n_step = 0.01*n_i0
let n_hi = 1.01*n_i0
let p_on = p_i0 gt d0_floor
let p_lo = 0.99*p_i0
let p_step = 0.01*p_i0
let p_hi = 1.01*p_i0
set n_on = $&n_on
set n_lo = $&n_lo
set n_step = $&n_step
set n_hi = $&n_hi
set p_on = $&p_on
set p_lo = $&p_lo
set p_step = $&p_step
set p_hi = $&p_hi

* Sweep the nfet diode
if $n_on
  dc inref $n_lo $n_hi $n_step
  let n_gm_id = ((i(vn_d0)[2] - i(vn_d0)[0])/i(vn_d0)[1])/(v(n_d0)[2] - v(n_d0)[0])
  echo nfet_mirror_interdigitated_gm_id_per_v = $&n_gm_id
end

* Sweep the pfet diode
if $p_on
  dc ipref $p_lo $p_hi $p_step
  let p_gm_id = ((i(vp_d0)[2] - i(vp_d0)[0])/i(vp_d0)[1])/(v(p_d0)[0] - v(p_d0)[2])
  echo pfet_mirror_1_1_3_gm_id_per_v = $&p_gm_id
end

* Weak-inversion gm/Id on D1 at vdd/2, 1 nA per D0 unit
* The nfet diode at 1 nA has only about 30 mV across it, below saturation, so the reference is D1's
* gm/Id against v(D0) in the vdd/2 copy.

* Sweep the nfet copy at vdd/2
dc inhref 1.98e-9 2.02e-9 2e-11
let nw_i1 = i(vnh_d1)
let nw_gm_id = ((nw_i1[2] - nw_i1[0])/nw_i1[1])/(v(nh_d0)[2] - v(nh_d0)[0])
let nw_na = 1e9*nw_i1[1]
echo nfet_mirror_interdigitated_weak_d1_na = $&nw_na
echo nfet_mirror_interdigitated_gm_id_weak_per_v = $&nw_gm_id

* Sweep the pfet copy at vdd/2
dc iphref 1.98e-9 2.02e-9 2e-11
let pw_i1 = i(vph_d1)
let pw_gm_id = ((pw_i1[2] - pw_i1[0])/pw_i1[1])/(v(ph_d0)[0] - v(ph_d0)[2])
let pw_na = 1e9*pw_i1[1]
echo pfet_mirror_1_1_3_weak_d1_na = $&pw_na
echo pfet_mirror_1_1_3_gm_id_weak_per_v = $&pw_gm_id
.endc
"}
