v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tb_pair_ratio: SKY130 pair current ratio} -840 -720 0 0 0.4 0.4 {}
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
T {nfet_pair_abba_baab: G1 = G2 = D1 = D2 = vcm, tail 2 i_baab} 460 -460 0 0 0.3 0.3 {}
C {devices/ammeter.sym} 520 -360 0 0 {name=Vbaab_d1 savecurrent=false}
C {devices/lab_pin.sym} 520 -390 0 1 {name=l17 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l18 sig_type=std_logic lab=baab_d1}
C {devices/ammeter.sym} 640 -360 0 0 {name=Vbaab_d2 savecurrent=false}
C {devices/lab_pin.sym} 640 -390 0 1 {name=l19 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 640 -330 0 1 {name=l20 sig_type=std_logic lab=baab_d2}
C {nfet_pair_abba_baab.sym} 860 -340 0 0 {name=xbaab}
C {devices/lab_pin.sym} 780 -340 0 0 {name=l21 sig_type=std_logic lab=baab_d1}
C {devices/lab_pin.sym} 780 -320 0 0 {name=l22 sig_type=std_logic lab=baab_d2}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l23 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 940 -340 0 1 {name=l24 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 940 -320 0 1 {name=l25 sig_type=std_logic lab=baab_s}
C {devices/lab_pin.sym} 940 -300 0 1 {name=l26 sig_type=std_logic lab=0}
C {devices/isource.sym} 1020 -220 0 0 {name=Ibaab_tail value=\{2*i_baab\}}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l27 sig_type=std_logic lab=baab_s}
C {devices/gnd.sym} 1020 -190 0 0 {name=l28 lab=0}
T {nfet_pair_wide_dummies2: G1 = G2 = D1 = D2 = vcm, tail 2 i_wide} 1260 -460 0 0 0.3 0.3 {}
C {devices/ammeter.sym} 1320 -360 0 0 {name=Vwide_d1 savecurrent=false}
C {devices/lab_pin.sym} 1320 -390 0 1 {name=l29 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l30 sig_type=std_logic lab=wide_d1}
C {devices/ammeter.sym} 1440 -360 0 0 {name=Vwide_d2 savecurrent=false}
C {devices/lab_pin.sym} 1440 -390 0 1 {name=l31 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 1440 -330 0 1 {name=l32 sig_type=std_logic lab=wide_d2}
C {nfet_pair_wide_dummies2.sym} 1660 -340 0 0 {name=xwide}
C {devices/lab_pin.sym} 1580 -340 0 0 {name=l33 sig_type=std_logic lab=wide_d1}
C {devices/lab_pin.sym} 1580 -320 0 0 {name=l34 sig_type=std_logic lab=wide_d2}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l35 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 1740 -340 0 1 {name=l36 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 1740 -320 0 1 {name=l37 sig_type=std_logic lab=wide_s}
C {devices/lab_pin.sym} 1740 -300 0 1 {name=l38 sig_type=std_logic lab=0}
C {devices/isource.sym} 1820 -220 0 0 {name=Iwide_tail value=\{2*i_wide\}}
C {devices/lab_pin.sym} 1820 -250 0 1 {name=l39 sig_type=std_logic lab=wide_s}
C {devices/gnd.sym} 1820 -190 0 0 {name=l40 lab=0}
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
T {pfet_lvt_pair_1_50_rows2 (1:50): D1 the diode (G tied to D1), D2 at v(D1)} 460 40 0 0 0.3 0.3 {}
C {devices/ammeter.sym} 520 140 0 0 {name=Vr50_d1 savecurrent=false}
C {devices/lab_pin.sym} 520 110 0 1 {name=l57 sig_type=std_logic lab=r50_d1}
C {devices/lab_pin.sym} 520 170 0 1 {name=l58 sig_type=std_logic lab=r50_ref}
C {devices/isource.sym} 520 240 0 0 {name=Ir50_ref value=\{i_r50\}}
C {devices/lab_pin.sym} 520 210 0 1 {name=l59 sig_type=std_logic lab=r50_ref}
C {devices/gnd.sym} 520 270 0 0 {name=l60 lab=0}
C {pfet_lvt_pair_1_50_rows2.sym} 860 160 0 0 {name=xr50}
C {devices/lab_pin.sym} 780 160 0 0 {name=l61 sig_type=std_logic lab=r50_d1}
C {devices/lab_pin.sym} 780 180 0 0 {name=l62 sig_type=std_logic lab=r50_d1}
C {devices/lab_pin.sym} 780 200 0 0 {name=l63 sig_type=std_logic lab=r50_d2}
C {devices/lab_pin.sym} 940 160 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 180 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 200 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/vcvs.sym} 560 380 0 0 {name=Er50_d1 value=1}
C {devices/lab_pin.sym} 560 350 0 1 {name=l67 sig_type=std_logic lab=r50_copy}
C {devices/gnd.sym} 560 410 0 0 {name=l68 lab=0}
C {devices/lab_pin.sym} 520 360 0 0 {name=l69 sig_type=std_logic lab=r50_d1}
C {devices/gnd.sym} 520 400 0 0 {name=l70 lab=0}
C {devices/ammeter.sym} 680 380 0 0 {name=Vr50_d2 savecurrent=false}
C {devices/lab_pin.sym} 680 350 0 1 {name=l71 sig_type=std_logic lab=r50_d2}
C {devices/lab_pin.sym} 680 410 0 1 {name=l72 sig_type=std_logic lab=r50_copy}
C {devices/code_shown.sym} -840 540 0 0 {name=CONTROL only_toplevel=false value="* Branch currents
* Each puts the units at about 0.55 of their weak-inversion gm/Id at tt, 27 C.
* vcm = 1.0 V leaves the shared source about 0.3 V above ground at every corner.
.param vcm=1.0 i_abba=10u i_baab=20u i_wide=50u i_r8=5u i_r50=0.5u
.control
op

* ammeters: nfet, current into D1 and D2; pfet, current out of D1 and D2
let abba_i1 = i(vabba_d1)
let abba_i1_ua = 1e6*abba_i1
let abba_vs = v(abba_s)
let baab_i1 = i(vbaab_d1)
let baab_i1_ua = 1e6*baab_i1
let baab_vs = v(baab_s)
let wide_i1 = i(vwide_d1)
let wide_i1_ua = 1e6*wide_i1
let wide_vs = v(wide_s)
let r8_i1 = i(vr8_d1)
let r8_i1_ua = 1e6*r8_i1
let r8_vgs1 = v(r8_d1)
let r50_i1 = i(vr50_d1)
let r50_i1_ua = 1e6*r50_i1
let r50_vsg1 = v(vdd) - v(r50_d1)
let vcm = v(cm)

* Print the currents and voltages
echo vcm_v = $&vcm
echo nfet_pair_abba_d1_ua = $&abba_i1_ua
echo nfet_pair_abba_vs_v = $&abba_vs
echo nfet_pair_abba_baab_d1_ua = $&baab_i1_ua
echo nfet_pair_abba_baab_vs_v = $&baab_vs
echo nfet_pair_wide_dummies2_d1_ua = $&wide_i1_ua
echo nfet_pair_wide_dummies2_vs_v = $&wide_vs
echo nfet_pair_1_8_d1_ua = $&r8_i1_ua
echo nfet_pair_1_8_vgs1_v = $&r8_vgs1
echo pfet_lvt_pair_1_50_rows2_d1_ua = $&r50_i1_ua
echo pfet_lvt_pair_1_50_rows2_vsg1_v = $&r50_vsg1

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
if baab_i1 gt d1_floor
  let baab_ratio = i(vbaab_d2)/baab_i1
  let baab_err = 100*(baab_ratio/1 - 1)
  let baab_abs = abs(baab_err)
  echo nfet_pair_abba_baab_d2_ratio = $&baab_ratio
  echo nfet_pair_abba_baab_d2_err_pct = $&baab_err
  echo nfet_pair_abba_baab_d2_err_abs_pct = $&baab_abs
end
if wide_i1 gt d1_floor
  let wide_ratio = i(vwide_d2)/wide_i1
  let wide_err = 100*(wide_ratio/1 - 1)
  let wide_abs = abs(wide_err)
  echo nfet_pair_wide_dummies2_d2_ratio = $&wide_ratio
  echo nfet_pair_wide_dummies2_d2_err_pct = $&wide_err
  echo nfet_pair_wide_dummies2_d2_err_abs_pct = $&wide_abs
end
if r8_i1 gt d1_floor
  let r8_ratio = i(vr8_d2)/r8_i1
  let r8_err = 100*(r8_ratio/8 - 1)
  let r8_abs = abs(r8_err)
  echo nfet_pair_1_8_d2_ratio = $&r8_ratio
  echo nfet_pair_1_8_d2_err_pct = $&r8_err
  echo nfet_pair_1_8_d2_err_abs_pct = $&r8_abs
end
if r50_i1 gt d1_floor
  let r50_ratio = i(vr50_d2)/r50_i1
  let r50_err = 100*(r50_ratio/50 - 1)
  let r50_abs = abs(r50_err)
  echo pfet_lvt_pair_1_50_rows2_d2_ratio = $&r50_ratio
  echo pfet_lvt_pair_1_50_rows2_d2_err_pct = $&r50_err
  echo pfet_lvt_pair_1_50_rows2_d2_err_abs_pct = $&r50_abs
end
.endc
"}
