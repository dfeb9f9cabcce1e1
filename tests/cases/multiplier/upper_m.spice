* Instances of an own cell with M=2, named with x and with X, the cell name once in upper case (fails)
xn_lower n_d0 n_d1 0 0 nfet_mirror_interdigitated M=2
XN_UPPER n_d2 n_d3 0 0 NFET_MIRROR_INTERDIGITATED M=2

.subckt nfet_mirror_interdigitated D0 D1 S B
XMD0_0_1 D0 D0 S B sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 m=1
.ends
