* Own cells whose names extend or cut the kit device's name, m=2 only on the kit device (passes)
XMK1 k_d k_g 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 m=2
xshort s_d s_g 0 0 sky130_fd_pr__nfet
xlong l_d l_g 0 0 sky130_fd_pr__nfet_01v8_unit

.subckt sky130_fd_pr__nfet D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 m=1
.ends

.subckt sky130_fd_pr__nfet_01v8_unit D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 m=1
.ends
