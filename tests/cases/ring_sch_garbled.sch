# A hand-written schematic for the sch_devices reader (tests/test_prims.tcl): an instance line cut short.
C {sky130_fd_pr/nfet_01v8.sym} 20 30 0 0 {name=M1 L=1 W=2
C {devices/lab_pin.sym} 40 0 0 1 {name=l1 sig_type=std_logic lab=D}
