* Own cell sky130_fd_pr__nfet_01v8_unit, whose prefix is the kit device sky130_fd_pr__nfet_01v8, with m=2 on both (fails)
XMK1 k_d k_g 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 m=2
xlong l_d l_g 0 0 sky130_fd_pr__nfet_01v8_unit m=2

.subckt sky130_fd_pr__nfet_01v8_unit D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 m=1
.ends
