* Cell definition with no .ends (fails as garbled)
.subckt nfet_mirror_interdigitated D0 D1 S B
XMD0_0_1 D0 D0 S B sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 m=1
