* Instance of an own cell with m=1 (fails: no m= at all on an own cell)
xn_eq n_d0 n_d1 0 0 nfet_mirror_interdigitated m=1

.subckt nfet_mirror_interdigitated D0 D1 S B
XMD0_0_1 D0 D0 S B sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 m=1
.ends
