* Instance of an own cell with m=2 before an end-of-line comment (fails)
xn_eq n_d0 n_d1 0 0 nfet_mirror_interdigitated m=2 $ two in parallel

.subckt nfet_mirror_interdigitated D0 D1 S B
XMD0_0_1 D0 D0 S B sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 m=1
.ends
