* Kit devices with mult= and an own cell without a multiplier (passes)
xn_eq n_d0 n_d1 0 0 nfet_mirror_interdigitated
XMK1 k_d k_g 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 mult=2
XMK2 k_d k_g 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 Mult = 2 m=1

.subckt nfet_mirror_interdigitated D0 D1 S B
XMD0_0_1 D0 D0 S B sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 m=1
.ends
