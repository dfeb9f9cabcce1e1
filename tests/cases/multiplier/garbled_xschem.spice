* An xschem schematic saved as a netlist (fails as garbled)
v {xschem version=3.4.5 file_version=1.2
}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=1
W=4}
