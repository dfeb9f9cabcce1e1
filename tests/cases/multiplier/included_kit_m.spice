* Cell included by include_kit.spice, its device with m=1
xn_other n_d2 n_d3 0 0 nfet_mirror_interdigitated

.subckt nfet_mirror_interdigitated D0 D1 S B
XMD0_0_1 D0 D0 S B sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 m=1
.ends
