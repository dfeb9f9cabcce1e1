v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tb_mirror_ratio: SKY130 mirror current ratio} -840 -720 0 0 0.4 0.4 {}
C {devices/vsource.sym} -780 -300 0 0 {name=Vvdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -780 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -780 -270 0 0 {name=l2 lab=0}
C {devices/vsource.sym} -640 -300 0 0 {name=Vhalf value=\{vdd/2\} savecurrent=false}
C {devices/lab_pin.sym} -640 -330 0 1 {name=l3 sig_type=std_logic lab=halfvdd}
C {devices/gnd.sym} -640 -270 0 0 {name=l4 lab=0}
T {nfet mirror, D1 at v(D0)} -340 -460 0 0 0.3 0.3 {}
C {devices/isource.sym} -280 -360 0 0 {name=Inref value=\{iref\}}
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
C {devices/isource.sym} 320 -360 0 0 {name=Inhref value=\{iref\}}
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
T {pfet lvt mirror 1:1:3, D1 and D2 at v(D0)} -340 40 0 0 0.3 0.3 {}
C {pfet_lvt_mirror_1_1_3.sym} 0 180 0 0 {name=xp_eq}
C {devices/lab_pin.sym} -80 180 0 0 {name=l29 sig_type=std_logic lab=p_d0}
C {devices/lab_pin.sym} -80 200 0 0 {name=l30 sig_type=std_logic lab=p_d1}
C {devices/lab_pin.sym} -80 220 0 0 {name=l31 sig_type=std_logic lab=p_d2}
C {devices/lab_pin.sym} 80 180 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 200 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/ammeter.sym} -280 320 0 0 {name=Vp_d0 savecurrent=false}
C {devices/lab_pin.sym} -280 290 0 1 {name=l34 sig_type=std_logic lab=p_d0}
C {devices/lab_pin.sym} -280 350 0 1 {name=l35 sig_type=std_logic lab=p_ref}
C {devices/isource.sym} -280 420 0 0 {name=Ipref value=\{iref\}}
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
T {pfet lvt mirror 1:1:3, D1 and D2 at vdd/2} 260 40 0 0 0.3 0.3 {}
C {pfet_lvt_mirror_1_1_3.sym} 600 180 0 0 {name=xp_half}
C {devices/lab_pin.sym} 520 180 0 0 {name=l46 sig_type=std_logic lab=ph_d0}
C {devices/lab_pin.sym} 520 200 0 0 {name=l47 sig_type=std_logic lab=ph_d1}
C {devices/lab_pin.sym} 520 220 0 0 {name=l48 sig_type=std_logic lab=ph_d2}
C {devices/lab_pin.sym} 680 180 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 200 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/ammeter.sym} 320 320 0 0 {name=Vph_d0 savecurrent=false}
C {devices/lab_pin.sym} 320 290 0 1 {name=l51 sig_type=std_logic lab=ph_d0}
C {devices/lab_pin.sym} 320 350 0 1 {name=l52 sig_type=std_logic lab=ph_ref}
C {devices/isource.sym} 320 420 0 0 {name=Iphref value=\{iref\}}
C {devices/lab_pin.sym} 320 390 0 1 {name=l53 sig_type=std_logic lab=ph_ref}
C {devices/gnd.sym} 320 450 0 0 {name=l54 lab=0}
C {devices/ammeter.sym} 640 320 0 0 {name=Vph_d1 savecurrent=false}
C {devices/lab_pin.sym} 640 290 0 1 {name=l55 sig_type=std_logic lab=ph_d1}
C {devices/lab_pin.sym} 640 350 0 1 {name=l56 sig_type=std_logic lab=halfvdd}
C {devices/ammeter.sym} 760 320 0 0 {name=Vph_d2 savecurrent=false}
C {devices/lab_pin.sym} 760 290 0 1 {name=l57 sig_type=std_logic lab=ph_d2}
C {devices/lab_pin.sym} 760 350 0 1 {name=l58 sig_type=std_logic lab=halfvdd}
T {nfet_mirror_1_1_min (1:1), D1 at v(D0)} 1000 -460 0 0 0.3 0.3 {}
C {devices/isource.sym} 1060 -360 0 0 {name=Inmin_ref value=\{i_nmin\}}
C {devices/lab_pin.sym} 1060 -390 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -330 0 1 {name=l60 sig_type=std_logic lab=nmin_ref}
C {devices/ammeter.sym} 1060 -260 0 0 {name=Vnmin_d0 savecurrent=false}
C {devices/lab_pin.sym} 1060 -290 0 1 {name=l61 sig_type=std_logic lab=nmin_ref}
C {devices/lab_pin.sym} 1060 -230 0 1 {name=l62 sig_type=std_logic lab=nmin_d0}
C {nfet_mirror_1_1_min.sym} 1400 -340 0 0 {name=xnmin}
C {devices/lab_pin.sym} 1320 -340 0 0 {name=l63 sig_type=std_logic lab=nmin_d0}
C {devices/lab_pin.sym} 1320 -320 0 0 {name=l64 sig_type=std_logic lab=nmin_d1}
C {devices/lab_pin.sym} 1480 -340 0 1 {name=l65 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1480 -320 0 1 {name=l66 sig_type=std_logic lab=0}
C {devices/vcvs.sym} 1100 -120 0 0 {name=Enmin_d0 value=1}
C {devices/lab_pin.sym} 1100 -150 0 1 {name=l67 sig_type=std_logic lab=nmin_copy}
C {devices/gnd.sym} 1100 -90 0 0 {name=l68 lab=0}
C {devices/lab_pin.sym} 1060 -140 0 0 {name=l69 sig_type=std_logic lab=nmin_d0}
C {devices/gnd.sym} 1060 -100 0 0 {name=l70 lab=0}
C {devices/ammeter.sym} 1220 -120 0 0 {name=Vnmin_d1 savecurrent=false}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l71 sig_type=std_logic lab=nmin_copy}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l72 sig_type=std_logic lab=nmin_d1}
T {nfet_mirror_1_2_dummies2 (1:2), D1 at v(D0)} 1800 -460 0 0 0.3 0.3 {}
C {devices/isource.sym} 1860 -360 0 0 {name=In12_ref value=\{i_n12\}}
C {devices/lab_pin.sym} 1860 -390 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 -330 0 1 {name=l74 sig_type=std_logic lab=n12_ref}
C {devices/ammeter.sym} 1860 -260 0 0 {name=Vn12_d0 savecurrent=false}
C {devices/lab_pin.sym} 1860 -290 0 1 {name=l75 sig_type=std_logic lab=n12_ref}
C {devices/lab_pin.sym} 1860 -230 0 1 {name=l76 sig_type=std_logic lab=n12_d0}
C {nfet_mirror_1_2_dummies2.sym} 2200 -340 0 0 {name=xn12}
C {devices/lab_pin.sym} 2120 -340 0 0 {name=l77 sig_type=std_logic lab=n12_d0}
C {devices/lab_pin.sym} 2120 -320 0 0 {name=l78 sig_type=std_logic lab=n12_d1}
C {devices/lab_pin.sym} 2280 -340 0 1 {name=l79 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 2280 -320 0 1 {name=l80 sig_type=std_logic lab=0}
C {devices/vcvs.sym} 1900 -120 0 0 {name=En12_d0 value=1}
C {devices/lab_pin.sym} 1900 -150 0 1 {name=l81 sig_type=std_logic lab=n12_copy}
C {devices/gnd.sym} 1900 -90 0 0 {name=l82 lab=0}
C {devices/lab_pin.sym} 1860 -140 0 0 {name=l83 sig_type=std_logic lab=n12_d0}
C {devices/gnd.sym} 1860 -100 0 0 {name=l84 lab=0}
C {devices/ammeter.sym} 2020 -120 0 0 {name=Vn12_d1 savecurrent=false}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l85 sig_type=std_logic lab=n12_copy}
C {devices/lab_pin.sym} 2020 -90 0 1 {name=l86 sig_type=std_logic lab=n12_d1}
T {nfet_lvt_mirror_1_2_3_4_gate (1:2:3:4), G tied to D0, D1..D3 at v(D0)} 2600 -460 0 0 0.3 0.3 {}
C {devices/isource.sym} 2660 -360 0 0 {name=Inlvt_ref value=\{i_nlvt\}}
C {devices/lab_pin.sym} 2660 -390 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2660 -330 0 1 {name=l88 sig_type=std_logic lab=nlvt_ref}
C {devices/ammeter.sym} 2660 -260 0 0 {name=Vnlvt_d0 savecurrent=false}
C {devices/lab_pin.sym} 2660 -290 0 1 {name=l89 sig_type=std_logic lab=nlvt_ref}
C {devices/lab_pin.sym} 2660 -230 0 1 {name=l90 sig_type=std_logic lab=nlvt_d0}
C {nfet_lvt_mirror_1_2_3_4_gate.sym} 3000 -340 0 0 {name=xnlvt}
C {devices/lab_pin.sym} 2920 -340 0 0 {name=l91 sig_type=std_logic lab=nlvt_d0}
C {devices/lab_pin.sym} 2920 -320 0 0 {name=l92 sig_type=std_logic lab=nlvt_d0}
C {devices/lab_pin.sym} 2920 -300 0 0 {name=l93 sig_type=std_logic lab=nlvt_d1}
C {devices/lab_pin.sym} 2920 -280 0 0 {name=l94 sig_type=std_logic lab=nlvt_d2}
C {devices/lab_pin.sym} 3080 -340 0 1 {name=l95 sig_type=std_logic lab=nlvt_d3}
C {devices/lab_pin.sym} 3080 -320 0 1 {name=l96 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 3080 -300 0 1 {name=l97 sig_type=std_logic lab=0}
C {devices/vcvs.sym} 2700 -120 0 0 {name=Enlvt_d0 value=1}
C {devices/lab_pin.sym} 2700 -150 0 1 {name=l98 sig_type=std_logic lab=nlvt_copy}
C {devices/gnd.sym} 2700 -90 0 0 {name=l99 lab=0}
C {devices/lab_pin.sym} 2660 -140 0 0 {name=l100 sig_type=std_logic lab=nlvt_d0}
C {devices/gnd.sym} 2660 -100 0 0 {name=l101 lab=0}
C {devices/ammeter.sym} 2820 -120 0 0 {name=Vnlvt_d1 savecurrent=false}
C {devices/lab_pin.sym} 2820 -150 0 1 {name=l102 sig_type=std_logic lab=nlvt_copy}
C {devices/lab_pin.sym} 2820 -90 0 1 {name=l103 sig_type=std_logic lab=nlvt_d1}
C {devices/ammeter.sym} 2940 -120 0 0 {name=Vnlvt_d2 savecurrent=false}
C {devices/lab_pin.sym} 2940 -150 0 1 {name=l104 sig_type=std_logic lab=nlvt_copy}
C {devices/lab_pin.sym} 2940 -90 0 1 {name=l105 sig_type=std_logic lab=nlvt_d2}
C {devices/ammeter.sym} 3060 -120 0 0 {name=Vnlvt_d3 savecurrent=false}
C {devices/lab_pin.sym} 3060 -150 0 1 {name=l106 sig_type=std_logic lab=nlvt_copy}
C {devices/lab_pin.sym} 3060 -90 0 1 {name=l107 sig_type=std_logic lab=nlvt_d3}
T {pfet_hvt_mirror_2_1_centroid (2:1), D1 at v(D0)} 1000 40 0 0 0.3 0.3 {}
C {devices/ammeter.sym} 1060 140 0 0 {name=Vphvt_d0 savecurrent=false}
C {devices/lab_pin.sym} 1060 110 0 1 {name=l108 sig_type=std_logic lab=phvt_d0}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l109 sig_type=std_logic lab=phvt_ref}
C {devices/isource.sym} 1060 240 0 0 {name=Iphvt_ref value=\{i_phvt\}}
C {devices/lab_pin.sym} 1060 210 0 1 {name=l110 sig_type=std_logic lab=phvt_ref}
C {devices/gnd.sym} 1060 270 0 0 {name=l111 lab=0}
C {pfet_hvt_mirror_2_1_centroid.sym} 1400 160 0 0 {name=xphvt}
C {devices/lab_pin.sym} 1320 160 0 0 {name=l112 sig_type=std_logic lab=phvt_d0}
C {devices/lab_pin.sym} 1320 180 0 0 {name=l113 sig_type=std_logic lab=phvt_d1}
C {devices/lab_pin.sym} 1480 160 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 180 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/vcvs.sym} 1100 380 0 0 {name=Ephvt_d0 value=1}
C {devices/lab_pin.sym} 1100 350 0 1 {name=l116 sig_type=std_logic lab=phvt_copy}
C {devices/gnd.sym} 1100 410 0 0 {name=l117 lab=0}
C {devices/lab_pin.sym} 1060 360 0 0 {name=l118 sig_type=std_logic lab=phvt_d0}
C {devices/gnd.sym} 1060 400 0 0 {name=l119 lab=0}
C {devices/ammeter.sym} 1220 380 0 0 {name=Vphvt_d1 savecurrent=false}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l120 sig_type=std_logic lab=phvt_d1}
C {devices/lab_pin.sym} 1220 410 0 1 {name=l121 sig_type=std_logic lab=phvt_copy}
T {pfet_mirror_rows2_ring_min (1:1), D1 at v(D0)} 1800 40 0 0 0.3 0.3 {}
C {devices/ammeter.sym} 1860 140 0 0 {name=Vprows_d0 savecurrent=false}
C {devices/lab_pin.sym} 1860 110 0 1 {name=l122 sig_type=std_logic lab=prows_d0}
C {devices/lab_pin.sym} 1860 170 0 1 {name=l123 sig_type=std_logic lab=prows_ref}
C {devices/isource.sym} 1860 240 0 0 {name=Iprows_ref value=\{i_prows\}}
C {devices/lab_pin.sym} 1860 210 0 1 {name=l124 sig_type=std_logic lab=prows_ref}
C {devices/gnd.sym} 1860 270 0 0 {name=l125 lab=0}
C {pfet_mirror_rows2_ring_min.sym} 2200 160 0 0 {name=xprows}
C {devices/lab_pin.sym} 2120 160 0 0 {name=l126 sig_type=std_logic lab=prows_d0}
C {devices/lab_pin.sym} 2120 180 0 0 {name=l127 sig_type=std_logic lab=prows_d1}
C {devices/lab_pin.sym} 2280 160 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 180 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/vcvs.sym} 1900 380 0 0 {name=Eprows_d0 value=1}
C {devices/lab_pin.sym} 1900 350 0 1 {name=l130 sig_type=std_logic lab=prows_copy}
C {devices/gnd.sym} 1900 410 0 0 {name=l131 lab=0}
C {devices/lab_pin.sym} 1860 360 0 0 {name=l132 sig_type=std_logic lab=prows_d0}
C {devices/gnd.sym} 1860 400 0 0 {name=l133 lab=0}
C {devices/ammeter.sym} 2020 380 0 0 {name=Vprows_d1 savecurrent=false}
C {devices/lab_pin.sym} 2020 350 0 1 {name=l134 sig_type=std_logic lab=prows_d1}
C {devices/lab_pin.sym} 2020 410 0 1 {name=l135 sig_type=std_logic lab=prows_copy}
T {pfet_lvt_mirror_1_3_min (1:3), D1 at v(D0)} 2600 40 0 0 0.3 0.3 {}
C {devices/ammeter.sym} 2660 140 0 0 {name=Vpmin_d0 savecurrent=false}
C {devices/lab_pin.sym} 2660 110 0 1 {name=l136 sig_type=std_logic lab=pmin_d0}
C {devices/lab_pin.sym} 2660 170 0 1 {name=l137 sig_type=std_logic lab=pmin_ref}
C {devices/isource.sym} 2660 240 0 0 {name=Ipmin_ref value=\{i_pmin\}}
C {devices/lab_pin.sym} 2660 210 0 1 {name=l138 sig_type=std_logic lab=pmin_ref}
C {devices/gnd.sym} 2660 270 0 0 {name=l139 lab=0}
C {pfet_lvt_mirror_1_3_min.sym} 3000 160 0 0 {name=xpmin}
C {devices/lab_pin.sym} 2920 160 0 0 {name=l140 sig_type=std_logic lab=pmin_d0}
C {devices/lab_pin.sym} 2920 180 0 0 {name=l141 sig_type=std_logic lab=pmin_d1}
C {devices/lab_pin.sym} 3080 160 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3080 180 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/vcvs.sym} 2700 380 0 0 {name=Epmin_d0 value=1}
C {devices/lab_pin.sym} 2700 350 0 1 {name=l144 sig_type=std_logic lab=pmin_copy}
C {devices/gnd.sym} 2700 410 0 0 {name=l145 lab=0}
C {devices/lab_pin.sym} 2660 360 0 0 {name=l146 sig_type=std_logic lab=pmin_d0}
C {devices/gnd.sym} 2660 400 0 0 {name=l147 lab=0}
C {devices/ammeter.sym} 2820 380 0 0 {name=Vpmin_d1 savecurrent=false}
C {devices/lab_pin.sym} 2820 350 0 1 {name=l148 sig_type=std_logic lab=pmin_d1}
C {devices/lab_pin.sym} 2820 410 0 1 {name=l149 sig_type=std_logic lab=pmin_copy}
C {devices/code_shown.sym} -840 540 0 0 {name=CONTROL only_toplevel=false value="* Reference current, 10 uA per ratio step
* It puts the diodes in moderate inversion at tt, 27 C, gm/Id about 15 /V (nfet) and 8 /V (pfet lvt).
.param iref=10u
* Other mirrors' reference currents
* Each puts the diode's units at about 0.55 of their weak-inversion gm/Id at tt, 27 C.
.param i_nmin=2u i_n12=10u i_nlvt=5u i_phvt=4u i_prows=4u i_pmin=0.5u
.control
op

* ammeters: nfet, current into D0 and Dk; pfet, current out of D0 and Dk
let n_i0 = i(vn_d0)
let n_iref_ua = 1e6*n_i0
let n_vd0 = v(n_d0)
let nh_i0 = i(vnh_d0)
let p_i0 = i(vp_d0)
let p_iref_ua = 1e6*p_i0
let p_vsg0 = v(vdd) - v(p_d0)
let ph_i0 = i(vph_d0)
let halfvdd = v(halfvdd)
let nmin_i0 = i(vnmin_d0)
let nmin_iref_ua = 1e6*nmin_i0
let nmin_vgs0 = v(nmin_d0)
let n12_i0 = i(vn12_d0)
let n12_iref_ua = 1e6*n12_i0
let n12_vgs0 = v(n12_d0)
let nlvt_i0 = i(vnlvt_d0)
let nlvt_iref_ua = 1e6*nlvt_i0
let nlvt_vgs0 = v(nlvt_d0)
let phvt_i0 = i(vphvt_d0)
let phvt_iref_ua = 1e6*phvt_i0
let phvt_vsg0 = v(vdd) - v(phvt_d0)
let prows_i0 = i(vprows_d0)
let prows_iref_ua = 1e6*prows_i0
let prows_vsg0 = v(vdd) - v(prows_d0)
let pmin_i0 = i(vpmin_d0)
let pmin_iref_ua = 1e6*pmin_i0
let pmin_vsg0 = v(vdd) - v(pmin_d0)

* Print the currents and voltages
echo nmirror_iref_ua = $&n_iref_ua
echo nmirror_vgs0_v = $&n_vd0
echo halfvdd_v = $&halfvdd
echo pmirror_iref_ua = $&p_iref_ua
echo pmirror_vsg0_v = $&p_vsg0
echo nfet_mirror_1_1_min_iref_ua = $&nmin_iref_ua
echo nfet_mirror_1_1_min_vgs0_v = $&nmin_vgs0
echo nfet_mirror_1_2_dummies2_iref_ua = $&n12_iref_ua
echo nfet_mirror_1_2_dummies2_vgs0_v = $&n12_vgs0
echo nfet_lvt_mirror_1_2_3_4_gate_iref_ua = $&nlvt_iref_ua
echo nfet_lvt_mirror_1_2_3_4_gate_vgs0_v = $&nlvt_vgs0
echo pfet_hvt_mirror_2_1_centroid_iref_ua = $&phvt_iref_ua
echo pfet_hvt_mirror_2_1_centroid_vsg0_v = $&phvt_vsg0
echo pfet_mirror_rows2_ring_min_iref_ua = $&prows_iref_ua
echo pfet_mirror_rows2_ring_min_vsg0_v = $&prows_vsg0
echo pfet_lvt_mirror_1_3_min_iref_ua = $&pmin_iref_ua
echo pfet_lvt_mirror_1_3_min_vsg0_v = $&pmin_vsg0

* Ratios and errors above 1 nA in D0
* A dead mirror's branch currents are the solver's residue, whose ratio can come out as the drawn one.
let d0_floor = 1e-9
if n_i0 gt d0_floor
  let n_ratio1 = i(vn_d1)/n_i0
  let n_err1 = 100*(i(vn_d1)/n_i0 - 1)
  let n_abs1 = abs(n_err1)
  echo nmirror_d1_ratio = $&n_ratio1
  echo nmirror_d1_err_pct = $&n_err1
  echo nmirror_d1_err_abs_pct = $&n_abs1
end
if nh_i0 gt d0_floor
  let nh_err1 = 100*(i(vnh_d1)/nh_i0 - 1)
  let nh_abs1 = abs(nh_err1)
  echo nmirror_d1_halfvdd_err_pct = $&nh_err1
  echo nmirror_d1_halfvdd_err_abs_pct = $&nh_abs1
end
if p_i0 gt d0_floor
  let p_ratio1 = i(vp_d1)/p_i0
  let p_ratio2 = i(vp_d2)/p_i0
  let p_err1 = 100*(i(vp_d1)/p_i0 - 1)
  let p_err2 = 100*(i(vp_d2)/(3*p_i0) - 1)
  let p_abs1 = abs(p_err1)
  let p_abs2 = abs(p_err2)
  echo pmirror_d1_ratio = $&p_ratio1
  echo pmirror_d2_ratio = $&p_ratio2
  echo pmirror_d1_err_pct = $&p_err1
  echo pmirror_d1_err_abs_pct = $&p_abs1
  echo pmirror_d2_err_pct = $&p_err2
  echo pmirror_d2_err_abs_pct = $&p_abs2
end
if ph_i0 gt d0_floor
  let ph_err1 = 100*(i(vph_d1)/ph_i0 - 1)
  let ph_err2 = 100*(i(vph_d2)/(3*ph_i0) - 1)
  let ph_abs1 = abs(ph_err1)
  let ph_abs2 = abs(ph_err2)
  echo pmirror_d1_halfvdd_err_pct = $&ph_err1
  echo pmirror_d1_halfvdd_err_abs_pct = $&ph_abs1
  echo pmirror_d2_halfvdd_err_pct = $&ph_err2
  echo pmirror_d2_halfvdd_err_abs_pct = $&ph_abs2
end

* The other mirrors, Dk against k I(D0) with k the drawn ratio
if nmin_i0 gt d0_floor
  let nmin_ratio1 = i(vnmin_d1)/nmin_i0
  let nmin_err1 = 100*(nmin_ratio1/1 - 1)
  let nmin_abs1 = abs(nmin_err1)
  echo nfet_mirror_1_1_min_d1_ratio = $&nmin_ratio1
  echo nfet_mirror_1_1_min_d1_err_pct = $&nmin_err1
  echo nfet_mirror_1_1_min_d1_err_abs_pct = $&nmin_abs1
end
if n12_i0 gt d0_floor
  let n12_ratio1 = i(vn12_d1)/n12_i0
  let n12_err1 = 100*(n12_ratio1/2 - 1)
  let n12_abs1 = abs(n12_err1)
  echo nfet_mirror_1_2_dummies2_d1_ratio = $&n12_ratio1
  echo nfet_mirror_1_2_dummies2_d1_err_pct = $&n12_err1
  echo nfet_mirror_1_2_dummies2_d1_err_abs_pct = $&n12_abs1
end
if nlvt_i0 gt d0_floor
  let nlvt_ratio1 = i(vnlvt_d1)/nlvt_i0
  let nlvt_ratio2 = i(vnlvt_d2)/nlvt_i0
  let nlvt_ratio3 = i(vnlvt_d3)/nlvt_i0
  let nlvt_err1 = 100*(nlvt_ratio1/2 - 1)
  let nlvt_err2 = 100*(nlvt_ratio2/3 - 1)
  let nlvt_err3 = 100*(nlvt_ratio3/4 - 1)
  let nlvt_abs1 = abs(nlvt_err1)
  let nlvt_abs2 = abs(nlvt_err2)
  let nlvt_abs3 = abs(nlvt_err3)
  echo nfet_lvt_mirror_1_2_3_4_gate_d1_ratio = $&nlvt_ratio1
  echo nfet_lvt_mirror_1_2_3_4_gate_d2_ratio = $&nlvt_ratio2
  echo nfet_lvt_mirror_1_2_3_4_gate_d3_ratio = $&nlvt_ratio3
  echo nfet_lvt_mirror_1_2_3_4_gate_d1_err_pct = $&nlvt_err1
  echo nfet_lvt_mirror_1_2_3_4_gate_d1_err_abs_pct = $&nlvt_abs1
  echo nfet_lvt_mirror_1_2_3_4_gate_d2_err_pct = $&nlvt_err2
  echo nfet_lvt_mirror_1_2_3_4_gate_d2_err_abs_pct = $&nlvt_abs2
  echo nfet_lvt_mirror_1_2_3_4_gate_d3_err_pct = $&nlvt_err3
  echo nfet_lvt_mirror_1_2_3_4_gate_d3_err_abs_pct = $&nlvt_abs3
end
if phvt_i0 gt d0_floor
  let phvt_ratio1 = i(vphvt_d1)/phvt_i0
  let phvt_err1 = 100*(phvt_ratio1/0.5 - 1)
  let phvt_abs1 = abs(phvt_err1)
  echo pfet_hvt_mirror_2_1_centroid_d1_ratio = $&phvt_ratio1
  echo pfet_hvt_mirror_2_1_centroid_d1_err_pct = $&phvt_err1
  echo pfet_hvt_mirror_2_1_centroid_d1_err_abs_pct = $&phvt_abs1
end
if prows_i0 gt d0_floor
  let prows_ratio1 = i(vprows_d1)/prows_i0
  let prows_err1 = 100*(prows_ratio1/1 - 1)
  let prows_abs1 = abs(prows_err1)
  echo pfet_mirror_rows2_ring_min_d1_ratio = $&prows_ratio1
  echo pfet_mirror_rows2_ring_min_d1_err_pct = $&prows_err1
  echo pfet_mirror_rows2_ring_min_d1_err_abs_pct = $&prows_abs1
end
if pmin_i0 gt d0_floor
  let pmin_ratio1 = i(vpmin_d1)/pmin_i0
  let pmin_err1 = 100*(pmin_ratio1/3 - 1)
  let pmin_abs1 = abs(pmin_err1)
  echo pfet_lvt_mirror_1_3_min_d1_ratio = $&pmin_ratio1
  echo pfet_lvt_mirror_1_3_min_d1_err_pct = $&pmin_err1
  echo pfet_lvt_mirror_1_3_min_d1_err_abs_pct = $&pmin_abs1
end
.endc
"}
