# A hand-written schematic for the sch_devices reader (tests/test_prims.tcl): one nfet, its body on VSS.
C {sky130_fd_pr/nfet_01v8.sym} 20 30 0 0 {name=M1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 0 0 1 {name=l1 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 40 60 0 1 {name=l3 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 40 30 0 1 {name=l4 sig_type=std_logic lab=VSS}
