* Own cell sky130_fd_pr__nfet, a prefix of the kit device sky130_fd_pr__nfet_01v8, with m=2 on both (fails)
XMK1 k_d k_g 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 m=2
xshort s_d s_g 0 0 sky130_fd_pr__nfet m=2

.subckt sky130_fd_pr__nfet D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 m=1
.ends
