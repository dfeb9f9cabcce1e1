v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tb_pair_ratio_sg13g2: SG13G2 pair current ratio} -840 -720 0 0 0.4 0.4 {}
C {devices/vsource.sym} -780 -300 0 0 {name=Vvdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -780 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -780 -270 0 0 {name=l2 lab=0}
C {devices/vsource.sym} -640 -300 0 0 {name=Vcm value=\{vcm\} savecurrent=false}
C {devices/lab_pin.sym} -640 -330 0 1 {name=l3 sig_type=std_logic lab=cm}
C {devices/gnd.sym} -640 -270 0 0 {name=l4 lab=0}
T {nfet_pair_abba: G1 = G2 = D1 = D2 = vcm, tail 2 i_abba} -340 -460 0 0 0.3 0.3 {}
C {devices/ammeter.sym} -280 -360 0 0 {name=Vabba_d1 savecurrent=false}
C {devices/lab_pin.sym} -280 -390 0 1 {name=l5 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} -280 -330 0 1 {name=l6 sig_type=std_logic lab=abba_d1}
C {devices/ammeter.sym} -160 -360 0 0 {name=Vabba_d2 savecurrent=false}
C {devices/lab_pin.sym} -160 -390 0 1 {name=l7 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} -160 -330 0 1 {name=l8 sig_type=std_logic lab=abba_d2}
C {nfet_pair_abba.sym} 60 -340 0 0 {name=xabba}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l9 sig_type=std_logic lab=abba_d1}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l10 sig_type=std_logic lab=abba_d2}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l11 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 140 -340 0 1 {name=l12 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 140 -320 0 1 {name=l13 sig_type=std_logic lab=abba_s}
C {devices/lab_pin.sym} 140 -300 0 1 {name=l14 sig_type=std_logic lab=0}
C {devices/isource.sym} 220 -220 0 0 {name=Iabba_tail value=\{2*i_abba\}}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l15 sig_type=std_logic lab=abba_s}
C {devices/gnd.sym} 220 -190 0 0 {name=l16 lab=0}
T {nfet_pair_1_8 (1:8): D1 the diode (G tied to D1), D2 at v(D1)} -340 40 0 0 0.3 0.3 {}
C {devices/isource.sym} -280 140 0 0 {name=Ir8_ref value=\{i_r8\}}
C {devices/lab_pin.sym} -280 110 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 170 0 1 {name=l42 sig_type=std_logic lab=r8_ref}
C {devices/ammeter.sym} -280 240 0 0 {name=Vr8_d1 savecurrent=false}
C {devices/lab_pin.sym} -280 210 0 1 {name=l43 sig_type=std_logic lab=r8_ref}
C {devices/lab_pin.sym} -280 270 0 1 {name=l44 sig_type=std_logic lab=r8_d1}
C {nfet_pair_1_8.sym} 60 160 0 0 {name=xr8}
C {devices/lab_pin.sym} -20 160 0 0 {name=l45 sig_type=std_logic lab=r8_d1}
C {devices/lab_pin.sym} -20 180 0 0 {name=l46 sig_type=std_logic lab=r8_d1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l47 sig_type=std_logic lab=r8_d2}
C {devices/lab_pin.sym} 140 160 0 1 {name=l48 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 140 180 0 1 {name=l49 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 140 200 0 1 {name=l50 sig_type=std_logic lab=0}
C {devices/vcvs.sym} -240 380 0 0 {name=Er8_d1 value=1}
C {devices/lab_pin.sym} -240 350 0 1 {name=l51 sig_type=std_logic lab=r8_copy}
C {devices/gnd.sym} -240 410 0 0 {name=l52 lab=0}
C {devices/lab_pin.sym} -280 360 0 0 {name=l53 sig_type=std_logic lab=r8_d1}
C {devices/gnd.sym} -280 400 0 0 {name=l54 lab=0}
C {devices/ammeter.sym} -120 380 0 0 {name=Vr8_d2 savecurrent=false}
C {devices/lab_pin.sym} -120 350 0 1 {name=l55 sig_type=std_logic lab=r8_copy}
C {devices/lab_pin.sym} -120 410 0 1 {name=l56 sig_type=std_logic lab=r8_d2}
C {devices/code_shown.sym} -840 540 0 0 {name=CONTROL only_toplevel=false value="* Branch currents, 5 uA per unit
.param vcm=0.65 i_abba=10u i_r8=5u
.control
op

* ammeters: current into D1 and D2
let abba_i1 = i(vabba_d1)
let abba_i1_ua = 1e6*abba_i1
let abba_vs = v(abba_s)
let r8_i1 = i(vr8_d1)
let r8_i1_ua = 1e6*r8_i1
let r8_vgs1 = v(r8_d1)
let vcm = v(cm)

* Print the currents and voltages
echo vcm_v = $&vcm
echo nfet_pair_abba_d1_ua = $&abba_i1_ua
echo nfet_pair_abba_vs_v = $&abba_vs
echo nfet_pair_1_8_d1_ua = $&r8_i1_ua
echo nfet_pair_1_8_vgs1_v = $&r8_vgs1

* Ratios and errors above 1 nA in D1
* A dead pair's branch currents are the solver's residue, whose ratio can come out as the drawn one.
let d1_floor = 1e-9
if abba_i1 gt d1_floor
  let abba_ratio = i(vabba_d2)/abba_i1
  let abba_err = 100*(abba_ratio/1 - 1)
  let abba_abs = abs(abba_err)
  echo nfet_pair_abba_d2_ratio = $&abba_ratio
  echo nfet_pair_abba_d2_err_pct = $&abba_err
  echo nfet_pair_abba_d2_err_abs_pct = $&abba_abs
end
if r8_i1 gt d1_floor
  let r8_ratio = i(vr8_d2)/r8_i1
  let r8_err = 100*(r8_ratio/8 - 1)
  let r8_abs = abs(r8_err)
  echo nfet_pair_1_8_d2_ratio = $&r8_ratio
  echo nfet_pair_1_8_d2_err_pct = $&r8_err
  echo nfet_pair_1_8_d2_err_abs_pct = $&r8_abs
end

* Tighten the solver for the sweep
* Each step moves v(D1) by 0.5 to 0.7 mV, and ngspice's default update tolerance (1e-3 of the node
* voltage) is 0.3 mV there, which left the diode's gm/Id 0.17 % low. These settings hold a point
* to about 0.3 uV.
option reltol=1e-6 abstol=1e-15 vntol=1e-9

* Diode gm/Id of the 1:8 pair's D1 at the bench current
* A DC sweep steps the reference 1 % either way, and gm/Id = (dI / I) / dVGS.
let r8_on = r8_i1 gt d1_floor
let r8_lo = 0.99*r8_i1
let r8_step = 0.01*r8_i1
let r8_hi = 1.01*r8_i1
set r8_on = $&r8_on
set r8_lo = $&r8_lo
set r8_step = $&r8_step
set r8_hi = $&r8_hi
if $r8_on
  dc ir8_ref $r8_lo $r8_hi $r8_step
  let r8_gm_id = ((i(vr8_d1)[2] - i(vr8_d1)[0])/i(vr8_d1)[1])/(v(r8_d1)[2] - v(r8_d1)[0])
  echo nfet_pair_1_8_gm_id_per_v = $&r8_gm_id
end
.endc
"}
